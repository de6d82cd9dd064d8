#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sg13g2_stdcell cells as a SPICE subcircuit of the kit's cells."""

import argparse
import json
import re
import sys
from pathlib import Path


def cell_ports(spice_text):
    ports = {}
    for line in re.findall(r"(?im)^\.subckt\s+(.*)$", spice_text):
        name, *pins = line.split()
        ports[name] = pins
    return ports


def bit_names(module):
    names = {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if bit in names:
                raise ValueError(f"{port} shares a net with {names[bit]}; buffer one of them in synthesis")
            names[bit] = port if len(bits) == 1 else f"{port}{index}"
    return names


def net(bit, names):
    if bit in ("0", "1", "x", "z"):
        raise ValueError(f"constant {bit!r} left in the netlist; map it to a tie cell")
    return names.get(bit, f"n{bit}")


def to_spice(netlist, kit_ports, top, supply="vddd", ground="vssd"):
    module = netlist["modules"][top]
    names = bit_names(module)
    pins = [name for port, entry in module["ports"].items()
            for name in ([port] if len(entry["bits"]) == 1 else [f"{port}{i}" for i in range(len(entry["bits"]))])]
    lines = [f".subckt {top} {' '.join(pins)} {supply} {ground}"]
    for count, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_ports:
            raise ValueError(f"{instance} is a {kind}, which is not a kit cell")
        nodes = []
        for pin in kit_ports[kind]:
            if pin == "VDD":
                nodes.append(supply)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0], names))
            else:
                raise ValueError(f"{instance} ({kind}) leaves its pin {pin} open")
        lines.append(f"xg{count} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("out")
    parser.add_argument("--top", default="sar_ctrl")
    args = parser.parse_args(argv)
    netlist = json.loads(Path(args.json).read_text())
    text = to_spice(netlist, cell_ports(Path(args.kit_spice).read_text()), args.top)
    Path(args.out).write_text(f"* written by scripts/netlist_to_spice.py from {Path(args.json).name}; do not edit\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
