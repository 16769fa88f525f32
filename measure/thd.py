# ==============================================================================
# thd.py               THD of the sampled output record
# ==============================================================================
"""Usage: python3 -m measure.thd RECORD [--bins 64] [--cycles 31] [--peak 0.3] [--spreads]

RECORD is a wrdata table with columns time, sample, outp, outn, inp, inn.
Prints thd_dbc, hd2_dbc, hd3_dbc, gain_db and phase_deg. With --spreads the
record also holds x and z, the virtual-ground node and the op-amp's + input of
one half, and vb_spread_mv and settle_spread_mv give the spread of z and of
x - z over the same sample edges.
"""
import argparse
import math
import sys

import numpy as np

from measure.record import MeasureError, read_table, resolve

HARMONICS = range(2, 11)


def falling_edges(time, signal, threshold):
    """Times at which signal falls through threshold, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)


def regular_edges(edges):
    """The straight line through the edges by least squares: the same clock
    period and phase, without the edges' wander from one cycle to the next."""
    index = np.arange(len(edges))
    slope, offset = np.polyfit(index, edges, 1)
    return offset + slope * index


def wander(edges):
    """RMS distance of the edges from their straight line, s."""
    return float(np.sqrt(np.mean((edges - regular_edges(edges)) ** 2)))


def sampled(time, signal, instants):
    return np.interp(instants, time, signal)


def folded_bin(harmonic, cycles, bins):
    position = (harmonic * cycles) % bins
    return min(position, bins - position)


def spectrum(record, cycles):
    """Harmonic powers of a coherent record, relative to the fundamental."""
    bins = len(record)
    if cycles <= 0 or cycles >= bins / 2 or math.gcd(cycles, bins) != 1:
        raise MeasureError(f"{cycles} cycles in {bins} points is not a coherent prime record")
    transform = np.fft.rfft(record - np.mean(record)) / bins
    fundamental = transform[cycles]
    if abs(fundamental) == 0:
        raise MeasureError("no fundamental in the record")
    powers = {}
    for harmonic in HARMONICS:
        position = folded_bin(harmonic, cycles, bins)
        if position in (0, cycles):
            raise MeasureError(f"harmonic {harmonic} folds onto bin {position}")
        powers[harmonic] = abs(transform[position]) ** 2 / abs(fundamental) ** 2
    return fundamental, powers


def decibels(ratio):
    return 10 * math.log10(max(ratio, 1e-30))


def measure(table, bins, cycles, peak, threshold, regular=False):
    """Figures of the record at sample's falling edges, or with regular at
    their straight line (regular_edges)."""
    edges = falling_edges(table["time"], table["sample"], threshold)
    if len(edges) < bins:
        raise MeasureError(f"{len(edges)} falling edges of sample, {bins} needed")
    edges = edges[-bins:]
    if regular:
        edges = regular_edges(edges)
    output = sampled(table["time"], table["outp"] - table["outn"], edges)
    source = sampled(table["time"], table["inp"] - table["inn"], edges)
    fundamental, powers = spectrum(output, cycles)
    reference, _ = spectrum(source, cycles)
    amplitude = 2 * abs(fundamental)
    figures = {
        "thd_dbc": decibels(sum(powers.values())),
        "hd2_dbc": decibels(powers[2]),
        "hd3_dbc": decibels(powers[3]),
        "gain_db": 20 * math.log10(amplitude / peak),
        "phase_deg": math.degrees(np.angle(fundamental / reference)),
    }
    if "x" in table:
        level = sampled(table["time"], table["z"], edges)
        error = sampled(table["time"], table["x"] - table["z"], edges)
        figures["vb_spread_mv"] = 1e3 * float(np.ptp(level))
        figures["settle_spread_mv"] = 1e3 * float(np.ptp(error))
    return figures


def measure_file(path, bins=64, cycles=31, peak=0.3, spreads=False, regular=False):
    columns = ["time", "sample", "outp", "outn", "inp", "inn"] + (["x", "z"] if spreads else [])
    table = read_table(resolve(path), columns)
    threshold = 0.5 * float(np.max(table["sample"]))
    if threshold <= 0:
        raise MeasureError(f"{path}: sample never rises")
    return measure(table, bins, cycles, peak, threshold, regular)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the sampled output record")
    parser.add_argument("record")
    parser.add_argument("--bins", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=31)
    parser.add_argument("--peak", type=float, default=0.3, help="differential source peak, V")
    parser.add_argument("--prefix", default="", help="prefix of the printed names")
    parser.add_argument("--spreads", action="store_true", help="the record holds x and z of one half")
    args = parser.parse_args(argv)
    try:
        figures = measure_file(args.record, args.bins, args.cycles, args.peak, args.spreads)
    except MeasureError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
