# ==============================================================================
# opamp_block.py       op-amp block bench: the op-amp's error in its feedback network
# ==============================================================================
"""Usage: python3 -m measure.opamp_block [--cycles 3,27,31] [--jobs 3]

Run by signoff as the command of bench opamp_block, in the project's root,
with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set.

Each half's op-amp sits in the stage's own feedback network (R1, R2 and Cff
of spice/stage.spice, the reset core, the source's 200 Ohm and the next
stage's 1 pF), but its + input is a source at the level that Z holds at the
corner, so Z carries no term and the output's distortion is the op-amp's
error X - Z alone, with the resistors' part. Two modes run at 3/64, 27/64
and 31/64 of the clock:

  switched    the stage as built: the core resets X in p2 and the op-amp
              runs in p1 only
  continuous  the clock and the core in power-down, the op-amp always on,
              read at the sample edges of the switched run

Prints, for each mode M and input bin N: M_N_thd_dbc, M_N_hd2_dbc,
M_N_hd3_dbc and M_N_hd3_deg, the op-amp term 2 ((Xn - Zn) - (Xp - Zp)) in
dBc of the differential output; and M_N_gain_db of the output.
"""
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure.model import finish, start
from measure.record import MeasureError, read_table, record_lines, report
from measure.terms import figures_of, harmonics, relative
from measure.thd import falling_edges, sampled

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BINS = 64
SETTLE = 4                  # cycles before the record; Z needs none, X settles in one
STEP = "0.2n"               # as the thd bench
PEAK = 0.15                 # V a side, as the thd bench

# Z of each half at the 64 sample edges, mean over the record (terms bench,
# nominal, reset core extracted, stage with R3 and the tail clamp). A corner
# not listed has no level and fails.
LEVELS = {
    "tt": (0.70513, 0.70513),
    "ss": (0.66063, 0.66063),
    "ff": (0.75261, 0.75261),
    "sf": (0.66363, 0.66363),
}
MODES = ("switched", "continuous")
COLUMNS = ["time", "sample", "outp", "outn", "inp", "inn", "xp", "xn"]
RECORDED = [("sample", "sample"), ("outp", "voutp"), ("outn", "voutn"), ("inp", "inp"), ("inn", "inn"),
            ("xp", "xp"), ("xn", "xn")]


def frame(enable):
    """stage_frame of spice/stage.spice with each op-amp's + input on a port of
    its own and its enables, and the gate of R3's switch, on the nets of
    enable, p1 p1b as in the stage or vdd vss for an op-amp always on."""
    with open(os.path.join(ROOT, "spice", "stage.spice")) as handle:
        text = handle.read()
    match = re.search(r"(?ms)^\.subckt stage_frame .*?^\.ends stage_frame", text)
    if match is None:
        raise MeasureError("spice/stage.spice: no stage_frame")
    body = match[0]
    changes = [
        (".subckt stage_frame vinp", ".subckt opamp_block vzp vzn vinp"),
        (".ends stage_frame", ".ends opamp_block"),
    ]
    for half, node in (("p", "xp voutn"), ("n", "xn voutp")):
        old = re.search(rf"(?m)^xop{half}\s+z{half}\s+{node}\s+p1\s+p1b\s", body)
        if old is None:
            raise MeasureError(f"spice/stage.spice: no op-amp line xop{half} on z{half} {node} p1 p1b")
        changes.append((old[0], f"xop{half} vz{half} {node} {enable} "))
        # R3's switch is on in p1, so it follows the op-amp's enable.
        old = re.search(rf"(?m)^XMR3{half.upper()}\s+r3{half}\s+p1b\s", body)
        if old is None:
            raise MeasureError(f"spice/stage.spice: no R3 switch XMR3{half.upper()} on r3{half} p1b")
        changes.append((old[0], f"XMR3{half.upper()} r3{half} {enable.split()[1]} "))
    for old, new in changes:
        if body.count(old) != 1:
            raise MeasureError(f"spice/stage.spice: '{old.strip()}' found {body.count(old)} times")
        body = body.replace(old, new)
    return body


def deck(header, netlist, mode, cycles, levels):
    switched = mode == "switched"
    record = f"{mode}_{cycles}.dat"
    return "\n".join([
        f"renewsampler op-amp block: {mode}, input at {cycles}/64 of the clock",
        f".include {header}",
        f".include {netlist}",
        frame("p1 p1b" if switched else "vdd vss"),
        ".param period = 200n",
        f".param fin    = {{{cycles}/(64*period)}}",
        f".param peak   = {PEAK}",
        "vdd    vdd   0 {vdd}",
        "vclk   clkd  0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})",
        f"vena   enad  0 {'{vdd}' if switched else '0'}",
        "vpd    pdd   0 0",
        "rclk   clkd  clk    1k",
        "rena   enad  clk_en 1k",
        "rpd    pdd   bias_pd 1k",
        "vinp   inp   0 sin({vdd/2} {peak}  {fin})",
        "vinn   inn   0 sin({vdd/2} {-peak} {fin})",
        "rsp    inp   vinp   200",
        "rsn    inn   vinn   200",
        f"vzp    vzp   0 {levels[0]}",
        f"vzn    vzn   0 {levels[1]}",
        "xcore  xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd 0 reset_core",
        "xblock vzp vzn vinp vinn voutp voutn clk clk_en bias_pd sample xp xn zp zn",
        "+ pre preb p2e p2d p2db p2ab zrst vdd 0 opamp_block",
        "XCLP   voutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21",
        "XCLN   voutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21",
        "XCLS   sample 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85",
        f".tran 0.1n {{{SETTLE + BINS}*period + period/2}} 0 {STEP}",
        ".control",
        "set num_threads=1",
    ] + record_lines(record, [(name, f"v({vector})") for name, vector in RECORDED]) + [
        ".endc",
        ".end",
        "",
    ])


def measure(table, edges, cycles, levels):
    """The op-amp term at the given sample edges, in dBc of the output."""
    if len(edges) < BINS:
        raise MeasureError(f"{len(edges)} sample edges, {BINS} needed")
    edges = edges[-BINS:]
    time = table["time"]
    output = sampled(time, table["outp"] - table["outn"], edges)
    term = sampled(time, 2 * ((table["xn"] - levels[1]) - (table["xp"] - levels[0])), edges)
    reference = harmonics(output, cycles)
    figures = figures_of("t", relative(harmonics(term, cycles), reference))
    figures["gain_db"] = 20 * math.log10(2 * abs(reference[1]) / (2 * PEAK))
    return figures


def sample_edges(table):
    vdd = float(np.max(table["sample"]))
    if vdd <= 0:
        raise MeasureError("sample never rises in the switched run")
    return falling_edges(table["time"], table["sample"], 0.5 * vdd)


def run(folder, header, netlist, corner, cycles_list, jobs):
    if corner not in LEVELS:
        raise MeasureError(f"no level of Z for corner {corner}")
    levels = LEVELS[corner]
    cases = [(mode, cycles) for cycles in cycles_list for mode in MODES]

    def one(case):
        mode, cycles = case
        name = f"{mode}_{cycles}"
        finish(folder, start(folder, name, deck(header, netlist, mode, cycles, levels)))
        return case, read_table(os.path.join(folder, f"{name}.dat"), COLUMNS)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        tables = dict(pool.map(one, cases))
    results = {}
    for cycles in cycles_list:
        edges = sample_edges(tables[("switched", cycles)])
        for mode in MODES:
            figures = measure(tables[(mode, cycles)], edges, cycles, levels)
            for name, value in figures.items():
                results[f"{mode}_{cycles}_{name.removeprefix('t_')}"] = value
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="op-amp block bench")
    parser.add_argument("--cycles", default="3,27,31", help="input bins of the 64-point record")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"opamp_block: signoff's settings are missing ({missing})", file=sys.stderr)
        return 1

    def results():
        try:
            cycles_list = [int(value) for value in args.cycles.split(",")]
        except ValueError:
            raise MeasureError(f"--cycles {args.cycles}: not a list of whole numbers")
        return run(folder, header, netlist, corner, cycles_list, args.jobs)

    return report("opamp_block", results)


if __name__ == "__main__":
    sys.exit(main())
