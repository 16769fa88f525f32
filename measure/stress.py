# ==============================================================================
# stress.py            forward bias and device voltage from a raw file
# ==============================================================================
"""Usage: python3 -m measure.stress RAW --boot PATTERN [--boot PATTERN ...]

RAW holds every node voltage of the run and v(vdd). The nodes whose names
match a --boot pattern (fnmatch, lower case) are the bootstrapped node and the
plates joined to it, and each pattern must match at least one node. Prints
forward_bias_v, 0 when no junction on those nodes is forward-biased, and
device_max_v, the largest voltage between any two nodes at one instant, which
bounds the voltage across every device from above.
"""
import argparse
import fnmatch
import sys

import numpy as np

from measure.rawfile import read_raw
from measure.record import MeasureError, resolve


def forward_bias(vectors, supply, patterns):
    """Worst forward bias of an n+ junction to ground or a p+ junction to the supply."""
    unmatched = [pattern for pattern in patterns if not fnmatch.filter(vectors, pattern)]
    if unmatched:
        raise MeasureError(f"no node matches {', '.join(unmatched)}")
    nodes = [name for name in vectors if any(fnmatch.fnmatch(name, pattern) for pattern in patterns)]
    worst = 0.0
    worst_node = nodes[0]
    for name in nodes:
        value = vectors[name]
        bias = max(float(np.max(-value)), float(np.max(value - supply)))
        if bias > worst:
            worst, worst_node = bias, name
    return worst, worst_node, nodes


def device_bound(vectors, kinds):
    voltages = [vectors[name] for name in vectors if kinds.get(name) == "voltage"]
    if len(voltages) < 2:
        raise MeasureError("fewer than two node voltages in the raw file")
    stack = np.vstack(voltages)
    spread = stack.max(axis=0) - stack.min(axis=0)
    return float(spread.max())


def main(argv=None):
    parser = argparse.ArgumentParser(description="forward bias and device voltage")
    parser.add_argument("raw")
    parser.add_argument("--boot", action="append", required=True)
    parser.add_argument("--supply", default="vdd")
    args = parser.parse_args(argv)
    path = resolve(args.raw)
    try:
        vectors, kinds = read_raw(path)
        supply_name = args.supply.lower()
        if supply_name not in vectors:
            raise MeasureError(f"{path}: no vector {args.supply}")
        bias, node, nodes = forward_bias(vectors, vectors[supply_name], [p.lower() for p in args.boot])
        bound = device_bound(vectors, kinds)
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress: {len(nodes)} bootstrapped nodes, worst {node}", file=sys.stderr)
    print(f"forward_bias_v = {bias:.4f}")
    print(f"device_max_v = {bound:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
