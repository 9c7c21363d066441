#!/usr/bin/env python3
"""Turn a flat gate-level Verilog netlist of kit standard cells into a SPICE subcircuit.

Each instance's nets are written in the order of the cell's own .subckt line in the
kit's SPICE library, because the Verilog connects pins by name and Yosys's own
SPICE writer guesses the order and drops the supply pins.
"""

import argparse
import re
import sys

SUPPLY_PINS = {"VPWR": "vin", "VPB": "vin", "VGND": "vss", "VNB": "vss"}

# output pin names of the kit's cells; an output left out of the Verilog gets a net of its own
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "GCLK", "COUT", "SUM"}


class NetlistError(Exception):
    pass


def read_cell_pins(spice_text):
    """Map each .subckt name in a SPICE library to its pin list."""
    cells = {}
    lines = []
    for raw in spice_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise NetlistError("no .subckt found in the cell library")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = IDENT + r"(?:\s*\[\s*\d+\s*\])?"


def spice_net(name):
    """A SPICE-safe node name: code[3] becomes code3, escaped names lose the backslash."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    match = re.fullmatch(r"(.+?)\s*\[\s*(\d+)\s*\]", name)
    if match:
        name = match.group(1) + match.group(2)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name:
        raise NetlistError("empty net name")
    return name.lower()


def parse_module(text, top):
    """Return (port names, instances) of module `top`; instances are (cell, name, {pin: net})."""
    text = strip_comments(text)
    match = re.search(r"\bmodule\s+" + re.escape(top) + r"\b(.*?)\bendmodule\b", text, flags=re.S)
    if not match:
        raise NetlistError(f"module {top} not found")
    body = match.group(1)
    header, _, statements = body.partition(";")
    ports = [p.strip() for p in header.strip().strip("()").split(",") if p.strip()]
    instances = []
    for statement in statements.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            continue
        if keyword == "assign":
            raise NetlistError(f"assign statement left in the netlist: {statement}")
        inst = re.fullmatch(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)", statement)
        if not inst:
            raise NetlistError(f"cannot read statement: {statement}")
        cell, name, connections = inst.groups()
        pins = {}
        pattern = r"\.(\w+)\s*\(\s*([^()]*?)\s*\)"
        if re.sub(pattern, "", connections).replace(",", "").strip():
            raise NetlistError(f"{name}: cannot read connections: {connections}")
        for pin, net in re.findall(pattern, connections):
            if not re.fullmatch(NET, net):
                raise NetlistError(f"{name}: pin {pin} is tied to '{net}', not a net")
            if pin in pins:
                raise NetlistError(f"{name}: pin {pin} connected twice")
            pins[pin] = net
        if not pins:
            raise NetlistError(f"{name}: no named connections")
        instances.append((cell, name, pins))
    if not instances:
        raise NetlistError(f"module {top} has no cell instances")
    return ports, instances


def to_spice(verilog_text, library_text, top, port_order, subckt=None):
    cells = read_cell_pins(library_text)
    ports, instances = parse_module(verilog_text, top)
    out = [f".subckt {subckt or top} vin vss " + " ".join(port_order)]
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{name}: cell {cell} is not in the library")
        nets = []
        for pin in cells[cell]:
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
            elif pin in pins:
                nets.append(spice_net(pins[pin]))
            elif pin in OUTPUT_PINS:
                nets.append(f"open_{spice_net(name)}_{pin.lower()}")
            else:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not connected")
        unknown = set(pins) - set(cells[cell])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {sorted(unknown)[0]}")
        out.append(f"x{spice_net(name)} " + " ".join(nets) + f" {cell}")
    out.append(f".ends {subckt or top}")
    used = {n for line in out[1:-1] for n in line.split()[1:-1]}
    missing = [p for p in port_order if p not in used]
    if missing:
        raise NetlistError(f"port {missing[0]} is not used by any cell")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("library")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="port order after vin vss, space separated")
    parser.add_argument("--name", help="subcircuit name, the top module's by default")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.verilog) as handle:
            verilog = handle.read()
        with open(args.library) as handle:
            library = handle.read()
        spice = to_spice(verilog, library, args.top, args.ports.split(), args.name)
    except (OSError, NetlistError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* generated by tools/gate_spice.py from {args.verilog}\n")
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
