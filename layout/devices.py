# ==============================================================================
# devices.py           drawing of MOS devices, taps and labels
# ==============================================================================
import argparse
import os
import pathlib
import struct
import zlib

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "met2.label": (69, 5),
}
GRID = 0.005
CUT = 0.17                   # licon and mcon
GATE_SPACE = 0.055           # licon to gate
DIFF_END = 0.06              # diff beyond a licon
STUB = 0.26                  # met1 stub width
TRACK = 0.34                 # met2 track width
PITCH = 0.74                 # track pitch
GATE_CUT_Y = 0.42            # poly contact centre above the diffusion
DEVICE_GAP = 0.6


def on_grid(value):
    snapped = round(value / GRID) * GRID
    assert abs(snapped - value) < 1e-6, f"{value} is off the 5 nm grid"
    return snapped


class Pen:
    """Draws boxes on a cell, mirrored about the axis for the P half."""

    def __init__(self, cell, side=1):
        self.cell, self.side = cell, side
        self.index = {name: cell.layout().layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((on_grid(self.side * x1), on_grid(self.side * x2)))
        y1, y2 = sorted((on_grid(y1), on_grid(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.index["met2.label"]).insert(db.DText(text, self.side * x, y))


class Router:
    """Tracks, the stubs that reach them and the jumpers between channels."""

    def __init__(self, track_y, shared):
        self.track_y = track_y               # (channel, net): y
        self.shared = shared                 # nets that join both halves
        self.ends = {}                       # (side, channel, net): [x, ...]

    def attach(self, side, channel, net, x):
        self.ends.setdefault((side, channel, net), []).append(x)

    def stub(self, pen, channel, net, x, y):
        """met1 from (x, y) to the track, with a via1 on it."""
        track = self.track_y[channel, net]
        end = track - 0.16 if y > track else track + 0.16
        pen.box("met1", x - STUB / 2, y, x + STUB / 2, end)
        pen.square("via1", x, track, 0.15)
        self.attach(pen.side, channel, net, x)

    def jumper(self, pen, net, x, top, bottom):
        """met1 from top to bottom, with a via1 on every track of the net."""
        pen.box("met1", x - STUB / 2, top, x + STUB / 2, bottom)
        for (channel, name), y in self.track_y.items():
            if name == net and bottom < y < top:
                pen.square("via1", x, y, 0.15)
                self.attach(pen.side, channel, net, x)

    def tracks(self, pens):
        reach = {}
        for (side, channel, net), xs in self.ends.items():
            key = (0, channel, net) if net in self.shared else (side, channel, net)
            lo, hi = reach.get(key, (1e9, -1e9))
            reach[key] = min(lo, *xs), max(hi, *xs)
        for (side, channel, net), (lo, hi) in reach.items():
            y = self.track_y[channel, net]
            if side == 0:
                hi = max(hi, -lo)
                lo = -hi
            pens[side].box("met2", lo - 0.13, y - TRACK / 2, hi + 0.13, y + TRACK / 2)


# ------------------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------------------
def device_width(device):
    _, _, _, l, fingers, *_ = device
    return 2 * DIFF_END + CUT + fingers * (CUT + 2 * GATE_SPACE + l)


def transistor(pen, device, x0, y0, flip):
    """Draws a MOS with its diffusion edge on y0 and its gate contacts beyond
    it (above for flip = +1). Returns the contact columns as [(x, net)], the x
    of the gate stub, the width and the top of the column metal."""
    _, kind, w, l, fingers, drain, gate, source = device
    finger = on_grid(w / fingers)
    pitch = CUT + 2 * GATE_SPACE + l
    columns = [x0 + DIFF_END + CUT / 2 + n * pitch for n in range(fingers + 1)]
    gates = [x + CUT / 2 + GATE_SPACE + l / 2 for x in columns[:-1]]
    width = device_width(device)

    def y(value):
        return y0 + flip * value

    pen.box("diff", x0, y(-finger), x0 + width, y(0))

    # source and drain contact columns
    cuts = int((finger - 2 * DIFF_END + CUT) / (2 * CUT) + 1e-6)
    span = cuts * 2 * CUT - CUT
    first = -finger / 2 - span / 2
    mcons = int((span + 0.19) / 0.36 + 1e-6)
    mspan = mcons * 0.36 - 0.19
    mfirst = -finger / 2 - mspan / 2
    nets = []
    for n, x in enumerate(columns):
        for k in range(cuts):
            pen.box("licon", x - CUT / 2, y(first + k * 2 * CUT), x + CUT / 2, y(first + k * 2 * CUT + CUT))
        pen.box("li", x - CUT / 2, y(first - 0.1), x + CUT / 2, y(first + span + 0.1))
        for k in range(mcons):
            pen.box("mcon", x - CUT / 2, y(mfirst + k * 0.36), x + CUT / 2, y(mfirst + k * 0.36 + CUT))
        nets.append((x, source if n % 2 == 0 else drain))

    # gate fingers, joined by a contacted poly bar
    bar_lo, bar_hi = GATE_CUT_Y - 0.185, GATE_CUT_Y + 0.185
    for x in gates:
        pen.box("poly", x - l / 2, y(-finger - 0.13), x + l / 2, y(bar_hi))
    left, right = gates[0] - max(l, 0.37) / 2, gates[-1] + max(l, 0.37) / 2
    pen.box("poly", left, y(bar_lo), right, y(bar_hi))
    pen.box("npc", left, y(bar_lo), right, y(bar_hi))
    for x in gates:
        pen.square("licon", x, y(GATE_CUT_Y), CUT)
        pen.square("mcon", x, y(GATE_CUT_Y), CUT)
    pen.box("li", gates[0] - 0.165, y(GATE_CUT_Y - 0.165), gates[-1] + 0.165, y(GATE_CUT_Y + 0.165))
    pen.box("met1", gates[0] - 0.145, y(GATE_CUT_Y - 0.145), gates[-1] + 0.145, y(GATE_CUT_Y + 0.145))
    middle = gates[len(gates) // 2] if len(gates) % 2 else columns[len(columns) // 2]
    return nets, middle, width, mfirst + mspan + 0.06


def tap_strip(pen, kind, x1, x2, y1, y2):
    """A tap under li from x1 to x2, between y1 and y2."""
    middle = (y1 + y2) / 2
    pen.box("tap", x1, y1, x2, y2)
    pen.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    count = int((x2 - x1 - 0.24 + CUT) / (2 * CUT) + 1e-6)
    first = (x1 + x2) / 2 - (count * 2 * CUT - CUT) / 2
    for k in range(count):
        pen.square("licon", first + k * 2 * CUT + CUT / 2, middle, CUT)
    pen.box("li", first - 0.08, middle - 0.165, first + count * 2 * CUT - CUT + 0.08, middle + 0.165)


# ------------------------------------------------------------------------------
# Command line and picture
# ------------------------------------------------------------------------------
def main(name, build, description):
    """Writes the cell that build() draws to the GDS named on the command
    line, and its picture with --png."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", nargs="?", default=f"build/layout/{name}.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    layout, cell = build()
    gds = pathlib.Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    box = cell.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    if args.png:
        picture(gds, pathlib.Path(args.png), f"layout/{name}.py")


def png_with_source(path, data, source):
    """Adds a tEXt chunk naming the script that drew the picture."""
    text = b"Source\x00" + source.encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end = data.index(b"IHDR") + 4 + 13 + 4
    path.write_bytes(data[:end] + chunk + data[end:])


def picture(gds, png, source):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    props = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if props.exists():
        view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    scratch = gds.with_suffix(".png")
    view.save_image(str(scratch), 900, 900)
    png_with_source(png, scratch.read_bytes(), source)


# ------------------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------------------
# The marker and implant layers of res_high_po are added to a pen only when a
# resistor is drawn, so that layouts without one keep their layer list.
RESISTOR_LAYERS = {"rpm": (86, 20), "poly.res": (66, 13)}
RES_CUT = 0.19               # licon slot width on a head
RES_HEAD = 2.0               # licon slot length
RES_SLOT_SPACE = 0.52        # between slots across a wide head
RES_END = 0.08               # poly and li beyond a slot
RES_PITCH = 1.0              # between parallel stripes, so that rpm merges


def resistor(pen, x, y, w, l, axis="x", metal=(True, True)):
    """Draws a res_high_po of w by l. The body (poly.res) runs along axis from
    (x, y), centred on the point across it, and a contact head lies beyond each
    end. The heads carry mcon and met1 where metal says so, li only otherwise.
    Returns the two head centres, the start's first."""
    for name, number in RESISTOR_LAYERS.items():
        if name not in pen.index:
            pen.index[name] = pen.cell.layout().layer(*number)

    def box(layer, a1, c1, a2, c2):
        if axis == "x":
            pen.box(layer, x + a1, y + c1, x + a2, y + c2)
        else:
            pen.box(layer, x + c1, y + a1, x + c2, y + a2)

    # body and its layers
    half = w / 2
    reach = RES_HEAD + RES_END
    box("poly.res", 0, -half, l, half)
    box("poly", -reach, -half, l + reach, half)
    box("npc", -reach - 0.095, -half - 0.095, l + reach + 0.095, half + 0.095)
    box("psdm", -reach - 0.11, -half - 0.11, l + reach + 0.11, half + 0.11)
    rpm = max(half + 0.2, 0.635)
    box("rpm", -reach - 0.2, -rpm, l + reach + 0.2, rpm)

    # heads
    # The slots touch the ends of poly.res, which is where Magic measures the
    # length from, so its extracted l equals the drawn l.
    slots = max(1, int((w - 2 * RES_END + RES_SLOT_SPACE) / (RES_CUT + RES_SLOT_SPACE) + 1e-6))
    slot_first = -(slots * (RES_CUT + RES_SLOT_SPACE) - RES_SLOT_SPACE) / 2
    rows = int((RES_HEAD + 0.19) / 0.36 + 1e-6)
    columns = max(1, int((w + 0.19) / 0.36 + 1e-6))
    row_span, column_span = rows * 0.36 - 0.19, columns * 0.36 - 0.19
    heads = []
    for start, has_metal in ((-RES_HEAD, metal[0]), (l, metal[1])):
        for k in range(slots):
            across = slot_first + k * (RES_CUT + RES_SLOT_SPACE)
            box("licon", start, across, start + RES_HEAD, across + RES_CUT)
        box("li", start - RES_END, -half, start + RES_HEAD + RES_END, half)
        if has_metal:
            first = start + (RES_HEAD - row_span) / 2
            for i in range(rows):
                for j in range(columns):
                    along, across = first + i * 0.36, -column_span / 2 + j * 0.36
                    box("mcon", along, across, along + CUT, across + CUT)
            box("met1", first - 0.06, -column_span / 2 - 0.045, first + row_span + 0.06, column_span / 2 + 0.045)
        middle = start + RES_HEAD / 2
        heads.append((x + middle, y) if axis == "x" else (x, y + middle))
    return heads


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------
MIM_ENCLOSURE = 0.14         # met3 beyond capm
MIM_INSET = 0.195            # met4 inside capm
MIM_VIA_PITCH = 0.8          # via3 array on the top plate


def mim_capacitor(pen, x, y, width, length, below=MIM_ENCLOSURE, above=MIM_ENCLOSURE):
    """Draws a cap_mim_m3_1 of width by length with the lower left capm corner
    at (x, y). The met3 bottom plate reaches below and above the capm by the
    given margins, so that a via2 can land on it, and met4 covers the top plate
    through a via3 array. Returns the met3 box as (x1, y1, x2, y2)."""
    pen.box("capm", x, y, x + width, y + length)
    plate = (x - MIM_ENCLOSURE, y - max(below, MIM_ENCLOSURE), x + width + MIM_ENCLOSURE,
             y + length + max(above, MIM_ENCLOSURE))
    pen.box("met3", *plate)
    pen.box("met4", x + MIM_INSET, y + MIM_INSET, x + width - MIM_INSET, y + length - MIM_INSET)
    columns = int((width - 1.0) // MIM_VIA_PITCH) + 1
    rows = int((length - 1.0) // MIM_VIA_PITCH) + 1
    start_x = (width - (columns - 1) * MIM_VIA_PITCH - 0.2) / 2
    start_y = (length - (rows - 1) * MIM_VIA_PITCH - 0.2) / 2
    for i in range(columns):
        for j in range(rows):
            left, low = x + start_x + i * MIM_VIA_PITCH, y + start_y + j * MIM_VIA_PITCH
            pen.box("via3", left, low, left + 0.2, low + 0.2)
    return plate
