#!/usr/bin/env python3
"""Gate-level Verilog to SPICE subcircuit writer"""

import argparse
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TIE_CELLS = re.compile(r"__conb_\d+$")
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class NetlistError(Exception):
    pass


def read_cell_pins(spice_path):
    path = Path(spice_path)
    if not path.is_file():
        raise NetlistError(f"cell library {path} not found")

    # join continuation lines
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not cells:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(expression, where, bus_ports=()):
    """SPICE node of one bit; a bit of a bus port takes the port's bit name (fsel[1] is fsel1)."""
    expression = expression.strip()
    if not expression:
        return None
    if re.fullmatch(r"\d*'[bhdoBHDO][0-9a-fA-FxXzZ_]+|\d+", expression):
        raise NetlistError(f"{where}: constant {expression} needs a tie cell, map constants before writing")
    match = re.fullmatch(rf"({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?", expression)
    if not match:
        raise NetlistError(f"{where}: cannot read connection '{expression}'")
    base, bit = match.groups()
    if base in bus_ports:
        if bit is None:
            raise NetlistError(f"{where}: bus port {base} is connected whole, connect one bit")
        return f"{base}{bit}"
    if base.startswith("\\"):
        base = base[1:]
    base = re.sub(r"[^A-Za-z0-9_]", "_", base)
    return f"{base}_{bit}" if bit is not None else base


def port_bits(port, width):
    """Single-bit pin names of a port, most significant bit first."""
    if width is None:
        return [port]
    msb, lsb = width
    step = -1 if msb >= lsb else 1
    return [f"{port}{bit}" for bit in range(msb, lsb + step, step)]


def parse_module(text, source):
    text = strip_comments(text)
    modules = re.findall(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not modules:
        raise NetlistError(f"{source}: no complete module found")
    if len(modules) > 1:
        raise NetlistError(f"{source}: expected one flattened module, found {len(modules)}")
    name, header, body = modules[0]
    ports = [p.strip() for p in header.split(",") if p.strip()]
    if not ports:
        raise NetlistError(f"{source}: module {name} has no ports")

    statements = [" ".join(statement.split()) for statement in body.split(";")]
    statements = [statement for statement in statements if statement]

    # declarations
    directions = {}
    widths = {}
    names = set()
    for statement in statements:
        keyword = statement.split()[0]
        if keyword not in ("input", "output", "inout", "wire"):
            continue
        match = re.fullmatch(rf"{keyword}\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)", statement)
        if not match:
            raise NetlistError(f"{source}: cannot read declaration '{statement}'")
        msb, lsb, declared = match.groups()
        for port in declared.split(","):
            port = port.strip()
            names.add(port)
            if keyword != "wire":
                directions[port] = keyword
            if msb is not None:
                widths[port] = (int(msb), int(lsb))

    for port in ports:
        if port not in directions:
            raise NetlistError(f"{source}: port {port} has no direction")
    bus_ports = {port for port in ports if port in widths}
    port_pins = [(port, port_bits(port, widths.get(port))) for port in ports]
    pin_names = [pin for _, bits in port_pins for pin in bits]
    taken = names & (set(pin_names) - set(ports))
    if taken:
        raise NetlistError(f"{source}: net {', '.join(sorted(taken))} has the name of a bus port bit")

    aliases = []
    instances = []
    for statement in statements:
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            continue

        # net aliases
        if keyword == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
            if not match:
                raise NetlistError(f"{source}: cannot read '{statement}'")
            aliases.append((net_name(match.group(1), source, bus_ports), net_name(match.group(2), source, bus_ports)))
            continue

        # cell instances
        match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement)
        if not match:
            raise NetlistError(f"{source}: cannot read statement '{statement[:60]}'")
        cell, instance, connections = match.groups()
        pins = {}
        for pin, expression in re.findall(rf"\.({IDENTIFIER})\s*\(([^()]*)\)", connections):
            pins[pin] = net_name(expression, f"{source}: {instance}.{pin}", bus_ports)
        leftover = re.sub(rf"\.({IDENTIFIER})\s*\(([^()]*)\)", "", connections).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{source}: instance {instance} uses positional or garbled connections '{leftover[:40]}'")
        instances.append((cell, instance.lstrip("\\"), pins))

    if not instances:
        raise NetlistError(f"{source}: module {name} contains no cell instances")
    return name, port_pins, aliases, instances


def resolve_aliases(ports, aliases):
    # merge assigned nets, keeping a port name wherever one is present
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"ports {a} and {b} are shorted by an assign, a buffer is needed between them")
        if b in ports:
            a, b = b, a
        parent[b] = a
    return find


def subckt_pins(spice_path, name):
    """Pins of one subcircuit of a SPICE file, continuation lines joined."""
    text = Path(spice_path).read_text()
    text = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise NetlistError(f"{spice_path}: expected one .subckt {name}, found {len(found)}")
    return [pin for pin in found[0].split() if "=" not in pin]


def write_spice(verilog_path, cells_path, spice_path, generator="scripts/verilog_to_spice.py"):
    verilog_path = Path(verilog_path)
    if not verilog_path.is_file():
        raise NetlistError(f"netlist {verilog_path} not found")
    cell_pins = read_cell_pins(cells_path)
    name, port_pins, aliases, instances = parse_module(verilog_path.read_text(), verilog_path)
    ports = [pin for _, bits in port_pins for pin in bits]
    find = resolve_aliases(set(ports), aliases)

    lines = [
        f"* {name}, generated by {generator} from {verilog_path.name}",
        f"* cells and pin order from {Path(cells_path).name}, do not edit",
        f".subckt {name} {' '.join(ports)} vdd vss",
    ]
    used = {}
    labels = set()
    for cell, instance, pins in instances:
        if cell not in cell_pins:
            raise NetlistError(f"instance {instance}: cell {cell} has no SPICE model in {cells_path}")
        order = cell_pins[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pins.get(pin):
                nodes.append(find(pins[pin]))
            elif TIE_CELLS.search(cell):
                raise NetlistError(f"instance {instance}: tie cell {cell} leaves {pin} floating")
            elif pin in ("Q", "Q_N", "X", "Y", "HI", "LO", "COUT", "SUM"):
                nodes.append(f"unconnected_{instance}_{pin}")
            else:
                raise NetlistError(f"instance {instance}: input {pin} of {cell} is not connected")
        used[cell] = used.get(cell, 0) + 1
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance).strip("_")
        if label in labels:
            raise NetlistError(f"instance {instance}: name X{label} is already taken")
        labels.add(label)
        lines.append(f"X{label} {' '.join(nodes)} {cell}")
    lines.append(".ends")

    Path(spice_path).parent.mkdir(parents=True, exist_ok=True)
    Path(spice_path).write_text("\n".join(lines) + "\n")
    return used


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a gate-level Verilog module as a SPICE subcircuit of kit cells")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", default=None, help="kit standard-cell SPICE (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    cells = args.cells
    if cells is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("error: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
            return 1
        cells = f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    try:
        used = write_spice(args.verilog, cells, args.spice)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell, count in sorted(used.items()):
        print(f"  {count:3d} {cell}")
    print(f"wrote {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
