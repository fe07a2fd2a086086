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


def net_name(expression, where):
    expression = expression.strip()
    if not expression:
        return None
    if re.fullmatch(r"\d*'[bhdoBHDO][0-9a-fA-FxXzZ_]+|\d+", expression):
        raise NetlistError(f"{where}: constant {expression} needs a tie cell, map constants before writing")
    match = re.fullmatch(rf"({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?", expression)
    if not match:
        raise NetlistError(f"{where}: cannot read connection '{expression}'")
    base, bit = match.groups()
    if base.startswith("\\"):
        base = base[1:]
    base = re.sub(r"[^A-Za-z0-9_]", "_", base)
    return f"{base}_{bit}" if bit is not None else base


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

    directions = {}
    widths = {}
    aliases = []
    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]

        # declarations
        if keyword in ("input", "output", "inout", "wire"):
            match = re.fullmatch(rf"{keyword}\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)", statement)
            if not match:
                raise NetlistError(f"{source}: cannot read declaration '{statement}'")
            msb, lsb, names = match.groups()
            for port in names.split(","):
                port = port.strip()
                if keyword != "wire":
                    directions[port] = keyword
                if msb is not None:
                    widths[port] = (int(msb), int(lsb))
            continue

        # net aliases
        if keyword == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
            if not match:
                raise NetlistError(f"{source}: cannot read '{statement}'")
            aliases.append((net_name(match.group(1), source), net_name(match.group(2), source)))
            continue

        # cell instances
        match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement)
        if not match:
            raise NetlistError(f"{source}: cannot read statement '{statement[:60]}'")
        cell, instance, connections = match.groups()
        pins = {}
        for pin, expression in re.findall(rf"\.({IDENTIFIER})\s*\(([^()]*)\)", connections):
            pins[pin] = net_name(expression, f"{source}: {instance}.{pin}")
        leftover = re.sub(rf"\.({IDENTIFIER})\s*\(([^()]*)\)", "", connections).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{source}: instance {instance} uses positional or garbled connections '{leftover[:40]}'")
        instances.append((cell, instance.lstrip("\\"), pins))

    for port in ports:
        if port not in directions:
            raise NetlistError(f"{source}: port {port} has no direction")
        if port in widths:
            raise NetlistError(f"{source}: bus port {port} is not supported, use single-bit ports")
    if not instances:
        raise NetlistError(f"{source}: module {name} contains no cell instances")
    return name, ports, aliases, instances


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


def write_spice(verilog_path, cells_path, spice_path, generator="scripts/verilog_to_spice.py"):
    verilog_path = Path(verilog_path)
    if not verilog_path.is_file():
        raise NetlistError(f"netlist {verilog_path} not found")
    cell_pins = read_cell_pins(cells_path)
    name, ports, aliases, instances = parse_module(verilog_path.read_text(), verilog_path)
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
