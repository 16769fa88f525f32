# ==============================================================================
# stress.py            forward bias and device voltage from a raw file
# ==============================================================================
"""Usage: python3 -m measure.stress RAW --boot PATTERN [--boot PATTERN ...] [--deck DECK]

RAW holds every node voltage of the run and v(vdd). The nodes whose names
match a --boot pattern (fnmatch, lower case) are the bootstrapped node and the
plates joined to it, and each pattern must match at least one node. Prints
forward_bias_v, 0 when no junction on those nodes is forward-biased.

With --deck, the deck that wrote RAW is read with the files it includes and
flattened to its devices, MOS, capacitors, resistors and diodes, while
sources are left out. Prints device_max_v, the largest voltage between any two
terminals of one device at one instant over every device, and names the
worst device on stderr. A terminal with no vector in RAW fails the measure.
"""
import argparse
import fnmatch
import sys

import numpy as np

from measure.netlist import GROUND, deck_devices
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


def device_voltage(vectors, kinds, devices):
    """Worst device, its figure, the two nodes that set it and the instant."""
    missing = sorted({
        node for device in devices for node in device.terminals
        if node != GROUND and kinds.get(node) != "voltage"
    })
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise MeasureError(f"{len(missing)} device terminals map to no node of the raw file: {shown}")
    points = len(next(iter(vectors.values())))
    ground = np.zeros(points)
    spans = {}
    worst = None
    for device in devices:
        nodes = tuple(sorted(set(device.terminals)))
        if nodes not in spans:
            if len(nodes) < 2:
                spans[nodes] = (0.0, nodes[0], nodes[0], 0)
            else:
                stack = np.vstack([ground if node == GROUND else vectors[node] for node in nodes])
                spread = stack.max(axis=0) - stack.min(axis=0)
                instant = int(np.argmax(spread))
                high = nodes[int(np.argmax(stack[:, instant]))]
                low = nodes[int(np.argmin(stack[:, instant]))]
                spans[nodes] = (float(spread[instant]), high, low, instant)
        if worst is None or spans[nodes][0] > worst[1][0]:
            worst = (device.name, spans[nodes])
    name, (value, high, low, instant) = worst
    return name, value, high, low, instant


def main(argv=None):
    parser = argparse.ArgumentParser(description="forward bias and device voltage")
    parser.add_argument("raw")
    parser.add_argument("--boot", action="append", required=True)
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--deck")
    args = parser.parse_args(argv)
    path = resolve(args.raw)
    try:
        vectors, kinds = read_raw(path)
        supply_name = args.supply.lower()
        if supply_name not in vectors:
            raise MeasureError(f"{path}: no vector {args.supply}")
        bias, node, nodes = forward_bias(vectors, vectors[supply_name], [p.lower() for p in args.boot])
        if args.deck:
            devices = deck_devices(resolve(args.deck))
            device, value, high, low, instant = device_voltage(vectors, kinds, devices)
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress: {len(nodes)} bootstrapped nodes, worst {node}", file=sys.stderr)
    print(f"forward_bias_v = {bias:.4f}")
    if args.deck:
        time = vectors.get("time")
        at = f" at {time[instant] * 1e6:.4f} us" if time is not None else ""
        print(f"stress: {len(devices)} devices, worst {device}, {value:.4f} V from {high} to {low}{at}",
              file=sys.stderr)
        print(f"device_max_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
