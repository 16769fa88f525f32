#!/usr/bin/env python3
# ==============================================================================
# reset_core.py        drawing of the reset core of both halves
# ==============================================================================
import klayout.db as db

from devices import (CUT, DEVICE_GAP, GATE_CUT_Y, PITCH, STUB, Pen, Router, device_width, main, on_grid, tap_strip,
                     transistor)

# ------------------------------------------------------------------------------
# Devices of one half, as in resetsw.spice and battery.spice
# ------------------------------------------------------------------------------
# Nets are the half's own names. The P half gets xp, gp, ctp, cbp, zp and
# xbatp_f1, the N half the same with n.
#   name     type    w     l     fingers  drain  gate    source
DEVICES = [
    ("MPP",   "pfet", 1.0,  0.15, 1,       "x",   "g",    "vdd"),
    ("MCTV",  "pfet", 2.0,  0.15, 1,       "ct",  "preb", "vdd"),
    ("MGV",   "pfet", 0.5,  0.15, 1,       "g",   "preb", "vdd"),
    ("MCTX",  "pfet", 16.0, 0.15, 4,       "ct",  "p2db", "x"),
    ("MF1X",  "pfet", 16.0, 0.15, 4,       "f1",  "p2db", "x"),
    ("MZX",   "pfet", 24.0, 0.15, 6,       "z",   "p2ab", "x"),
    ("MCBV",  "nfet", 1.0,  0.15, 1,       "cb",  "pre",  "vss"),
    ("MGS",   "nfet", 0.5,  0.15, 1,       "g",   "p2e",  "vss"),
    ("MCBG",  "nfet", 1.0,  0.15, 1,       "cb",  "p2d",  "g"),
    ("MF1V",  "nfet", 1.0,  0.15, 1,       "f1",  "pre",  "vss"),
    ("MF2V",  "nfet", 1.0,  0.15, 1,       "f2",  "pre",  "vss"),
    ("MF2G",  "nfet", 1.0,  0.15, 1,       "f2",  "p2d",  "g"),
    ("MZV",   "nfet", 0.42, 2.0,  1,       "z",   "zrst", "vss"),
]

# differential reset switch on the axis, one diffusion in each half
CENTER = ("MPC", "pfet", 0.5, 0.15, 1, "x", "p2db", "x")

# placement, from the axis outward
ROWS = {
    "pfet": ["MPP", "MCTX", "MF1X", "MZX", "MCTV", "MGV"],
    "nfet": ["MCBG", "MCBV", "MGS", "MF2G", "MF2V", "MF1V", "MZV"],
}

# ------------------------------------------------------------------------------
# Capacitor array of one half
# ------------------------------------------------------------------------------
# One unit of 6.33 x 6.33 um is 85 fF. Rows are listed from the top and
# columns from the axis outward. The map is symmetric about its centre, so
# each capacitor has its centroid there. Dummy units ring the map, and the
# two halves share the dummy column on the axis.
UNIT = 6.33
MAP = [
    "ccccc",
    "cc2cc",
    "c121c",
    "c222c",
    "c121c",
    "cc2cc",
    "ccccc",
]
PLATES = {           # top plate (c0), bottom plate (c1)
    "c": ("cb", "ct"),
    "1": ("z", "f1"),
    "2": ("z", "f2"),
    "d": ("vss", "vss"),
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Every net runs on a met2 track of a channel, reached by met1 stubs. Source
# and drain tracks are split by row, so that stubs from the two rows never meet.
CHANNELS = {                             # tracks, first one nearest its row
    "bus":   ["vss", "ct", "cb", "f1", "z", "f2"],
    "gatep": ["g", "p2ab", "p2db", "preb"],
    "sdp":   ["vdd", "x", "ct", "g", "f1", "z"],
    "sdn":   ["vss", "cb", "f2", "z", "f1", "g"],
    "gaten": ["pre", "p2e", "p2d", "zrst"],
}
SHARED = {"vdd", "vss", "pre", "preb", "p2e", "p2d", "p2db", "p2ab", "zrst"}
HALVES = {
    -1: {"x": "xp", "z": "zp", "g": "gp", "ct": "ctp", "cb": "cbp", "f1": "xbatp_f1", "f2": "xbatp_f2"},
    +1: {"x": "xn", "z": "zn", "g": "gn", "ct": "ctn", "cb": "cbn", "f1": "xbatn_f1", "f2": "xbatn_f2"},
}

# ------------------------------------------------------------------------------
# Layout of the core (um)
# ------------------------------------------------------------------------------
MIM_GAP = 1.25               # met3 between bottom plates
RIM = 0.45                   # met3 below a unit, for its via2
PITCH_X = UNIT + 0.28 + MIM_GAP
PITCH_Y = UNIT + RIM + 0.14 + MIM_GAP
LINE_AT = {"ct": -2.2, "f1": -0.8, "f2": 0.8, "vss": 2.2}
GAP_LINE = 0.5


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def row(pen, router, kind, names, start, y0, flip, gates, sds):
    """Places a row of devices from the axis outward, with their stubs."""
    by_name = {device[0]: device for device in DEVICES}
    x = start
    for name in names:
        device = by_name[name]
        assert device[1] == kind, f"{name} is not a {kind}"
        nets, middle, width, top = transistor(pen, device, x, y0, flip)
        for column, net in nets:
            router.stub(pen, sds, net, column, y0 + flip * top)
        router.stub(pen, gates, device[6], middle, y0 + flip * (GATE_CUT_Y - 0.145))
        x += width + DEVICE_GAP
    return x - DEVICE_GAP


# ------------------------------------------------------------------------------
# MIM unit
# ------------------------------------------------------------------------------
def mim_unit(pen, x, y, letter, gap_x):
    """One unit with its capm lower edge at y and centre at x. The bottom plate
    drops through a via2 in the rim onto its column line; the top plate reaches
    its gap line through a met4 tab. Returns the bottom line x and tab reach."""
    top, bottom = PLATES[letter]
    half = UNIT / 2
    pen.box("capm", x - half, y, x + half, y + UNIT)
    pen.box("met3", x - half - 0.14, y - RIM, x + half + 0.14, y + UNIT + 0.14)
    pen.box("met4", x - half + 0.195, y + 0.195, x + half - 0.195, y + UNIT - 0.195)
    vias = int((UNIT - 1.0) // 0.8) + 1
    start = (UNIT - (vias - 1) * 0.8 - 0.2) / 2
    for i in range(vias):
        for j in range(vias):
            pen.box("via3", x - half + start + i * 0.8, y + start + j * 0.8,
                    x - half + start + i * 0.8 + 0.2, y + start + j * 0.8 + 0.2)

    line = x if x == 0 else x + LINE_AT[bottom]
    pen.square("via2", line, y - 0.25, 0.2)
    pen.square("via1", line, y - 0.25, 0.15)
    pen.box("met2", line - 0.185, y - 0.39, line + 0.185, y - 0.11)

    if letter == "d":
        # top shorted to the bottom plate through via3 in the rim
        for dx in (-1.5, 1.5):
            pen.square("via3", x + dx, y - 0.25, 0.2)
        pen.box("met4", x - 1.665, y - 0.415, x + 1.665, y + 0.5)
        return line, None
    edge = x + (half - 0.195 if gap_x > x else -half + 0.195)
    pen.box("met4", min(edge, gap_x), y + 0.6, max(edge, gap_x), y + 1.6)
    return line, y + 1.6


# ------------------------------------------------------------------------------
# Whole core
# ------------------------------------------------------------------------------
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("reset_core")
    pens = {-1: Pen(cell, -1), 0: Pen(cell, 1), 1: Pen(cell, 1)}

    widest = {kind: max(d[2] / d[4] for d in DEVICES if d[1] == kind) for kind in ("pfet", "nfet")}
    widest["pfet"] = max(widest["pfet"], CENTER[2] / CENTER[4])

    # channels: the preferred order, then any net a new device brings
    channels = {name: list(nets) for name, nets in CHANNELS.items()}
    for device in DEVICES:
        row_name = "p" if device[1] == "pfet" else "n"
        for channel, nets in ((f"sd{row_name}", (device[5], device[7])), (f"gate{row_name}", (device[6],))):
            channels[channel] += [net for net in nets if net not in channels[channel]]
    spread = [net for net in dict.fromkeys(n for nets in channels.values() for n in nets)
              if sum(net in nets for nets in channels.values()) > 1 or net in ("vdd", "vss")]

    # vertical plan, with the PMOS gate-side diffusion edge at y = 0
    track_y = {}
    y = -widest["pfet"] - 0.75
    for net in channels["sdp"]:
        track_y["sdp", net] = y
        y -= PITCH
    for net in reversed(channels["sdn"]):
        track_y["sdn", net] = y
        y -= PITCH
    nmos_edge = y + PITCH - 0.75 - widest["nfet"]
    y = nmos_edge - 1.95
    for net in channels["gaten"]:
        track_y["gaten", net] = y
        y -= PITCH
    y = 2.0
    for net in channels["gatep"]:
        track_y["gatep", net] = y
        y += PITCH
    y += 0.3
    for net in channels["bus"]:
        track_y["bus", net] = y
        y += PITCH
    stack_y = y + 0.5
    array_y = stack_y + 2.0
    router = Router(track_y, SHARED)

    # differential switch on the axis
    center = pens[0]
    assert CENTER[4] == 1, "MPC keeps one finger, so that it stays symmetric about the axis"
    middle_gap = device_width(CENTER) / 2
    nets, middle, _, top = transistor(center, CENTER, -middle_gap, 0.0, 1)
    for (x, _), side in zip(nets, (-1, 1)):
        router.stub(pens[side], "sdp", "x", abs(x), top)
    router.stub(center, "gatep", CENTER[6], middle, GATE_CUT_Y - 0.145)

    # rows of both halves
    reach = 0.0
    for side in (-1, 1):
        pen = pens[side]
        end_p = row(pen, router, "pfet", ROWS["pfet"], middle_gap + DEVICE_GAP, 0.0, 1, "gatep", "sdp")
        end_n = row(pen, router, "nfet", ROWS["nfet"], 0.5, nmos_edge, -1, "gaten", "sdn")
        reach = max(reach, end_p, end_n)

    # implants over both rows
    center.box("psdm", -reach - 0.125, -widest["pfet"] - 0.125, reach + 0.125, 0.125)
    center.box("nsdm", -reach - 0.125, nmos_edge - 0.125, reach + 0.125, nmos_edge + widest["nfet"] + 0.125)

    # capacitor arrays, the dummy column on the axis drawn once
    rows = len(MAP) + 2
    for r in range(rows):
        mim_unit(center, 0.0, array_y + r * PITCH_Y, "d", None)
    center.box("met1", -STUB / 2, track_y["bus", "vss"] - 0.16, STUB / 2, array_y + (rows - 1) * PITCH_Y - 0.09)
    center.square("via1", 0.0, track_y["bus", "vss"], 0.15)
    router.attach(-1, "bus", "vss", 0.0)
    drops = set()
    for side in (-1, 1):
        pen = pens[side]
        lines, gaps = {}, {}
        for k in range(1, len(MAP[0]) + 2):
            for r in range(rows):
                inside = 0 < r < rows - 1 and k <= len(MAP[0])
                letter = MAP[rows - 2 - r][k - 1] if inside else "d"
                top, bottom = PLATES[letter]
                gap_x = None
                if letter != "d":
                    left = "z" if k % 2 else "cb"
                    gap_x = (k - 0.5 if top == left else k + 0.5) * PITCH_X
                y = array_y + r * PITCH_Y
                line, tab = mim_unit(pen, k * PITCH_X, y, letter, gap_x)
                lines[line, bottom] = max(lines.get((line, bottom), -1e9), y - 0.25)
                if gap_x:
                    gaps[gap_x, top] = max(gaps.get((gap_x, top), -1e9), tab)

        # bottom plates: column lines straight down to the bus
        for (x, net), high in lines.items():
            track = track_y["bus", net]
            pen.box("met1", x - STUB / 2, track - 0.16, x + STUB / 2, high + 0.16)
            pen.square("via1", x, track, 0.15)
            router.attach(side, "bus", net, x)
            drops.add(x)

        # top plates: gap lines, then a via stack under the array
        for (x, net), high in gaps.items():
            track = track_y["bus", net]
            pen.box("met4", x - GAP_LINE / 2, stack_y - 0.25, x + GAP_LINE / 2, high)
            pen.square("via3", x, stack_y, 0.2)
            pen.square("met3", x, stack_y, 0.5)
            pen.square("via2", x, stack_y, 0.2)
            pen.box("met2", x - 0.185, stack_y - 0.14, x + 0.185, stack_y + 0.14)
            pen.square("via1", x, stack_y, 0.15)
            pen.box("met1", x - STUB / 2, track - 0.16, x + STUB / 2, stack_y + 0.16)
            pen.square("via1", x, track, 0.15)
            router.attach(side, "bus", net, x)
            drops.add(x)

    # jumpers between channels, outboard of the rows and clear of the drops
    jumpers = {}
    x = on_grid(reach + 1.0)
    for net in spread:
        while any(abs(x - other) < 0.6 for other in drops):
            x = on_grid(x + 0.1)
        jumpers[net] = x
        x = on_grid(x + 0.6)
    tap_end = max(jumpers.values()) + 0.5

    # well and taps over both halves
    center.box("nwell", -tap_end - 0.5, -widest["pfet"] - 0.18, tap_end + 0.5, 1.53)
    tap_strip(center, "n", -tap_end, tap_end, 0.95, 1.35)
    tap_strip(center, "p", -tap_end, tap_end, nmos_edge - 1.35, nmos_edge - 0.95)

    for side in (-1, 1):
        pen = pens[side]
        for net, x in jumpers.items():
            ys = [y for (_, name), y in track_y.items() if name == net]
            top, low = max(ys) + 0.16, min(ys) - 0.16
            if net == "vdd":
                top = 1.15 + 0.145
                pen.square("mcon", x, 1.15, CUT)
            if net == "vss":
                low = nmos_edge - 1.15 - 0.145
                pen.square("mcon", x, nmos_edge - 1.15, CUT)
            router.jumper(pen, net, x, top, low)

    router.tracks(pens)

    # labels: ports and the inner nets that benches probe
    for channel, net in (("gatep", "preb"), ("gatep", "p2db"), ("gatep", "p2ab"), ("gaten", "pre"),
                         ("gaten", "p2e"), ("gaten", "p2d"), ("gaten", "zrst"), ("sdp", "vdd"), ("sdn", "vss")):
        center.label(net, 0.0, track_y[channel, net])
    for side, names in HALVES.items():
        for channel, net in (("sdp", "x"), ("sdp", "z"), ("sdp", "g"), ("sdp", "ct"), ("sdn", "cb"),
                             ("sdp", "f1"), ("sdn", "f2")):
            xs = router.ends[side, channel, net]
            pens[side].label(names[net], (min(xs) + max(xs)) / 2, track_y[channel, net])
    return layout, cell


if __name__ == "__main__":
    main("reset_core", build, "Draws the reset core.")
