# ==============================================================================
# wakeup.py            cycles from pd release to a settled output
# ==============================================================================
"""Usage: python3 -m measure.wakeup RECORD [--period 200e-9] [--band 1e-3]

RECORD is a wrdata table with columns time, sample, outp, outn, pd. The
settled value is the mean of the last four samples, which must agree within
a tenth of the band. Prints settle_cycles, the whole clock cycles from the
fall of pd to the first sample after which every sample stays in the band.
"""
import argparse
import math
import sys

import numpy as np

from measure.record import MeasureError, read_table, resolve
from measure.thd import falling_edges, sampled


def settle_cycles(time, sample, output, pd, period, band):
    pd_threshold = 0.5 * float(np.max(pd))
    releases = falling_edges(time, pd, pd_threshold)
    if len(releases) != 1:
        raise MeasureError(f"{len(releases)} falls of pd, one expected")
    release = releases[0]
    sample_threshold = 0.5 * float(np.max(sample))
    edges = falling_edges(time, sample, sample_threshold)
    edges = edges[edges > release]
    if len(edges) < 8:
        raise MeasureError(f"{len(edges)} samples after the release, 8 needed")
    values = sampled(time, output, edges)
    settled = float(np.mean(values[-4:]))
    if np.ptp(values[-4:]) > band / 10:
        raise MeasureError(f"output still moving at the end of the run ({np.ptp(values[-4:]) * 1e3:.3f} mV)")
    outside = np.nonzero(np.abs(values - settled) > band)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first >= len(values) - 4:
        raise MeasureError("output not within the band before the last four samples")
    return math.ceil((edges[first] - release) / period - 1e-9), settled


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up cycles")
    parser.add_argument("record")
    parser.add_argument("--period", type=float, default=200e-9)
    parser.add_argument("--band", type=float, default=1e-3)
    args = parser.parse_args(argv)
    path = resolve(args.record)
    try:
        table = read_table(path, ["time", "sample", "outp", "outn", "pd"])
        cycles, settled = settle_cycles(table["time"], table["sample"], table["outp"] - table["outn"],
                                        table["pd"], args.period, args.band)
    except MeasureError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    print(f"settle_cycles = {cycles}")
    print(f"settled_v = {settled:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
