#!/usr/bin/env python3
# ==============================================================================
# opamp.py             drawing of the switched two-stage Miller op-amp
# ==============================================================================
import klayout.db as db

from devices import (CUT, DEVICE_GAP, GATE_CUT_Y, GATE_SPACE, PITCH, RES_END, RES_HEAD, RES_PITCH, Pen, Router,
                     device_width, main, mim_capacitor, on_grid, resistor, tap_strip, transistor)

# ------------------------------------------------------------------------------
# Devices, as in opamp.spice
# ------------------------------------------------------------------------------
#   name     type        w      l     fingers  drain   gate   source
DEVICES = {
    "XMb":  ("nfet",     4.0,   0.25, 1,       "ib",   "ib",   "vss"),
    "XMt":  ("nfet",     40.0,  0.25, 10,      "tail", "ibf",  "ts"),
    "XMts": ("nfet",     20.0,  0.15, 4,       "ts",   "en",   "vss"),
    "XMpb": ("nfet",     8.0,   0.25, 2,       "pb",   "ibf",  "vss"),
    "XMcb": ("nfet_lvt", 40.0,  6.0,  4,       "vss",  "ibf",  "vss"),
    "XMpi": ("pfet",     0.42,  0.18, 1,       "pdl",  "pdb",  "vdd"),
    "XMni": ("nfet",     0.42,  0.15, 1,       "pdl",  "pdb",  "vss"),
    "XMic": ("nfet",     0.42,  0.15, 1,       "ibf",  "pdl",  "vss"),
    "XMi1": ("nfet_lvt", 60.0,  0.5,  6,       "d1",   "inn",  "tail"),
    "XMi2": ("nfet_lvt", 60.0,  0.5,  6,       "d2",   "inp",  "tail"),
    "XMl1": ("pfet",     100.0, 0.17, 10,      "d1",   "d1",   "vdd"),
    "XMl2": ("pfet",     100.0, 0.17, 10,      "d2",   "d1",   "vdd"),
    "XMpd": ("pfet",     12.0,  0.25, 2,       "pb",   "pb",   "vdd"),
    "XMq":  ("pfet",     130.0, 0.25, 13,      "out",  "pbf",  "vdd"),
    "XMcf": ("pfet",     40.0,  6.0,  4,       "vdd",  "pbf",  "vdd"),
    "XMpc": ("pfet",     0.42,  0.18, 1,       "pbf",  "pdb",  "vdd"),
    "XMn":  ("nfet",     60.0,  0.4,  6,       "out",  "d2",   "ns"),
    "XMe":  ("nfet",     40.0,  0.15, 8,       "ns",   "en",   "vss"),
    "XMu1": ("pfet",     0.42,  0.15, 1,       "d1",   "en",   "vdd"),
    "XMc":  ("pfet",     6.5,   0.25, 1,       "d2",   "pbf",  "cs"),
    "XMcs": ("pfet",     3.0,   0.15, 1,       "cs",   "en",   "vdd"),
    "XMr":  ("nfet",     3.0,   0.4,  1,       "d2",   "d2",   "rs"),
    "XMrs": ("nfet",     2.0,   0.15, 1,       "rs",   "enb",  "vss"),
    "XMtc": ("pfet",     1.0,   0.15, 1,       "tail", "en",   "vdd"),
}

#   name     w      l     high end  low end
RESISTORS = {
    "XRib": (0.35, 26.0, "ibf",     "ib"),
    "XRpb": (0.35, 26.0, "pbf",     "pb"),
    "XRz":  (1.0,  14.0, "cz",      "d2"),
}
MIM = ("XCc", 17.2, 17.2, "cz", "out")       # name, w, l, top plate, bottom plate

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# An island is one diffusion: a finger pattern, the device of each letter and
# the net of its first column. Fingers share columns, so a pattern walks from
# source to drain and back. An x is a dummy finger tied on every terminal to
# the column that it shares, or to the start net when it stands alone, so that
# LVS drops it.
#
# The pair and the loads are common centroid: a single finger of A at each
# end and pairs of fingers around a drain elsewhere, since 6 or 10 fingers a
# side leave an odd count of pairs. The mirrors have different sources and
# finger widths, so they are split into islands placed symmetrically about
# the middle device, with a dummy island at each end.
ROWS = [
    # loads and output mirror
    ("pfet", +1, [
        ("xABBAABBAABBAABBAABBAx", {"A": "XMl1", "B": "XMl2"}, "d1"),
        ("x", {"x": "XMq"}, "vdd"),
        ("QQQQQQ", {"Q": "XMq"}, "vdd"),
        ("D", {"D": "XMpd"}, "vdd"),
        ("Q", {"Q": "XMq"}, "vdd"),
        ("D", {"D": "XMpd"}, "vdd"),
        ("QQQQQQ", {"Q": "XMq"}, "vdd"),
        ("x", {"x": "XMq"}, "vdd"),
    ]),
    # pbf filter, off-state and clamp devices
    ("pfet", -1, [
        ("CCCC", {"C": "XMcf"}, "vdd"),
        ("C", {"C": "XMc"}, "cs"),
        ("S", {"S": "XMcs"}, "cs"),
        ("U", {"U": "XMu1"}, "vdd"),
        ("T", {"T": "XMtc"}, "vdd"),
        ("I", {"I": "XMpi"}, "vdd"),
        ("P", {"P": "XMpc"}, "vdd"),
    ]),
    # input pair and ibf filter, both lvt
    ("nfet", +1, [
        ("xABBAABBAABBAx", {"A": "XMi1", "B": "XMi2"}, "d1"),
        ("CCCC", {"C": "XMcb"}, "vss"),
    ]),
    # bias mirror, second stage and switches
    ("nfet", -1, [
        ("x", {"x": "XMt"}, "vss"),
        ("TTTTT", {"T": "XMt"}, "ts"),
        ("P", {"P": "XMpb"}, "vss"),
        ("B", {"B": "XMb"}, "vss"),
        ("P", {"P": "XMpb"}, "vss"),
        ("TTTTT", {"T": "XMt"}, "tail"),
        ("x", {"x": "XMt"}, "vss"),
        ("SSSS", {"S": "XMts"}, "vss"),
        ("NNNNNN", {"N": "XMn"}, "ns"),
        ("EEEEEEEE", {"E": "XMe"}, "vss"),
        ("R", {"R": "XMr"}, "rs"),
        ("W", {"W": "XMrs"}, "vss"),
        ("I", {"I": "XMni"}, "vss"),
        ("C", {"C": "XMic"}, "vss"),
    ]),
]

# ------------------------------------------------------------------------------
# Layout of the op-amp (um)
# ------------------------------------------------------------------------------
GATE_TRACK = 1.2             # diffusion edge to the first gate track
SD_TRACK = 0.75              # far diffusion edge to the first source/drain track
STRIP_GAP = 0.9              # last track to the middle of a tap strip
STRIP = 0.4                  # tap strip height
WELL_GAP = 2.0               # n-tap to p-tap strip across the nwell edge
RING_X = 1.0                 # rows to the middle of a side strip
HEAD = RES_HEAD + RES_END    # resistor body to the end of its head
TIE_STEP = 4.0               # tap strip to supply track ties
SUPPLIES = ("vdd", "vss")
PORTS = ("inp", "inn", "out", "en", "enb", "ib", "pdb", "vdd", "vss", "d1", "d2", "pb")


# ------------------------------------------------------------------------------
# Islands
# ------------------------------------------------------------------------------
def fingers(pattern, letters, start):
    """(gate, left, right) of each finger, walking the shared columns."""
    result, column = [], start
    for letter in pattern:
        if letter == "x":
            result.append((column, column, column))
            continue
        _, _, _, _, drain, gate, source = DEVICES[letters[letter]]
        assert column in (drain, source), f"{letters[letter]} has no terminal on {column}"
        right = source if column == drain else drain
        result.append((gate, column, right))
        column = right
    return result


def finger_size(letters):
    sizes = {(DEVICES[name][1] / DEVICES[name][3], DEVICES[name][2]) for name in letters.values()}
    assert len(sizes) == 1, f"{letters} differ in finger size"
    return sizes.pop()


def island_width(pattern, letters):
    _, length = finger_size(letters)
    return device_width(("", "", 0.0, length, len(pattern)))


def island(pen, router, kind, pattern, letters, start, x0, y0, flip, row):
    """Draws one island from x0, with its stubs to the row's channels."""
    width, length = finger_size(letters)
    width = on_grid(width)
    pitch = CUT + 2 * GATE_SPACE + length
    columns, gates, top = {}, [], 0.0
    for k, (gate, left, right) in enumerate(fingers(pattern, letters, start)):
        device = ("", kind, width, length, 1, right, gate, left)
        nets, middle, _, top = transistor(pen, device, x0 + k * pitch, y0, flip)
        for x, net in nets:
            assert columns.setdefault(round(x, 3), net) == net, f"column at {x} joins two nets"
        gates.append((middle, gate))

    # neighbours on one gate share a bar; others need room between bars
    runs = [[gates[0]]]
    for gate in gates[1:]:
        if gate[1] == runs[-1][-1][1]:
            runs[-1].append(gate)
        else:
            assert length >= 0.37, f"gates {runs[-1][-1][1]} and {gate[1]} are too close"
            runs.append([gate])
    for run in runs:
        first, last = run[0][0], run[-1][0]
        if len(run) > 1:
            for layer, half in (("poly", 0.185), ("npc", 0.185), ("li", 0.165), ("met1", 0.145)):
                pen.box(layer, first, y0 + flip * (GATE_CUT_Y - half), last, y0 + flip * (GATE_CUT_Y + half))
        middle = run[len(run) // 2][0] if len(run) % 2 else (run[len(run) // 2 - 1][0] + run[len(run) // 2][0]) / 2
        router.stub(pen, f"gate{row}", run[0][1], middle, y0 + flip * (GATE_CUT_Y - 0.145))
    for x, net in columns.items():
        router.stub(pen, f"sd{row}", net, x, y0 + flip * top)


def channel_nets(row):
    """Nets of a row's gate and source/drain channels, supplies outermost."""
    gates, sds = [], []
    for pattern, letters, start in row:
        for gate, left, right in fingers(pattern, letters, start):
            gates.append(gate)
            sds += [left, right]

    def order(nets):
        nets = list(dict.fromkeys(nets))
        return [net for net in nets if net not in SUPPLIES] + [net for net in nets if net in SUPPLIES]

    return order(gates), order(sds)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
def side_strip(pen, kind, x, y1, y2):
    """A tap strip down one side of a ring, joined to the others by diffusion."""
    pen.box("tap", x - STRIP / 2, y1, x + STRIP / 2, y2)
    implant = "nsdm" if kind == "n" else "psdm"
    pen.box(implant, x - STRIP / 2 - 0.125, y1 - 0.125, x + STRIP / 2 + 0.125, y2 + 0.125)


def tie(pen, router, channel, net, middle, x1, x2, taken):
    """mcon and met1 from a tap strip to the supply track next to it, on the
    stubs that already reach the track, so that no two wires nearly meet.
    taken holds the mcon of the strip's other side."""
    track = router.track_y[channel, net]
    edge = middle + (-0.145 if track > middle else 0.145)
    last = -1e9
    for x in sorted(router.ends[1, channel, net]):
        clear = all(abs(x - other) > 0.6 for other in taken)
        if x1 + 0.5 < x < x2 - 0.5 and x - last >= TIE_STEP and clear:
            pen.square("mcon", x, middle, CUT)
            router.stub(pen, channel, net, x, edge)
            last = x
            taken.append(x)


# ------------------------------------------------------------------------------
# Whole op-amp
# ------------------------------------------------------------------------------
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("opamp")
    pen = Pen(cell)
    pen.index["lvtn"] = layout.layer(125, 44)

    # vertical plan, from the top strip down: a row lies between its two
    # channels, the one above first, and a tap strip closes each row
    widest = [max(finger_size(letters)[0] for _, letters, _ in islands) for _, _, islands in ROWS]
    track_y, strips, edges = {}, [0.0], []
    y = 0.0
    for index, (kind, flip, islands) in enumerate(ROWS):
        if kind == "nfet" and ROWS[index - 1][0] == "pfet":
            y -= WELL_GAP
            strips.append(y)
        gates, sds = channel_nets(islands)
        gate_side = (f"gate{index}", gates, GATE_TRACK)
        sd_side = (f"sd{index}", sds, widest[index] + SD_TRACK)
        (above, above_nets, above_gap), (below, below_nets, below_gap) = \
            (gate_side, sd_side) if flip > 0 else (sd_side, gate_side)
        lowest = y - STRIP_GAP - (len(above_nets) - 1) * PITCH
        for k, net in enumerate(above_nets):
            track_y[above, net] = lowest + k * PITCH
        edge = lowest - above_gap
        edges.append(edge)
        highest = edge - below_gap
        for k, net in enumerate(below_nets):
            track_y[below, net] = highest - k * PITCH
        y = highest - (len(below_nets) - 1) * PITCH - STRIP_GAP
        strips.append(y)

    # resistors and capacitor under the rows, with a channel on each side
    high = list(dict.fromkeys([end for _, _, end, _ in RESISTORS.values()] + [MIM[3], MIM[4]]))
    low = list(dict.fromkeys(end for _, _, _, end in RESISTORS.values()))
    high, low = high + ["vss"], low + ["vss"]
    first = y - STRIP_GAP - (len(high) - 1) * PITCH
    for k, net in enumerate(reversed(high)):
        track_y["high", net] = y - STRIP_GAP - k * PITCH
    longest = max(length for _, length, _, _ in RESISTORS.values())
    base = first - STRIP_GAP - HEAD - longest
    for k, net in enumerate(low):
        track_y["low", net] = base - HEAD - STRIP_GAP - k * PITCH
    strips.append(base - HEAD - STRIP_GAP - (len(low) - 1) * PITCH - STRIP_GAP)
    router = Router(track_y, set())

    # rows
    reach = 0.0
    for index, (kind, flip, islands) in enumerate(ROWS):
        x = 0.0
        for pattern, letters, start in islands:
            island(pen, router, kind, pattern, letters, start, x, edges[index], flip, index)
            x += island_width(pattern, letters) + DEVICE_GAP
        end = x - DEVICE_GAP
        far = edges[index] - flip * widest[index]
        implant = "psdm" if kind == "pfet" else "nsdm"
        pen.box(implant, -0.125, far - flip * 0.125, end + 0.125, edges[index] + flip * 0.125)
        if any(DEVICES[name][0].endswith("lvt") for _, letters, _ in islands for name in letters.values()):
            pen.box("lvtn", -0.3, far - flip * 0.3, end + 0.3, edges[index] + flip * (GATE_CUT_Y + 0.4))
        reach = max(reach, end)

    # resistors, each group between dummies tied to vss
    x = 0.5
    groups = [["XRib", "XRpb"], ["XRz"]]
    for group in groups:
        w = RESISTORS[group[0]][0]
        pitch = max(RES_PITCH, w + 0.3)
        first_x = x
        for name in [None, *group, None]:
            length = RESISTORS[group[0]][1]
            top, bottom = ("vss", "vss") if name is None else RESISTORS[name][2:]
            (_, low_head), (_, high_head) = resistor(pen, x, base, w, length, axis="y")
            router.stub(pen, "high", top, x, high_head)
            router.stub(pen, "low", bottom, x, low_head)
            x = on_grid(x + pitch)

        # npc and psdm over the whole group, since narrow gaps between them fail
        left_edge, right_edge = first_x - w / 2, x - pitch + w / 2
        for layer, grow in (("npc", 0.095), ("psdm", 0.11)):
            pen.box(layer, left_edge - grow, base - HEAD - grow, right_edge + grow, base + length + HEAD + grow)
        x = on_grid(x - pitch + 2.5)

    # Miller capacitor, bottom plate up through its rim, top plate through a
    # met4 tab to a via stack 1.2 um clear of the plate
    _, width, length, top_net, bottom_net = MIM
    capm_x, capm_top = on_grid(x), on_grid(first - STRIP_GAP - 2.6)
    mim_capacitor(pen, capm_x, capm_top - length, width, length, above=0.45)
    drop = capm_x + 1.5
    pen.square("via2", drop, capm_top + 0.25, 0.2)
    pen.square("via1", drop, capm_top + 0.25, 0.15)
    pen.box("met2", drop - 0.185, capm_top + 0.11, drop + 0.185, capm_top + 0.39)
    router.stub(pen, "high", bottom_net, drop, capm_top + 0.09)
    stack_x, stack_y = capm_x + width / 2, capm_top + 2.2
    pen.box("met4", stack_x - 0.25, capm_top - 1.0, stack_x + 0.25, stack_y + 0.25)
    pen.square("via3", stack_x, stack_y, 0.2)
    pen.square("met3", stack_x, stack_y, 0.5)
    pen.square("via2", stack_x, stack_y, 0.2)
    pen.box("met2", stack_x - 0.185, stack_y - 0.14, stack_x + 0.185, stack_y + 0.14)
    pen.square("via1", stack_x, stack_y, 0.15)
    router.stub(pen, "high", top_net, stack_x, stack_y - 0.16)
    reach = max(reach, capm_x + width + 0.14)

    # rings: n-taps round the PMOS rows in their well, p-taps round the rest
    left, right = -RING_X, on_grid(reach + RING_X)
    kinds = ["n", "n", "n", "p", "p", "p", "p"]
    for middle, kind in zip(strips, kinds):
        tap_strip(pen, kind, left - STRIP / 2, right + STRIP / 2, middle - STRIP / 2, middle + STRIP / 2)
    for x in (left, right):
        side_strip(pen, "n", x, strips[2], strips[0])
        side_strip(pen, "p", x, strips[-1], strips[3])
    pen.box("nwell", left - 0.5, strips[2] - 0.5, right + 0.5, strips[0] + 0.5)

    # strips tied to the supply tracks beside them
    taken = {middle: [] for middle in strips}
    for (channel, net), y in list(track_y.items()):
        if net not in SUPPLIES:
            continue
        middle = min(strips, key=lambda strip: abs(strip - y))
        if abs(middle - y) < STRIP_GAP + 0.01:
            tie(pen, router, channel, net, middle, left, right, taken[middle])

    # jumpers between channels, outside the rings
    spread = sorted({net for (_, net) in track_y if sum(name == net for (_, name) in track_y) > 1})
    x = on_grid(right + 1.2)
    for net in spread:
        ys = [y for (_, name), y in track_y.items() if name == net]
        router.jumper(pen, net, x, max(ys) + 0.16, min(ys) - 0.16)
        x = on_grid(x + 0.6)
    router.tracks({1: pen})

    # labels on the ports and the nets that benches probe
    for net in PORTS:
        channel = next(channel for (channel, name) in track_y if name == net and (1, channel, name) in router.ends)
        xs = router.ends[1, channel, net]
        pen.label(net, min(xs), track_y[channel, net])
    return layout, cell


if __name__ == "__main__":
    main("opamp", build, "Draws the op-amp.")
