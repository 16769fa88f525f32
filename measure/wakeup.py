# ==============================================================================
# wakeup.py            cycles from pd release to a settled output
# ==============================================================================
"""Usage: python3 -m measure.wakeup RECORD [--period 200e-9] [--band 1e-3]

RECORD is a wrdata table with columns time, sample, outp, outn, pd, clk and
ready. The settled value is the mean of the last four samples, which must
agree within a tenth of the band. Prints settle_cycles, the whole clock cycles
from the fall of pd to the first sample after which every sample stays in the
band, and ready_cycles, counted the same way to the first sample at which
ready is high. ready_before_release counts the falling edges of clk from the
end of the supply ramp to the release at which ready is already high. pd
follows the supply until the release, so its high level is the supply's.
"""
import argparse
import math
import sys

import numpy as np

from measure.record import MeasureError, read_table, resolve
from measure.thd import falling_edges, sampled


def release_time(time, pd):
    pd_threshold = 0.5 * float(np.max(pd))
    releases = falling_edges(time, pd, pd_threshold)
    if len(releases) != 1:
        raise MeasureError(f"{len(releases)} falls of pd, one expected")
    return releases[0]


def settle_cycles(time, sample, output, pd, period, band):
    release = release_time(time, pd)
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


def ready_cycles(time, sample, ready, pd, period):
    """Cycles from the release to the first falling edge of sample with ready high; ready must stay high."""
    release = release_time(time, pd)
    level = float(np.max(pd))
    edges = falling_edges(time, sample, 0.5 * float(np.max(sample)))
    edges = edges[edges > release]
    high = sampled(time, ready, edges) > level / 2
    if not np.any(high):
        raise MeasureError(f"ready not high at any of {len(edges)} samples after the release")
    first = int(np.argmax(high))
    if not np.all(high[first:]):
        raise MeasureError("ready fell again after it rose")
    return math.ceil((edges[first] - release) / period - 1e-9)


def ready_before_release(time, clk, ready, pd):
    """Falling edges of clk from the end of the supply ramp to the release at which ready is high.

    The clock is read rather than sample, since sample stands still in power-down.
    """
    release = release_time(time, pd)
    level = float(np.max(pd))
    ramp_end = time[np.argmax(pd >= 0.98 * level)]
    edges = falling_edges(time, clk, level / 2)
    edges = edges[(edges >= ramp_end) & (edges < release)]
    if len(edges) == 0:
        raise MeasureError("no clock edge between the end of the supply ramp and the release")
    return int(np.count_nonzero(sampled(time, ready, edges) > level / 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up cycles")
    parser.add_argument("record")
    parser.add_argument("--period", type=float, default=200e-9)
    parser.add_argument("--band", type=float, default=1e-3)
    args = parser.parse_args(argv)
    path = resolve(args.record)
    try:
        table = read_table(path, ["time", "sample", "outp", "outn", "pd", "clk", "ready"])
        time, pd = table["time"], table["pd"]
        cycles, settled = settle_cycles(time, table["sample"], table["outp"] - table["outn"], pd,
                                        args.period, args.band)
        ready = ready_cycles(time, table["sample"], table["ready"], pd, args.period)
        early = ready_before_release(time, table["clk"], table["ready"], pd)
    except MeasureError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    print(f"settle_cycles = {cycles}")
    print(f"settled_v = {settled:.5f}")
    print(f"ready_cycles = {ready}")
    print(f"ready_margin_cycles = {ready - cycles}")
    print(f"ready_before_release = {early}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
