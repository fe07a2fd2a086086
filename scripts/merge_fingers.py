#!/usr/bin/env python3
"""Merge parallel devices of an extracted netlist"""
import argparse
import sys
from pathlib import Path

MOS = ("nfet", "pfet")
MIM = "cap_mim"


class MergeError(Exception):
    pass


def parse_device(line):
    """Return (name, nodes, model, params) of an X line, params in their order."""
    fields = line.split()
    split = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
    if split < 3:
        raise MergeError(f"no model in: {line}")
    params = {}
    for field in fields[split:]:
        key, _, value = field.partition("=")
        if not key or not value:
            raise MergeError(f"garbled parameter {field!r} in: {line}")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"parameter {field!r} is not a number in: {line}") from None
    return fields[0], fields[1:split - 1], fields[split - 1], params


def number(value):
    return f"{value:.6g}"


def merge_key(nodes, model, params):
    """Devices with equal keys are in parallel and may be summed; None keeps a device alone."""
    name = model.lower()
    if any(kind in name for kind in MOS):
        if len(nodes) != 4 or "w" not in params or "l" not in params:
            raise MergeError(f"a transistor needs four nodes, w and l: {model} {nodes}")
        drain, gate, source, bulk = nodes
        fingers = params.get("nf", 1.0)
        # The model bins on the width of one finger, so only equal fingers merge.
        return ("mos", model, params["l"], params["w"] / fingers, gate, bulk,
                tuple(sorted((drain, source))))
    if MIM in name:
        if len(nodes) != 2 or "w" not in params or "l" not in params:
            raise MergeError(f"a MIM capacitor needs two nodes, w and l: {model} {nodes}")
        return ("mim", model, params["w"], params["l"], nodes[0], nodes[1])
    return None


def shorted(nodes):
    return len(set(nodes)) == 1


def merge(lines):
    """Merged lines and a count of (devices in, instances out, shorted dropped)."""
    out, groups, order = [], {}, []
    devices = dropped = 0
    inside = False
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise MergeError("continuation lines are not read; the extraction writes none")
        if line.lower().startswith(".subckt"):
            inside = True
        if line.lower().startswith(".ends"):
            for key in order:
                out.append(write_group(groups[key]))
            groups, order = {}, []
            inside = False
        if not inside or not line[:1] in ("X", "x"):
            out.append(line)
            continue
        name, nodes, model, params = parse_device(line)
        key = merge_key(nodes, model, params)
        devices += 1
        if key is None:
            out.append(line)
            continue
        if shorted(nodes):
            dropped += 1
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, nodes, model, params))
    if inside:
        raise MergeError("the netlist ends inside a subcircuit")
    if devices == 0:
        raise MergeError("no device in the netlist")
    merged = sum(1 for line in out if line[:1] in ("X", "x"))
    return out, (devices, merged, dropped)


def write_group(members):
    name, nodes, model, params = members[0]
    if len(members) == 1:
        fields = [name, *nodes, model] + [f"{key}={number(value)}" for key, value in params.items()]
        return " ".join(fields)
    summed = dict(params)
    if "fet" in model.lower():
        for key in ("w", "ad", "as", "pd", "ps"):
            if key in params:
                summed[key] = sum(member[3].get(key, 0.0) for member in members)
        summed["nf"] = sum(member[3].get("nf", 1.0) for member in members)
        if any(member[3].get("m", 1.0) != 1.0 for member in members):
            raise MergeError(f"a transistor with m is not merged: {name}")
    else:
        # Keep the mismatch of N units: mf scales the unit's sigma by 1/sqrt(N).
        count = sum(member[3].get("m", 1.0) for member in members)
        summed["m"] = count
        summed["mf"] = count
    fields = [name, *nodes, model] + [f"{key}={number(value)}" for key, value in summed.items()]
    return " ".join(fields)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise MergeError(f"no netlist {args.netlist}")
        out, (devices, merged, dropped) = merge(args.netlist.read_text().splitlines())
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("* merged by scripts/merge_fingers.py from " + args.netlist.name + "\n"
                           + "\n".join(out) + "\n")
    print(f"merge_fingers: {args.netlist.name}: {devices} devices into {merged} instances, "
          f"{dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
