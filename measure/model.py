# ==============================================================================
# model.py             model bench: block runs, model record, comparison
# ==============================================================================
"""Usage: python3 -m measure.model

Run by signoff as the command of bench model, in the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. Prints
thd_dbc (model), transistor_thd_dbc and thd_error_db, the gains and
gain_error_db, and the phase edges that the op-amp run measured, and writes
the model's parameters to model_parameters.txt in the run folder. The
transistor record is read on the straight line through its sample edges, as
the model samples; transistor_edge_thd_dbc reads it at the edges themselves,
and sample_wander_ps gives their wander from that line.

The bench's decks are its own: the op-amp run steps a DC input through the
stage, and the record and tracking runs drive it with the thd bench's sine,
source, loads and clock, at the tolerance and step given below.
"""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from measure.record import MeasureError, read_table, record_lines
from measure import thd

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Both halves run at the input offsets below, the P half at +offset and the
# N half at -offset, so every offset gives two points of each curve.
OFFSETS = (0.0, 0.03, 0.06, 0.09, 0.12, 0.15, 0.18)
PERIOD = 200e-9
START = 6                   # cycles before the first step
HOLD = 4                    # cycles of each step of the input
STEP_AFTER = 130e-9         # input steps this long after a rising clock edge, in p2
OPENING_WINDOW = 30e-9      # the Z switch opens within this time of the rising clock edge
OPENING_THRESHOLD = 0.1     # of the supply, on the rising p2ab
TOLERANCE = ".option reltol=1e-6 abstol=1e-14 vntol=1e-8"
RECORD_TOLERANCE = ".option reltol=1e-5 abstol=1e-14 vntol=1e-8"
ORDER = 5                   # of every fitted polynomial
LEVELS = ("x2p", "x2n", "zp", "zn", "xp", "xn")
EDGES = ("opening_ns", "sample_rise_ns", "sample_fall_ns")
RECORD_PEAK = 0.15          # V a side, 0.6 Vppd as the thd bench
RECORD_INPUT_CYCLES = 31     # input cycles in the 64 sample edges of a record
TRACKING_PEAK = 0.1         # V, below the record's 0.15 V
TRACKING_CYCLES = 48
RECORD_CYCLES = 72          # 8 settling and 64 recorded
RECORD_STEP = "0.2n"
TRACKING_COLUMNS = ["time", "sample", "outp", "outn", "inp", "inn", "x", "z"]
# the thd bench's columns, as the record and tracking runs write them
RECORD_COLUMNS = [("sample", "v(sample)"), ("outp", "v(voutp)"), ("outn", "v(voutn)"), ("inp", "v(inp)"),
                  ("inn", "v(inn)"), ("x", "v(xdut.xp)"), ("z", "v(xdut.zp)"), ("xn", "v(xdut.xn)"),
                  ("zn", "v(xdut.zn)"), ("p2ab", "v(xdut.p2ab)")]

# parts of stage_frame that the reset and op-amp runs hold
FRAME_PARTS = ("XR1P", "XR2P", "XCFP", "XR1N", "XR2N", "XCFN", "Cwxp", "Cwxn", "Cwop", "Cwon")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def frame_lines(names=FRAME_PARTS):
    """Device lines of stage_frame, as spice/stage.spice gives them."""
    with open(os.path.join(ROOT, "spice", "stage.spice")) as handle:
        text = handle.read()
    body = text.split(".subckt stage_frame", 1)[1].split(".ends", 1)[0]
    found = {}
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0] in names:
            found[fields[0]] = line.strip()
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"spice/stage.spice: stage_frame has no {', '.join(missing)}")
    return [found[name] for name in names]


def subcircuits(text):
    """Body lines of every subcircuit, by name, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    bodies, name = {}, None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            bodies[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(fields)
    return bodies


def capacitor_units(netlist_text):
    """MIM units and wiring between the plates of C1, C2 and CC of the P half.

    Returns {name: (units, width, length, wiring_farads)}. The extracted core
    is flat and names the far plates xbatp_f1 and xbatp_f2; the schematic
    holds them in battery and resetsw.
    """
    bodies = subcircuits(netlist_text)
    if "reset_core" not in bodies:
        raise MeasureError("the netlist has no reset_core")
    core = bodies["reset_core"]
    if any("cap_mim_m3_1" in " ".join(fields) for fields in core):
        pairs = {"C1": ("zp", "xbatp_f1"), "C2": ("zp", "xbatp_f2"), "CC": ("cbp", "ctp")}
        sources = {"C1": core, "C2": core, "CC": core}
    else:
        if "battery" not in bodies or "resetsw" not in bodies:
            raise MeasureError("the schematic core has no battery or resetsw")
        pairs = {"C1": ("z", "f1"), "C2": ("z", "f2"), "CC": ("cb", "ct")}
        sources = {"C1": bodies["battery"], "C2": bodies["battery"], "CC": bodies["resetsw"]}
    result = {}
    for name, (top, bottom) in pairs.items():
        units, size, wiring = 0, None, 0.0
        for fields in sources[name]:
            nodes = {fields[1].lower(), fields[2].lower()} if len(fields) > 2 else set()
            if nodes != {top, bottom}:
                continue
            if "sky130_fd_pr__cap_mim_m3_1" in fields:
                values = dict(field.split("=", 1) for field in fields[3:] if "=" in field)
                shape = (float(values["w"]), float(values["l"]))
                if size is not None and shape != size:
                    raise MeasureError(f"{name}: units of two sizes")
                size = shape
                units += 1
            elif fields[0].upper().startswith("C") and len(fields) == 4:
                wiring += float(fields[3])
        if units == 0:
            raise MeasureError(f"{name}: no MIM unit between {top} and {bottom}")
        result[name] = (units, size[0], size[1], wiring)
    return result


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def deck_head(title, header, netlist):
    return [title, f".include {header}", TOLERANCE, f".include {netlist}"]


def passives_deck(header, netlist, width, length):
    """Unit MIM capacitance and R1, R2 at the corner."""
    resistors = [line for line in frame_lines(("XR1P", "XR2P"))]
    r1 = resistors[0].split()
    r2 = resistors[1].split()
    return "\n".join(deck_head("renewsampler model: passives", header, netlist) + [
        f"XCU  cu 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}",
        "vcu  cu 0 pwl(0 0 1u 1)",
        "vr1  r1 0 1",
        f"XR1  r1 0 0 {' '.join(r1[4:])}",
        "vr2  r2 0 1",
        f"XR2  r2 0 0 {' '.join(r2[4:])}",
        ".tran 1n 1u",
        ".control",
        "set num_threads=1",
        "run",
        "meas tran unit_current avg i(vcu) from=0.4u to=0.6u",
        "meas tran r1_current avg i(vr1) from=0.4u to=0.6u",
        "meas tran r2_current avg i(vr2) from=0.4u to=0.6u",
        "let unit = -unit_current * 1e-6",
        "let r1 = -1 / r1_current",
        "let r2 = -1 / r2_current",
        'echo "unit_farads = $&unit"',
        'echo "r1_ohms = $&r1"',
        'echo "r2_ohms = $&r2"',
        ".endc",
        ".end", ""])


def level_runs(vdd, offsets):
    """Control lines that step the DC input through the offsets and print, for
    each step, X2 (X just before the Z switch opens in its last cycle, where
    p2ab rises through a tenth of the supply, as measure/terms.py reads the
    held charge) and Z and X at that cycle's sample edge; then the edges of
    the last cycle after its rising clock edge, in ns: that instant, and the
    rise and fall of sample. Where p2ab crosses half the supply X has already
    moved with its edge, and the fitted Ron read 5.89 kOhm at tt in place of
    7.41 kOhm."""
    last = clock_edge(len(offsets))
    lines = ["set numdgt=12", f"tran 0.1n {last + STEP_AFTER} 0 0.2n"]
    for index in range(len(offsets)):
        edge = clock_edge(index + 1)
        opening = f"when v(p2ab)={OPENING_THRESHOLD * vdd} rise=1 td={edge - OPENING_WINDOW}"
        sample = f"when v(sample)={vdd / 2} fall=1 td={edge}"
        names = " ".join(f"{name}_{index}" for name in LEVELS)
        lines += [
            f"meas tran x2p_{index} find v(xp) {opening}",
            f"meas tran x2n_{index} find v(xn) {opening}",
            f"meas tran zp_{index} find v(zp) {sample}",
            f"meas tran zn_{index} find v(zn) {sample}",
            f"meas tran xp_{index} find v(xp) {sample}",
            f"meas tran xn_{index} find v(xn) {sample}",
            f"print {names}",
        ]
    lines += [
        f"meas tran opening_at when v(p2ab)={OPENING_THRESHOLD * vdd} rise=1 td={last - OPENING_WINDOW}",
        f"meas tran sample_rise_at when v(sample)={vdd / 2} rise=1 td={last}",
        f"meas tran sample_fall_at when v(sample)={vdd / 2} fall=1 td={last}",
    ] + [f"let {name} = ({name[:-3]}_at - {last}) * 1e9" for name in EDGES] + [f"print {' '.join(EDGES)}"]
    return lines


def clock_edge(step):
    """Rising clock edge of the last cycle of a step (counted from one); the
    clock rises at PERIOD/2 + n PERIOD."""
    return PERIOD / 2 + (START + step * HOLD - 1) * PERIOD


def level_source(centre, sign, offsets):
    points = [(0.0, centre + sign * offsets[0])]
    for index in range(1, len(offsets)):
        step = clock_edge(index) + STEP_AFTER
        points += [(step, centre + sign * offsets[index - 1]), (step + 1e-9, centre + sign * offsets[index])]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def drive_lines(vdd, inp, inn):
    """Supply, clock and controls through 1 kOhm, and the two inputs through
    200 Ohm a side, as the thd bench drives the stage."""
    return [
        f"vdd    vdd   0 {vdd}",
        f"vclk   clkd  0 pulse(0 {vdd} {PERIOD / 2} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})",
        "rclk   clkd  clk 1k",
        f"vena   enad  0 {vdd}",
        "rena   enad  clk_en 1k",
        "vpd    pdd   0 0",
        "rpd    pdd   bias_pd 1k",
        f"vinp   inp   0 {inp}",
        f"vinn   inn   0 {inn}",
        "rsp    inp   vinp 200",
        "rsn    inn   vinn 200",
    ]


def stage_lines():
    """The stage with the next stage's load on each output and on sample."""
    return [
        f".include {os.path.join(ROOT, 'spice', 'stage.spice')}",
        "xdut   vinp vinn voutp voutn clk clk_en bias_pd sample vdd 0 stage",
        "XCLP   voutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21",
        "XCLN   voutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21",
        "XCLS   sample 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85",
    ]


def levels_deck(title, header, netlist, vdd, body, offsets):
    lines = deck_head(title, header, netlist) + drive_lines(
        vdd, level_source(vdd / 2, 1, offsets), level_source(vdd / 2, -1, offsets))
    lines += body + [".control", "set num_threads=1"] + level_runs(vdd, offsets)
    return "\n".join(lines + [".endc", ".end", ""])


def reset_deck(header, netlist, vdd, vb_guess, offsets):
    """Reset core, R1, R2 and the clock generator, with the op-amp outputs
    driven to VDD in p2 and to 2 Vb - vin in p1, at each DC input offset."""
    body = [
        "xclock clk clk_en p1 p1b pre preb p2e p2d p2db p2ab zrst sample vdd 0 clockgen",
        "xcore  xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd 0 reset_core",
    ] + frame_lines() + [
        f"bop    voutn 0 v = v(p1)/{vdd}*({2 * vb_guess}-v(vinp)) + (1-v(p1)/{vdd})*{vdd}",
        f"bon    voutp 0 v = v(p1)/{vdd}*({2 * vb_guess}-v(vinn)) + (1-v(p1)/{vdd})*{vdd}",
    ]
    return levels_deck("renewsampler model: reset run", header, netlist, vdd, body, offsets)


def opamp_deck(header, netlist, vdd, offsets):
    """The stage with the op-amps on, at each DC input offset: the reset
    level X2, the level that Z holds at the sample edge, and X there."""
    text = levels_deck("renewsampler model: op-amp run", header, netlist, vdd, stage_lines(), offsets)
    for node in ("xp", "xn", "zp", "zn", "p2ab"):
        text = text.replace(f"v({node})", f"v(xdut.{node})")
    return text


def record_deck(header, netlist, vdd, peak=RECORD_PEAK, cycles=RECORD_CYCLES, record="thd.dat"):
    """The stage on the thd bench's sine, 31/64 of the clock at the peak given
    a side, with the thd bench's source, loads and clock, at the model bench's
    own tolerance, length and step. The record holds the thd bench's columns."""
    frequency = RECORD_INPUT_CYCLES / (64 * PERIOD)
    sine = lambda sign: f"sin({vdd / 2} {sign * peak} {frequency})"
    return "\n".join([f"renewsampler model: stage record at {peak} V a side",
                      f".include {header}", RECORD_TOLERANCE, f".include {netlist}"]
                     + drive_lines(vdd, sine(1), sine(-1)) + stage_lines() + [
        f".tran 0.1n {cycles * PERIOD + PERIOD / 2} 0 {RECORD_STEP}",
        ".control",
        "set num_threads=1",
    ] + record_lines(record, RECORD_COLUMNS) + [
        ".endc",
        ".end", ""])


def tracking_deck(header, netlist, vdd):
    """The record deck at a smaller input and a shorter record, for the
    op-amp's tracking error against the input and its slope."""
    return record_deck(header, netlist, vdd, TRACKING_PEAK, TRACKING_CYCLES, "tracking.dat")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def start(folder, name, deck):
    """Write a deck and start ngspice on it in the run folder."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    return name, process, log


def finish(folder, run):
    name, process, log = run
    code = process.wait()
    log.close()
    with open(os.path.join(folder, f"{name}.log")) as handle:
        output = handle.read()
    if code != 0:
        raise MeasureError(f"{name} run: ngspice exited with {code}, see {name}.log")
    for line in output.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise MeasureError(f"{name} run: {line.strip()}")
    return output


def ngspice(folder, name, deck):
    return finish(folder, start(folder, name, deck))


def printed(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if not match:
        raise MeasureError(f"no figure {name} in the run's output")
    return float(match.group(1))


def levels(output, count):
    """Rows of the printed levels, one per offset, columns as LEVELS."""
    values = dict(re.findall(r"^(\w+_\d+) = (\S+)$", output, re.MULTILINE))
    rows = []
    for index in range(count):
        try:
            rows.append([float(values[f"{name}_{index}"]) for name in LEVELS])
        except KeyError as missing:
            raise MeasureError(f"level {index}: {missing} not printed")
        except ValueError:
            raise MeasureError(f"level {index}: unparsed value")
    return np.array(rows)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def fit(x, y, order, centre):
    """Polynomial coefficients, lowest order first, in (x - centre)."""
    return list(np.polynomial.polynomial.polyfit(np.asarray(x) - centre, y, order))


def halves(rows, vdd, offsets):
    """Per point: source, X2, Z and X at the sample edge, both halves."""
    offsets = np.asarray(offsets)
    source = np.concatenate([vdd / 2 + offsets, vdd / 2 - offsets])
    columns = {name: index for index, name in enumerate(LEVELS)}

    def both(prefix):
        return np.concatenate([rows[:, columns[prefix + "p"]], rows[:, columns[prefix + "n"]]])

    return source, both("x2"), both("z"), both("x")


def charge_level(x2, parameters, vdd):
    """Steady Vb of the charge equations with the residue at X2."""
    c1, c2, cc = parameters["C1"], parameters["C2"], parameters["CC"]
    k = c2 / (cc + c2)
    a = c2 / (c1 + c2)
    residue = np.polynomial.polynomial.polyval(np.asarray(x2) - parameters["XREF"],
                                               [parameters[f"RES{order}"] for order in range(ORDER + 1)])
    return (vdd * a * (1 - k) + residue) / (1 - a * k)


def reset_parameters(rows, vdd, offsets, r1, r2, c1, c2, cc):
    """Ron(X) of the reset switch, and the Vb residue, from the op-amp run.

    The residue is taken from the level that Z holds at the sample edge, not
    from a run with the op-amps replaced by sources: the pair's gate charge
    as the Z switch opens follows X2 and moves Z as the op-amp turns on, and
    without it the model's Z term read 7 dB too small at tt."""
    source, x2, vb, _ = halves(rows, vdd, offsets)
    switch = (x2 - source) / r1 - (vdd - x2) / r2
    if np.any(switch <= 0):
        raise MeasureError("no current through the reset switch at some level")
    ron = (vdd - x2) / switch
    centre = float(np.mean(x2))
    k = c2 / (cc + c2)
    a = c2 / (c1 + c2)
    left = vb * (1 - a * k) - vdd * a * (1 - k)
    return {"XREF": centre, **named("RON", fit(x2, ron, ORDER, centre)),
            **named("RES", fit(x2, left, ORDER, centre))}


def opamp_parameters(rows, vdd, offsets, parameters):
    """Error of X at the sample edge against the level held on Z, linear in
    the input: finite gain and what the turn-on leaves on Z."""
    source, x2, _, x = halves(rows, vdd, offsets)
    error = charge_level(x2, parameters, vdd) - x
    return named("ERR", fit(source, error, 1, vdd / 2))


def tracking_parameters(path, vdd, settle=16, period=PERIOD, step=0.05e-9):
    """Terms of the op-amp error, Z - X at the sample edges of a sine input,
    beyond the linear part that the DC runs give: the square and cube of the
    input and the input's slope (V/ns), its square and cube, and their product."""
    table = read_table(path, TRACKING_COLUMNS)
    time = table["time"]
    edges = thd.falling_edges(time, table["sample"], vdd / 2)
    edges = edges[(edges > settle * period) & (edges < time[-1] - step)]
    if len(edges) < 16:
        raise MeasureError(f"{path}: {len(edges)} sample edges after {settle} cycles")
    source = thd.sampled(time, table["inp"], edges) - vdd / 2
    slope = 1e-9 * (thd.sampled(time, table["inp"], edges + step)
                    - thd.sampled(time, table["inp"], edges - step)) / (2 * step)
    error = thd.sampled(time, table["z"], edges) - thd.sampled(time, table["x"], edges)
    terms = [np.ones_like(source), source, source ** 2, source ** 3,
             slope, slope ** 2, slope ** 3, source * slope]
    values = np.linalg.lstsq(np.array(terms).T, error, rcond=None)[0]
    names = ["", "", "ERR2", "ERR3", "SLOPE1", "SLOPE2", "SLOPE3", "CROSS"]
    return {name: float(value) for name, value in zip(names, values) if name}


def named(prefix, values):
    return {f"{prefix}{index}": float(value) for index, value in enumerate(values)}


# ------------------------------------------------------------------------------
# Model record
# ------------------------------------------------------------------------------
def run_model(folder, parameters, record="model.dat", **bench):
    """The model in Icarus on the thd bench's input, or on the one that bench
    gives (BINS, CYCLES, PEAK), read back as its record."""
    sources = [os.path.join(ROOT, "rtl", "sequencer.sv"), os.path.join(ROOT, "model", "renewsampler.sv"),
               os.path.join(ROOT, "model", "thd_tb.sv")]
    settings = {**parameters, **bench}
    flags = [f"-Pthd_tb.{name}={value!r}" for name, value in settings.items()]
    flags.append(f'-Pthd_tb.RECORD="{record}"')
    image = os.path.join(folder, "thd_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-s", "thd_tb", "-o", image]
                              + flags + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog: {compiled.stderr.strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", image, "-none"], cwd=folder, capture_output=True, text=True)
    if ran.returncode != 0 or "FATAL" in ran.stdout.upper():
        raise MeasureError(f"vvp: {ran.stdout.strip()[-300:]} {ran.stderr.strip()[-300:]}")
    return read_model_record(os.path.join(folder, record))


def read_model_record(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: the model wrote no record")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["index", "output", "input"]:
            raise MeasureError(f"{path}: unexpected header {' '.join(header)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line")
    if not rows:
        raise MeasureError(f"{path}: empty record")
    table = np.array(rows)
    return {"output": table[:, 1], "input": table[:, 2]}


def record_thd(output, cycles):
    _, powers = thd.spectrum(np.asarray(output), cycles)
    return thd.decibels(sum(powers.values()))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def transistor_figures(path, bins=64, cycles=31, peak=0.3):
    """The transistor record's figures read on the straight line through its
    last sample edges, as the model samples, and read at the edges themselves,
    with the edges' RMS wander from that line.

    At the record's tolerance the simulated edges wander by about 0.6 ps RMS
    from cycle to cycle, and by 0.04 ps at reltol 1e-6, so the wander is the
    simulator's; read at the edges, the source alone, a pure sine, showed
    -103 to -110 dBc of THD over the tt sweeps."""
    table = read_table(path, ["time", "sample", "outp", "outn", "inp", "inn"])
    threshold = 0.5 * float(np.max(table["sample"]))
    if threshold <= 0:
        raise MeasureError(f"{path}: sample never rises")
    edges = thd.falling_edges(table["time"], table["sample"], threshold)
    if len(edges) < bins:
        raise MeasureError(f"{path}: {len(edges)} falling edges of sample, {bins} needed")
    regular = thd.measure(table, bins, cycles, peak, threshold, regular=True)
    at_edges = thd.measure(table, bins, cycles, peak, threshold)
    return regular, at_edges, thd.wander(edges[-bins:])


def run_blocks(folder, header, netlist, vdd):
    """Block runs and the transistor record. The three long runs go side by
    side, one ngspice each."""
    with open(netlist) as handle:
        units = capacitor_units(handle.read())
    _, width, length, _ = units["C1"]
    output = ngspice(folder, "passives", passives_deck(header, netlist, width, length))
    unit = printed(output, "unit_farads")
    r1 = printed(output, "r1_ohms") + 200.0
    r2 = printed(output, "r2_ohms")
    c1, c2, cc = (units[name][0] * unit + units[name][3] for name in ("C1", "C2", "CC"))
    parameters = {"R1": r1, "R2": r2, "C1": c1, "C2": c2, "CC": cc}

    runs = [start(folder, "opamp", opamp_deck(header, netlist, vdd, OFFSETS)),
            start(folder, "record", record_deck(header, netlist, vdd)),
            start(folder, "tracking", tracking_deck(header, netlist, vdd))]
    try:
        outputs = [finish(folder, run) for run in runs]
    finally:
        for _, process, _ in runs:
            if process.poll() is None:
                process.kill()
    rows = levels(outputs[0], len(OFFSETS))
    parameters.update(reset_parameters(rows, vdd, OFFSETS, r1, r2, c1, c2, cc))
    parameters.update(opamp_parameters(rows, vdd, OFFSETS, parameters))
    parameters.update(tracking_parameters(os.path.join(folder, "tracking.dat"), vdd))
    parameters.update(edge_parameters(outputs[0]))
    return parameters


def edge_parameters(output):
    """The model's phase edges from the op-amp run's last cycle, in ns after
    the rising clock edge: the Z switch's opening, and sample's rise and fall."""
    edges = {name: printed(output, name) for name in EDGES}
    if not 0 < edges["opening_ns"] < edges["sample_rise_ns"] < edges["sample_fall_ns"] < PERIOD * 1e9:
        raise MeasureError("op-amp run: edges out of order: "
                           + ", ".join(f"{name} {value:.3f}" for name, value in edges.items()))
    return {"T_OPEN": edges["opening_ns"], "T_RISE": edges["sample_rise_ns"], "T_FALL": edges["sample_fall_ns"]}


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        handle.write("# model parameters, written by measure/model.py from the block runs\n")
        for name, value in parameters.items():
            handle.write(f"{name:6s} {value:.9e}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench")
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"model: signoff's settings are missing ({missing})", file=sys.stderr)
        return 1
    try:
        parameters = run_blocks(folder, header, netlist, vdd)
        write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)
        model = run_model(folder, parameters, VDD=vdd)
        model_thd = record_thd(model["output"], 31)
        fundamental, _ = thd.spectrum(model["output"], 31)
        model_gain = 20 * math.log10(2 * abs(fundamental) / 0.3)
        transistors, at_edges, wandered = transistor_figures(os.path.join(folder, "thd.dat"))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {model_thd:.4f}")
    print(f"transistor_thd_dbc = {transistors['thd_dbc']:.4f}")
    print(f"transistor_edge_thd_dbc = {at_edges['thd_dbc']:.4f}")
    print(f"sample_wander_ps = {wandered * 1e12:.4f}")
    print(f"thd_error_db = {abs(model_thd - transistors['thd_dbc']):.4f}")
    print(f"gain_db = {model_gain:.4f}")
    print(f"transistor_gain_db = {transistors['gain_db']:.4f}")
    print(f"gain_error_db = {abs(model_gain - transistors['gain_db']):.4f}")
    print(f"r1_kohm = {parameters['R1'] / 1e3:.4f}")
    print(f"r2_kohm = {parameters['R2'] / 1e3:.4f}")
    print(f"ron_kohm = {parameters['RON0'] / 1e3:.4f}")
    for name in ("T_OPEN", "T_RISE", "T_FALL"):
        print(f"{name.lower()}_ns = {parameters[name]:.3f}")
    for name in ("C1", "C2", "CC"):
        print(f"{name.lower()}_ff = {parameters[name] * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
