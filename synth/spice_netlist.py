# ==============================================================================
# spice_netlist.py     SPICE netlist of a cell-mapped Yosys design
# ==============================================================================
"""Usage: python3 synth/spice_netlist.py DESIGN.json KIT.spice OUT.spice [--top NAME] [--config TOML]

Writes .subckt TOP with the design's ports, then vdd and vss, and after it the
kit's subcircuits of every cell that the design uses. With --config, every
cell used must have a [[cell]] entry there that sign-off simulates from a
layout or a given netlist.
"""
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


def kit_cells(text):
    """Every subcircuit of the kit's netlist: {name: (ports, text)}."""
    cells = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n.*?^\.ends\b[^\n]*", text):
        cells[match[1]] = (match[2].split(), match[0])
    if not cells:
        raise NetlistError("the kit's netlist holds no .subckt")
    return cells


def net_names(module):
    """A SPICE node for every bit: the port's name, else a named wire, else n<bit>."""
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names.setdefault(bit, name if len(port["bits"]) == 1 else f"{name}_{index}")
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        if net.get("hide_name", 0):
            continue
        for index, bit in enumerate(net["bits"]):
            names.setdefault(bit, name if len(net["bits"]) == 1 else f"{name}_{index}")
    return names


def node(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise NetlistError(f"undriven bit '{bit}' in the mapped design")
        return CONSTANTS[bit]
    return re.sub(r"\W", "_", names.get(bit, f"n{bit}"))


def netlist(design, kit, top):
    modules = design["modules"]
    if top not in modules:
        raise NetlistError(f"no module {top} in the design")
    module = modules[top]
    names = net_names(module)
    ports = [node(bit, names) for port in module["ports"].values() for bit in port["bits"]]

    lines = [f".subckt {top} {' '.join(ports)} vdd vss"]
    used = []
    for index, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {name} is a {kind}, which the kit's netlist does not hold")
        pins, _ = kit[kind]
        connections = cell["connections"]
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections and len(connections[pin]) == 1:
                nodes.append(node(connections[pin][0], names))
            else:
                raise NetlistError(f"pin {pin} of {name} ({kind}) is not connected")
        if extra := set(connections) - set(pins):
            raise NetlistError(f"{name} ({kind}) connects {', '.join(sorted(extra))}, which the kit's cell lacks")
        lines.append(f"X{index} {' '.join(nodes)} {kind}")
        used.append(kind)
    lines.append(f".ends {top}")

    cells = [kit[kind][1] for kind in sorted(set(used))]
    return "\n".join(lines) + "\n\n" + "\n\n".join(cells) + "\n", used


def unextracted(used, config):
    """The used cells that the sign-off configuration would simulate from the kit's SPICE."""
    entries = tomllib.loads(Path(config).read_text()).get("cell", [])
    extracted = {entry.get("name") for entry in entries
                 if any(key in entry for key in ("layout", "parasitics", "extracted", "netlist"))}
    return sorted(set(used) - extracted)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE netlist of a mapped design")
    parser.add_argument("design")
    parser.add_argument("kit")
    parser.add_argument("out")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--config")
    args = parser.parse_args(argv)
    try:
        design = json.loads(Path(args.design).read_text())
        kit = kit_cells(Path(args.kit).read_text())
        text, used = netlist(design, kit, args.top)
        if args.config and (missing := unextracted(used, args.config)):
            raise NetlistError(f"{args.config} gives no extracted [[cell]] for {', '.join(missing)}")
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1

    transistors = sum(len(re.findall(r"(?im)^x\S*\s.*\bsky130_fd_pr__\w*fet", kit[kind][1])) for kind in used)
    banner = [
        "* " + "=" * 78,
        f"* {Path(args.out).name:<20} {args.top} in the kit's cells, built by make",
        "* " + "=" * 78,
        f"* {len(used)} cells, {transistors} transistors",
        "",
    ]
    Path(args.out).write_text("\n".join(banner) + text)
    print(f"{args.top}: {len(used)} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
