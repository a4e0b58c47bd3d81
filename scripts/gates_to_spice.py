#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sg13g2_stdcell gates as a SPICE subcircuit.

Port order of each cell comes from the kit's SPICE library, and the subcircuit's
ports are the module's bits in declaration order, then VDD and VSS.
"""
import argparse
import json
import re
import sys


def cell_ports(library_text):
    ports = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", library_text, re.MULTILINE | re.IGNORECASE):
        ports[match.group(1)] = match.group(2).split()
    return ports


def bit_names(module):
    """Net name for every bit number; module ports keep their own names."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            names.setdefault(bit, re.sub(r"[^A-Za-z0-9_]", "_", name if len(bits) == 1 else f"{name}_{index}"))
    return names


def port_list(module):
    order = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        order += [name] if len(bits) == 1 else [f"{name}{index}" for index in reversed(range(len(bits)))]
    return order


def to_spice(design, top, ports):
    module = design["modules"][top]
    names = bit_names(module)

    def net(bit):
        if bit in ("0", "1"):
            raise ValueError(f"constant {bit} left in the netlist; map it to a tie cell")
        return names.get(bit, f"n{bit}")

    lines = [
        f"* {top}: gates from Yosys, written by scripts/gates_to_spice.py",
        f".subckt {top} {' '.join(port_list(module))} VDD VSS",
    ]
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise ValueError(f"cell {name} is {kind}, which the kit library lacks")
        pins = []
        for pin in ports[kind]:
            if pin in ("VDD", "VSS"):
                pins.append(pin)
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0]))
            else:
                raise ValueError(f"cell {name} leaves pin {pin} of {kind} open")
        lines.append(f"x{number} {' '.join(pins)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("--library", required=True)
    parser.add_argument("--top", default="sar_logic")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.json) as handle:
            design = json.load(handle)
        with open(args.library) as handle:
            ports = cell_ports(handle.read())
        text = to_spice(design, args.top, ports)
    except (OSError, ValueError, KeyError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
