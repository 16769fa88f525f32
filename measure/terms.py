# ==============================================================================
# terms.py             the stage's output split into the Z term and the op-amp term
# ==============================================================================
"""Usage: python3 -m measure.terms RECORD [--bins 64] [--cycles 31]

RECORD is the thd deck's table: time, sample, outp, outn, inp, inn, and of
both halves X and Z (x, z of the P half, xn, zn of the N half) and p2ab.

Each half is an inverting stage with R2 = R1 + Rs, so its output is 2X less
the source, and the differential output is

    outp - outn = 2 (Xn - Xp) + (inp - inn)
                = 2 (Zn - Zp) + 2 ((Xn - Zn) - (Xp - Zp)) + (inp - inn).

At the 64 falling edges of sample, 2 (Zn - Zp) is the Z term, the level
held on the level-shift capacitors, and 2 ((Xn - Zn) - (Xp - Zp)) the
op-amp term, the op-amp's input error. What is left, the output less both
terms, is the resistors' and Cff's part, and the source adds no harmonic.
Every harmonic is given relative to the differential output's fundamental,
with its phase taken against that harmonic of the fundamental's phase, so
that two terms at 180 degrees cancel.

The held charge is Z less X just before the Z switch opens, where p2ab
rises through a tenth of the supply, once a cycle. Its harmonics in the
same terms, as 2 ((Zn - Xn) - (Zp - Xp)), give the part of the Z term
that is set in p2.

Prints, for each term T of z, opamp, rest and held: T_thd_dbc, T_hd2_dbc,
T_hd3_dbc and T_hd3_deg; output_thd_dbc and output_hd3_dbc of the whole
output; the P half's split as earlier notes gave it, p_z_hd3_dbc and
p_opamp_hd3_dbc, relative to the P half's own fundamental; and each half's
output HD2, p_hd2_dbc and n_hd2_dbc.
"""
import argparse
import cmath
import math
import sys

import numpy as np

from measure.record import MeasureError, read_table, report, resolve
from measure.thd import HARMONICS, decibels, falling_edges, folded_bin, sampled

COLUMNS = ["time", "sample", "outp", "outn", "inp", "inn", "x", "z", "xn", "zn", "p2ab"]
HOLD_THRESHOLD = 0.1        # of the supply, on the rising p2ab


def rising_edges(time, signal, threshold):
    return falling_edges(time, -signal, -threshold)


def harmonics(record, cycles):
    """Complex amplitude of the fundamental and of harmonics 2 to 10."""
    bins = len(record)
    if cycles <= 0 or cycles >= bins / 2 or math.gcd(cycles, bins) != 1:
        raise MeasureError(f"{cycles} cycles in {bins} points is not a coherent prime record")
    transform = np.fft.rfft(record - np.mean(record)) / bins
    result = {1: transform[cycles]}
    for harmonic in HARMONICS:
        position = folded_bin(harmonic, cycles, bins)
        if position in (0, cycles):
            raise MeasureError(f"harmonic {harmonic} folds onto bin {position}")
        # A harmonic folded to the negative side comes back conjugated.
        value = transform[position]
        if (harmonic * cycles) % bins > bins / 2:
            value = np.conj(value)
        result[harmonic] = value
    return result


def relative(term, reference):
    """Harmonics of a term relative to a reference's fundamental, as complex
    ratios whose angle is taken against the harmonic of its phase."""
    fundamental = reference[1]
    if abs(fundamental) == 0:
        raise MeasureError("no fundamental in the output")
    result = {}
    for harmonic in HARMONICS:
        turn = cmath.exp(-1j * harmonic * cmath.phase(fundamental))
        result[harmonic] = term[harmonic] * turn / abs(fundamental)
    return result


def figures_of(name, ratios):
    return {
        f"{name}_thd_dbc": decibels(sum(abs(value) ** 2 for value in ratios.values())),
        f"{name}_hd2_dbc": decibels(abs(ratios[2]) ** 2),
        f"{name}_hd3_dbc": decibels(abs(ratios[3]) ** 2),
        f"{name}_hd3_deg": math.degrees(cmath.phase(ratios[3])),
    }


def measure(table, bins, cycles):
    vdd = float(np.max(table["sample"]))
    if vdd <= 0:
        raise MeasureError("sample never rises")
    edges = falling_edges(table["time"], table["sample"], 0.5 * vdd)
    if len(edges) < bins:
        raise MeasureError(f"{len(edges)} falling edges of sample, {bins} needed")
    edges = edges[-bins:]
    holds = rising_edges(table["time"], table["p2ab"], HOLD_THRESHOLD * vdd)
    holds = holds[holds < edges[-1]]
    if len(holds) < bins:
        raise MeasureError(f"{len(holds)} rising edges of p2ab before the last sample, {bins} needed")
    holds = holds[-bins:]

    def at(instants, signal):
        return sampled(table["time"], signal, instants)

    time = table["time"]
    output = at(edges, table["outp"] - table["outn"])
    z_term = at(edges, 2 * (table["zn"] - table["z"]))
    opamp_term = at(edges, 2 * ((table["xn"] - table["zn"]) - (table["x"] - table["z"])))
    rest = output - z_term - opamp_term - at(edges, table["inp"] - table["inn"])
    held = sampled(time, 2 * ((table["zn"] - table["xn"]) - (table["z"] - table["x"])), holds)

    reference = harmonics(output, cycles)
    figures = {}
    for name, record in (("z", z_term), ("opamp", opamp_term), ("rest", rest), ("held", held)):
        figures.update(figures_of(name, relative(harmonics(record, cycles), reference)))
    whole = relative(reference, reference)
    figures["output_thd_dbc"] = decibels(sum(abs(value) ** 2 for value in whole.values()))
    figures["output_hd3_dbc"] = decibels(abs(whole[3]) ** 2)

    # The P half drives outn, which is 2 Xp less its source.
    p_output = harmonics(at(edges, table["outn"]), cycles)
    p_z = relative(harmonics(at(edges, 2 * table["z"]), cycles), p_output)
    p_opamp = relative(harmonics(at(edges, 2 * (table["x"] - table["z"])), cycles), p_output)
    figures["p_z_hd3_dbc"] = decibels(abs(p_z[3]) ** 2)
    figures["p_opamp_hd3_dbc"] = decibels(abs(p_opamp[3]) ** 2)
    for half, column in (("p", "outn"), ("n", "outp")):
        own = harmonics(at(edges, table[column]), cycles)
        figures[f"{half}_hd2_dbc"] = decibels(abs(own[2]) ** 2 / abs(own[1]) ** 2)
    return figures


def measure_file(path, bins=64, cycles=31):
    return measure(read_table(resolve(path), COLUMNS), bins, cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Z term and op-amp term of the stage's output")
    parser.add_argument("record")
    parser.add_argument("--bins", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=31)
    args = parser.parse_args(argv)
    return report("terms", lambda: measure_file(args.record, args.bins, args.cycles))


if __name__ == "__main__":
    sys.exit(main())
