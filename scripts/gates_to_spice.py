#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sg13g2_stdcell gates as a SPICE subcircuit.

Port order of each cell comes from the kit's SPICE library, and the subcircuit's
ports are the module's bits in declaration order (or as --ports lists them), then
VDD and VSS.
"""
import argparse
import json
import math
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
CAP_UNITS = {"FF": 1e-15, "PF": 1e-12}


def cell_ports(library_text):
    ports = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", library_text, re.MULTILINE | re.IGNORECASE):
        ports[match.group(1)] = match.group(2).split()
    return ports


def empty_cells(library_text):
    """Subcircuits of the library that hold no device, such as the fill cells."""
    empty = set()
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", library_text,
                             re.MULTILINE | re.IGNORECASE | re.DOTALL):
        body = [line for line in match.group(2).splitlines() if line.strip() and not line.lstrip().startswith("*")]
        if not body:
            empty.add(match.group(1))
    return empty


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
    taken = Counter(names.values())
    clashes = sorted(name for name, count in taken.items() if count > 1)
    if clashes:
        raise ValueError(f"nets share the SPICE names {', '.join(clashes)}")
    return names


def port_list(module):
    order = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        order += [name] if len(bits) == 1 else [f"{name}{index}" for index in reversed(range(len(bits)))]
    return order


def layout_name(text):
    """A DEF or SPEF net name as (name, bus index or None); a backslash escapes the next character."""
    match = re.fullmatch(r"((?:\\.|[^\\\[])+)\[(\d+)\]", text)
    name, index = (match.group(1), int(match.group(2))) if match else (text, None)
    return re.sub(r"\\(.)", r"\1", name), index


def hdl_bits(module):
    """Bit number of every named net, keyed as layout_name gives it."""
    bits = {}
    for name, net in module["netnames"].items():
        if len(net["bits"]) == 1:
            bits[(name, None)] = net["bits"][0]
            continue
        offset, width = net.get("offset", 0), len(net["bits"])
        for position, bit in enumerate(net["bits"]):
            index = offset + width - 1 - position if net.get("upto") else offset + position
            bits[(name, index)] = bit
    return bits


def read_spef(text):
    """Total capacitance in F of every net of a SPEF file, keyed as layout_name gives it."""
    if not text.startswith("*SPEF"):
        raise ValueError("not a SPEF file")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if not unit or unit.group(2).upper() not in CAP_UNITS:
        raise ValueError(f"SPEF capacitance unit {unit.group(0) if unit else 'missing'} is not understood")
    scale = float(unit.group(1)) * CAP_UNITS[unit.group(2).upper()]

    aliases = {}
    name_map = re.search(r"^\*NAME_MAP\s*$(.*?)(?=^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET|R_NET)\b)", text,
                         re.MULTILINE | re.DOTALL)
    for line in (name_map.group(1).splitlines() if name_map else []):
        if line.strip():
            fields = line.split()
            if len(fields) != 2 or not re.fullmatch(r"\*\d+", fields[0]):
                raise ValueError(f"SPEF name map line {line.strip()!r} is not understood")
            aliases[fields[0]] = fields[1]

    blocks = list(re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)\s*\n(.*?)^\*END\s*$", text, re.MULTILINE | re.DOTALL))
    if not blocks or len(blocks) != len(re.findall(r"^\*D_NET\b", text, re.MULTILINE)):
        raise ValueError("SPEF nets are missing or lack their *END")
    nets = {}
    for block in blocks:
        name = aliases.get(block.group(1), block.group(1))
        if name.startswith("*"):
            raise ValueError(f"SPEF net {name} is not in the name map")
        try:
            total = float(block.group(2)) * scale
            caps = re.search(r"^\*CAP\s*$(.*?)(?=^\*RES\b|\Z)", block.group(3), re.MULTILINE | re.DOTALL)
            listed = sum(float(line.split()[-1]) for line in (caps.group(1).splitlines() if caps else [])
                         if line.strip()) * scale
        except ValueError as error:
            raise ValueError(f"SPEF net {name}: {error}") from error
        # A garbled or cut section shows up as a total that its own entries do not add up to.
        if total < 0 or not math.isclose(listed, total, rel_tol=1e-3, abs_tol=1e-20):
            raise ValueError(f"SPEF net {name}: total {total:.4e} F against {listed:.4e} F in its entries")
        key = layout_name(name)
        if key in nets:
            raise ValueError(f"SPEF net {name} appears twice")
        nets[key] = total
    return nets


def def_statements(text, section):
    """The '- ...' statements of one DEF section, checked against its declared count."""
    match = re.search(rf"^\s*{section}\s+(\d+)\s*;(.*?)^\s*END\s+{section}\b", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"DEF has no {section} section")
    statements = [statement.strip() for statement in match.group(2).split(";") if statement.strip()]
    if len(statements) != int(match.group(1)) or not all(statement.startswith("-") for statement in statements):
        raise ValueError(f"DEF {section} holds {len(statements)} entries against {match.group(1)} declared")
    return statements


def read_def(text):
    """Placed (instance, master) pairs and, for each net, its (instance, pin) pairs."""
    components = []
    for statement in def_statements(text, "COMPONENTS"):
        fields = statement.split()
        if len(fields) < 3:
            raise ValueError(f"DEF component {statement!r} is not understood")
        components.append((fields[1], fields[2]))
    nets = {}
    for statement in def_statements(text, "NETS"):
        name = statement.split()[1]
        rest = statement[statement.index(name) + len(name):]
        pins = []
        while (found := re.match(r"\s*\(\s*(\S+)\s+(\S+)[^)]*\)", rest)):
            pins.append((found.group(1), found.group(2)))
            rest = rest[found.end():]
        if rest.strip() and not rest.lstrip().startswith("+"):
            raise ValueError(f"DEF net {name}: {rest.strip()[:40]!r} is not understood")
        nets[layout_name(name)] = [pin for pin in pins if pin[0] != "PIN"]
    return components, nets


def layout_cells(module, placed, ports, empty, node):
    """SPICE lines for the cells that the layout places and the netlist lacks, and those left out."""
    components, nets = placed
    logical = Counter(cell["type"] for cell in module["cells"].values())
    counted = Counter(master for _, master in components)
    for kind, count in logical.items():
        if counted[kind] != count:
            raise ValueError(f"the layout places {counted[kind]} {kind}, the netlist holds {count}")
    connected = {}
    for net, pins in nets.items():
        for instance, pin in pins:
            connected.setdefault(instance, {})[pin] = net

    lines, left_out = [], Counter()
    for instance, kind in components:
        if kind in logical:
            continue
        if kind not in ports:
            raise ValueError(f"layout cell {instance} is {kind}, which the kit library lacks")
        if kind in empty:
            left_out[kind] += 1
            continue
        pins = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                pins.append(pin)
            elif pin in connected.get(instance, {}):
                pins.append(node(connected[instance][pin]))
            else:
                raise ValueError(f"layout cell {instance} leaves pin {pin} of {kind} open")
        lines.append(f"xlayout{len(lines)} {' '.join(pins)} {kind}")
    return lines, left_out


def to_spice(design, top, ports, order=None, placed=None, wires=None, empty=frozenset()):
    module = design["modules"][top]
    names = bit_names(module)
    bits = hdl_bits(module)
    opened = []

    def net(bit):
        if bit in ("0", "1"):
            raise ValueError(f"constant {bit} left in the netlist; map it to a tie cell")
        if bit in ("x", "z"):
            raise ValueError(f"undriven bit {bit} left in the netlist")
        return names.get(bit, f"n{bit}")

    def node(key):
        if key not in bits:
            raise ValueError(f"layout net {key[0]}{'' if key[1] is None else f'[{key[1]}]'} is not in the netlist")
        return net(bits[key])

    declared = port_list(module)
    if order is not None and sorted(order) != sorted(declared):
        raise ValueError(f"ports {' '.join(order)} do not match the module's {' '.join(declared)}")

    lines = [f"* {top}: gates from Yosys, written by scripts/gates_to_spice.py"]
    body = []
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise ValueError(f"cell {name} is {kind}, which the kit library lacks")
        directions = design["modules"].get(kind, {}).get("ports", {})
        pins = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                pins.append(pin)
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0]))
            elif directions.get(pin, {}).get("direction") == "output":
                # the tree builder's dummy loads drive nothing
                opened.append(f"open{len(opened)}")
                pins.append(opened[-1])
            else:
                raise ValueError(f"cell {name} leaves pin {pin} of {kind} open")
        body.append(f"x{number} {' '.join(pins)} {kind}")

    if placed is not None:
        extra, left_out = layout_cells(module, placed, ports, empty, node)
        body += extra
        lines.append(f"* layout-only cells: {len(extra)} with devices; left out, as the kit gives them no devices: "
                     + (", ".join(f"{count} {kind}" for kind, count in sorted(left_out.items())) or "none"))

    if wires is not None:
        # Each net's total wire capacitance, coupling included, goes to VSS. We leave out
        # the wire resistance, because a net takes C times VDD squared from the supply
        # whatever the resistance, and the coupling as such, because a neighbour that
        # holds still, as most do at any one edge, acts as ground.
        nodes = {key: node(key) for key in wires}
        used = {bit for cell in module["cells"].values() for connection in cell["connections"].values()
                for bit in connection}
        bare = sorted(net(bit) for key, bit in bits.items() if bit in used and key not in wires)
        if bare:
            raise ValueError(f"nets without parasitics: {' '.join(bare[:8])}")
        charged = sorted((key for key, farads in wires.items() if farads > 0), key=nodes.get)
        for number, key in enumerate(charged):
            body.append(f"cw{number} {nodes[key]} VSS {wires[key]:.6e}")
        lines.append(f"* wires: {len(wires)} nets, {sum(wires.values()) * 1e12:.4f} pF in all, each to VSS")

    lines.append(f".subckt {top} {' '.join(order or declared)} VDD VSS")
    lines += body
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("--library", required=True)
    parser.add_argument("--top", default="sar_logic")
    parser.add_argument("--ports", help="subcircuit ports in order, bus bits as NAME and index (dac8)")
    parser.add_argument("--def", dest="layout", help="routed layout; cells that the netlist lacks are added")
    parser.add_argument("--spef", help="parasitics of the routed layout; each net's total goes to VSS")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.json) as handle:
            design = json.load(handle)
        with open(args.library) as handle:
            library = handle.read()
        placed = read_def(Path(args.layout).read_text()) if args.layout else None
        wires = read_spef(Path(args.spef).read_text()) if args.spef else None
        text = to_spice(design, args.top, cell_ports(library), args.ports.split() if args.ports else None,
                        placed, wires, empty_cells(library))
    except (OSError, ValueError, KeyError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
