# ==============================================================================
# model_sweep.py       model THD against input frequency and amplitude
# ==============================================================================
"""Usage: python3 -m measure.model_sweep RUN OUTPUT [--conventional FOLDER]

RUN is the folder of one model bench run (signoff sim ... model --corner tt),
which holds the header, the netlist, the model's parameters and the
transistor record. The conventional stage gets its own reset run there, and
shares the stage's op-amp error. OUTPUT is a CSV of THD for both
stages over frequency and amplitude, from 1024-point records, with the
transistor points beside them.
"""
import argparse
import math
import os
import sys

import numpy as np

from measure import model, thd
from measure.record import MeasureError

BINS = 1024
FULL_SCALE = 0.15                      # peak a side, 0.6 Vppd
FREQUENCY_CYCLES = range(17, 512, 32)  # 17/1024 to 497/1024 of fs, odd
AMPLITUDE_CYCLES = 495                 # nearest odd count below 31/64 fs
AMPLITUDES_DB = (-20, -15, -10, -5, 0)
LIMIT_DBC = -60


def read_parameters(folder):
    parameters = {}
    path = os.path.join(folder, "model_parameters.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no parameters; run the model bench first")
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            try:
                parameters[fields[0]] = float(fields[1])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}: unparsed line: {line.strip()}")
    return parameters


def conventional_deck(header, netlist, vdd, vb_guess):
    """Reset run of the conventional core, as the stage's reset run."""
    includes = [f".include {os.path.join(model.ROOT, 'spice', name)}" for name in ("diffsw.spice", "conventional.spice")]
    deck = model.reset_deck(header, netlist, vdd, vb_guess, model.OFFSETS)
    deck = deck.replace("xcore  xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd 0 reset_core",
                        "xcore  xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd 0 conventional_core")
    lines = deck.splitlines()
    lines[0] = "renewsampler model: conventional reset run"
    return "\n".join(lines[:4] + includes + lines[4:]) + "\n"


def conventional_parameters(folder, parameters, vdd):
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    vb_guess = vdd / 2 + 0.1
    output = model.ngspice(folder, "conventional", conventional_deck(header, netlist, vdd, vb_guess))
    rows = model.levels(output, len(model.OFFSETS))
    source, x2, vb, _ = model.halves(rows, vdd, model.OFFSETS)
    switch = (x2 - source) / parameters["R1"] - (vdd - x2) / parameters["R2"]
    if np.any(switch <= 0):
        raise MeasureError("conventional run: no current through the reset switch at some level")
    ron = (vdd - x2) / switch
    centre = float(np.mean(x2))
    c1, c2 = parameters["C1"], parameters["C2"]
    left = vb - (x2 - c1 * vdd / (c1 + c2))
    result = dict(parameters)
    result.update({"XREF": centre, **model.named("RON", model.fit(x2, ron, model.ORDER, centre)),
                   **model.named("RES", model.fit(x2, left, model.ORDER, centre))})
    return result


def model_thd(folder, parameters, vdd, cycles, peak, conventional):
    record = model.run_model(folder, parameters, record="sweep.dat", VDD=vdd, BINS=BINS,
                             CYCLES=cycles, PEAK=peak, CONVENTIONAL=int(conventional))
    _, powers = thd.spectrum(record["output"], cycles)
    return thd.decibels(sum(powers.values()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="model THD against frequency and amplitude")
    parser.add_argument("run", help="folder of a model bench run at tt")
    parser.add_argument("output", help="CSV to write")
    parser.add_argument("--conventional", help="folder of a conventional bench run at tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    args.run = os.path.abspath(args.run)
    try:
        parameters = read_parameters(args.run)
        conventional = conventional_parameters(args.run, parameters, args.vdd)
        rows = []
        for cycles in FREQUENCY_CYCLES:
            rows.append(("frequency", cycles / BINS, 0,
                         model_thd(args.run, parameters, args.vdd, cycles, FULL_SCALE, False),
                         model_thd(args.run, conventional, args.vdd, cycles, FULL_SCALE, True)))
        for level in AMPLITUDES_DB:
            peak = FULL_SCALE * 10 ** (level / 20)
            rows.append(("amplitude", AMPLITUDE_CYCLES / BINS, level,
                         model_thd(args.run, parameters, args.vdd, AMPLITUDE_CYCLES, peak, False),
                         model_thd(args.run, conventional, args.vdd, AMPLITUDE_CYCLES, peak, True)))
        transistors = thd.measure_file(os.path.join(args.run, "thd.dat"))["thd_dbc"]
        conventional_transistors = math.nan
        if args.conventional:
            conventional_transistors = thd.measure_file(os.path.join(args.conventional, "conventional.dat"))["thd_dbc"]
    except MeasureError as failure:
        print(f"model_sweep: {failure}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        source = os.path.relpath(os.path.abspath(args.run), model.ROOT)
        handle.write(f"# written by measure/model_sweep.py (make model-sweep) from {source}\n")
        handle.write("# model: 1024-point records; transistors: 64-point thd record at 31/64 fs, 0 dB, tt\n")
        handle.write("sweep,fin_over_fs,level_db,stage_model_dbc,conventional_model_dbc,stage_meets,conventional_meets\n")
        for sweep, ratio, level, stage, other in rows:
            handle.write(f"{sweep},{ratio:.6f},{level},{stage:.2f},{other:.2f},"
                         f"{'yes' if stage <= LIMIT_DBC else 'no'},{'yes' if other <= LIMIT_DBC else 'no'}\n")
        handle.write(f"transistors,{31 / 64:.6f},0,{transistors:.2f},{conventional_transistors:.2f},"
                     f"{'yes' if transistors <= LIMIT_DBC else 'no'},"
                     f"{'yes' if conventional_transistors <= LIMIT_DBC else 'no'}\n")
    for sweep, ratio, level, stage, other in rows:
        print(f"{sweep:9s} fin/fs {ratio:.4f} {level:+4d} dB  stage {stage:8.2f}  conventional {other:8.2f} dBc")
    print(f"transistors at 31/64, 0 dB: stage {transistors:.2f} dBc, conventional {conventional_transistors:.2f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
