#!/usr/bin/env python3
# ==============================================================================
# bias.py              drawing of the beta-multiplier bias
# ==============================================================================
import klayout.db as db

from devices import (CUT, DEVICE_GAP, GATE_CUT_Y, PITCH, RES_END, RES_HEAD, RES_PITCH, Pen, Router, main, on_grid,
                     resistor, tap_strip, transistor)

# ------------------------------------------------------------------------------
# Devices, as in bias.spice
# ------------------------------------------------------------------------------
# XMp1 and XMp2 share one diffusion of four 2 um fingers, placed Mp1 Mp2 Mp2
# Mp1 about a common centroid, and the outputs use the same 2 um finger.
# XMn2 is split into two halves on both sides of XMn1. XMsup is listed with
# kick as its source, so that kick is its left column.
#   name      type    w     l     fingers  drain    gate     source
DEVICES = [
    ("MSUP",   "pfet", 0.42, 8.0,  1,       "sup",   "vss",   "kick"),
    ("MSEN",   "pfet", 0.42, 0.18, 1,       "sup",   "pd",    "vdd"),
    ("MINVP",  "pfet", 0.42, 0.18, 1,       "pdb",   "pd",    "vdd"),
    ("MPDP",   "pfet", 0.42, 0.18, 1,       "pbias", "pdb",   "vdd"),
    ("MO1",    "pfet", 8.0,  0.18, 4,       "ib1",   "pbias", "vdd"),
    ("MP",     "pfet", 8.0,  0.18, 4,       "vdd",   "pbias", "pbias"),
    ("MO2",    "pfet", 8.0,  0.18, 4,       "ib2",   "pbias", "vdd"),
    ("MSCLR",  "nfet", 0.42, 0.15, 1,       "kick",  "pd",    "vss"),
    ("MSENSE", "nfet", 1.0,  1.0,  1,       "kick",  "nbias", "vss"),
    ("MKICK",  "nfet", 0.42, 1.0,  1,       "pbias", "kick",  "vss"),
    ("MINVN",  "nfet", 0.42, 0.15, 1,       "pdb",   "pd",    "vss"),
    ("MPDN",   "nfet", 0.42, 0.15, 1,       "nbias", "pd",    "vss"),
    ("MN2A",   "nfet", 4.0,  1.0,  4,       "pbias", "nbias", "source"),
    ("MN1",    "nfet", 1.0,  1.0,  1,       "nbias", "nbias", "vss"),
    ("MN2B",   "nfet", 4.0,  1.0,  4,       "pbias", "nbias", "source"),
]

# contact columns of the common-centroid pair, left to right
COLUMNS = {"MP": ["pbias", "vdd", "nbias", "vdd", "pbias"]}

# devices with their gate contact on the source and drain side of the row
TURNED = {"MKICK"}

# resistor stripes from the top: dummy, XR, dummy
RES_W, RES_L = 0.35, 26.0

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Every net runs on a met2 track, first one nearest its row, reached by met1
# stubs. A source or drain net with no track in its own row's channel goes to
# the other row's. Nets in more than one channel are joined by jumpers.
CHANNELS = {
    "gatep": ["pbias", "pd", "pdb", "vss"],
    "sdp":   ["vdd", "pbias", "nbias", "ib1", "ib2", "pdb", "sup"],
    "sdn":   ["vss", "source", "nbias", "pbias", "pdb", "kick"],
    "gaten": ["pd", "nbias"],
}
# Kick is kept on one short track, with XMkick turned so that its gate reaches
# it, because only the 0.16 uA of XMsup charges it and each fF on it adds
# about 5 ns to the start-up. The power-down nets are joined left of the
# rings, next to their devices.
LEFT = ["pdb", "pd"]
LABELS = [("gatep", "pd"), ("gatep", "pdb"), ("sdp", "ib1"), ("sdp", "ib2"), ("sdp", "vdd"), ("sdn", "vss"),
          ("sdn", "kick"), ("sdp", "pbias"), ("sdp", "nbias")]

# ------------------------------------------------------------------------------
# Layout (um)
# ------------------------------------------------------------------------------
STRIP = 0.4                  # tap strip width
CLEAR = 0.5                  # diffusion to tap
RING_GAP = 1.0               # row end or resistor poly to tap
JUMPER_GAP = 0.6


# ------------------------------------------------------------------------------
# Tap ring
# ------------------------------------------------------------------------------
def tap_ring(pen, kind, x1, x2, strips):
    """Tap strips with their bottom edges at strips, joined by a side at x1
    and one ending at x2."""
    strips = sorted(strips)
    y1, y2 = strips[0], strips[-1] + STRIP
    for y in strips:
        tap_strip(pen, kind, x1, x2, y, y + STRIP)
    for left in (x1, x2 - STRIP):
        middle = left + STRIP / 2
        pen.box("tap", left, y1, left + STRIP, y2)
        pen.box("nsdm" if kind == "n" else "psdm", left - 0.125, y1 - 0.125, left + STRIP + 0.125, y2 + 0.125)
        pen.box("li", middle - 0.165, y1 + STRIP / 2 - 0.165, middle + 0.165, y2 - STRIP / 2 + 0.165)
        for low, high in zip(strips, strips[1:]):
            inner = high - low - STRIP - 2 * CUT
            count = int((inner + CUT) / (2 * CUT) + 1e-6)
            first = snap((low + STRIP + high) / 2 - (count * 2 * CUT - CUT) / 2)
            for k in range(count):
                pen.square("licon", middle, first + k * 2 * CUT + CUT / 2, CUT)


def tie(pen, router, channel, net, x, y):
    """An mcon on a tap strip at (x, y) and its stub to the net's track."""
    pen.square("mcon", x, y, CUT)
    router.stub(pen, channel, net, x, y + (0.145 if router.track_y[channel, net] < y else -0.145))


def snap(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def row(pen, router, kind, y0, flip, gates, sds):
    """Places the devices of one kind from x = 0, with their stubs."""
    x = 0.0
    for device in (d for d in DEVICES if d[1] == kind):
        turned = device[0] in TURNED
        base, way = (y0 - flip * device[2] / device[4], -flip) if turned else (y0, flip)
        nets, middle, width, top = transistor(pen, device, x, base, way)
        wired = COLUMNS.get(device[0], [net for _, net in nets])
        for (column, _), net in zip(nets, wired):
            channel = sds if (sds, net) in router.track_y else {"sdp": "sdn", "sdn": "sdp"}[sds]
            router.stub(pen, channel, net, column, y0 + flip * top)
        router.stub(pen, sds if turned else gates, device[6], middle, base + way * (GATE_CUT_Y - 0.145))
        x += width + DEVICE_GAP
    return x - DEVICE_GAP


# ------------------------------------------------------------------------------
# Whole bias
# ------------------------------------------------------------------------------
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bias")
    pen = Pen(cell)

    widest = {kind: max(d[2] / d[4] for d in DEVICES if d[1] == kind) for kind in ("pfet", "nfet")}

    # vertical plan, with the PMOS gate-side diffusion edge at y = 0
    track_y = {}
    for k, net in enumerate(CHANNELS["gatep"]):
        track_y["gatep", net] = 2.0 + k * PITCH
    p_bottom = -widest["pfet"] - CLEAR - STRIP
    y = p_bottom - 0.75
    for net in CHANNELS["sdp"]:
        track_y["sdp", net] = y
        y -= PITCH
    for net in reversed(CHANNELS["sdn"]):
        track_y["sdn", net] = y
        y -= PITCH
    n_top = y + PITCH - 0.75
    nmos_edge = n_top - STRIP - CLEAR - widest["nfet"]
    middle_strip = nmos_edge - 1.35
    for k, net in enumerate(CHANNELS["gaten"]):
        track_y["gaten", net] = nmos_edge - 1.95 - k * PITCH
    stripes = [min(track_y["gaten", net] for net in CHANNELS["gaten"]) - 1.0 - k * RES_PITCH for k in range(3)]
    n_bottom = stripes[-1] - RES_W / 2 - RING_GAP - STRIP
    router = Router(track_y, set())

    # rows
    end_p = row(pen, router, "pfet", 0.0, 1, "gatep", "sdp")
    end_n = row(pen, router, "nfet", nmos_edge, -1, "gaten", "sdn")
    pen.box("psdm", -0.125, -widest["pfet"] - 0.125, end_p + 0.125, 0.125)
    pen.box("nsdm", -0.125, nmos_edge - 0.125, end_n + 0.125, nmos_edge + widest["nfet"] + 0.125)

    # resistor and its dummies, all heads but XR's source end tied to vss in li
    start = RES_HEAD + RES_END
    heads = []
    for k, y in enumerate(stripes):
        heads.append(resistor(pen, start, y, RES_W, RES_L, "x", (False, k == 1)))
    left_x, right_x = heads[0][0][0], heads[0][1][0]
    res_end = start + RES_L + start
    assert end_n + 1.0 < right_x, "the source jumper must pass right of the NMOS row"
    pen.box("li", left_x - RES_W / 2, n_bottom + STRIP / 2, left_x + RES_W / 2, middle_strip + STRIP / 2)
    pen.box("li", right_x - RES_W / 2, stripes[0], right_x + RES_W / 2, middle_strip + STRIP / 2)
    pen.box("li", right_x - RES_W / 2, n_bottom + STRIP / 2, right_x + RES_W / 2, stripes[-1])

    # rings: n-tap around the PMOS row, p-tap around the NMOS row and the resistor
    left = -RING_GAP - STRIP
    p_right = end_p + RING_GAP + STRIP
    n_right = max(end_n, res_end) + RING_GAP + STRIP
    p_top = 0.95 + STRIP
    tap_ring(pen, "n", left, p_right, [p_bottom, p_top - STRIP])
    pen.box("nwell", left - 0.18, p_bottom - 0.18, p_right + 0.18, p_top + 0.18)
    tap_ring(pen, "p", left, n_right, [n_bottom, middle_strip, n_top - STRIP])
    tie(pen, router, "sdp", "vdd", left + STRIP / 2, p_bottom + STRIP / 2)
    tie(pen, router, "sdn", "vss", left + STRIP / 2, n_top - STRIP / 2)

    # XR's source end up to its track
    router.jumper(pen, "source", right_x, track_y["sdn", "source"] + 0.16, stripes[1] - 0.13)

    # jumpers between channels, beside the rings
    x = {-1: on_grid(left - 1.0), 1: on_grid(max(p_right, n_right) + 1.0)}
    for net in dict.fromkeys([*LEFT, *(n for nets in CHANNELS.values() for n in nets)]):
        ys = [y for (_, name), y in track_y.items() if name == net]
        if len(ys) > 1:
            side = -1 if net in LEFT else 1
            router.jumper(pen, net, x[side], max(ys) + 0.16, min(ys) - 0.16)
            x[side] = on_grid(x[side] + side * JUMPER_GAP)

    router.tracks({1: pen})

    # labels: ports, and the inner nets that benches probe
    for channel, net in LABELS:
        xs = router.ends[1, channel, net]
        pen.label(net, snap((min(xs) + max(xs)) / 2), track_y[channel, net])
    return layout, cell


if __name__ == "__main__":
    main("bias", build, "Draws the beta-multiplier bias.")
