#!/usr/bin/env python3
# Bank plate coupling of an extracted biquad

import argparse
import re
import sys
from pathlib import Path

PLATES = ("ca_b1", "ca_b2", "ca_b3", "cb_b1", "cb_b2", "cb_b3")
OWN = {"ca_b1": "va", "ca_b2": "va", "ca_b3": "va", "cb_b1": "out", "cb_b2": "out", "cb_b3": "out"}
STATIC = {"vss", "vdd", "vcm", "vbn", "vbcn", "vbp", "vbcp",
          "bank1", "bank1_b", "bank2", "bank2_b", "bank3", "bank3_b"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def read_couplings(path, subckt="pbp_biquad1"):
    """Sum the capacitors of one subcircuit per pair of nets, in farads."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    # find the subcircuit
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == subckt:
            start = number + 1
            break
    if start is None:
        raise ValueError(f"{path}: no subcircuit {subckt}")

    # sum every capacitor by its pair of nets
    pairs = {}
    ended = False
    for line in lines[start:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            ended = True
            break
        if words[0].startswith("+"):
            raise ValueError(f"{path}: continuation lines are not read: {line!r}")
        if words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise ValueError(f"{path}: capacitor not of the form Cname a b value: {line!r}")
        _, a, b, text = words
        if a == b:
            continue
        try:
            farads = value(text)
        except ValueError as error:
            raise ValueError(f"{path}: {error} in {line!r}") from error
        if farads < 0:
            raise ValueError(f"{path}: negative capacitance: {line!r}")
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + farads
    if not ended:
        raise ValueError(f"{path}: {subckt} has no .ends")
    if not pairs:
        raise ValueError(f"{path}: {subckt} holds no capacitor")
    return pairs


def classify(plate, other):
    if OWN.get(plate) == other:
        return "own"
    if other in STATIC:
        return "static"
    return "signal"


def plate_rows(pairs, floor=0.0):
    """List (plate, other net, farads, kind) for every pair that holds a bank plate, largest first."""
    rows = []
    for (a, b), farads in pairs.items():
        if a in PLATES:
            plate, other = a, b
        elif b in PLATES:
            plate, other = b, a
        else:
            continue
        if farads >= floor:
            rows.append((plate, other, farads, classify(plate, other)))
    rows.sort(key=lambda row: (-row[2], row[0], row[1]))
    return rows


def worst_signal(rows):
    signal = [row for row in rows if row[3] == "signal"]
    if not signal:
        return None
    return max(signal, key=lambda row: row[2])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling of the bank plates in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--subckt", default="pbp_biquad1")
    parser.add_argument("--floor", type=float, default=0.5, help="smallest pair printed, fF")
    parser.add_argument("--limit", type=float, help="fail when a signal pair exceeds this, fF")
    args = parser.parse_args(argv)

    # read and sort the pairs
    print(f"reading {args.netlist}, subcircuit {args.subckt}")
    try:
        pairs = read_couplings(args.netlist, args.subckt)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    rows = plate_rows(pairs)
    if not rows:
        print(f"error: no capacitor touches a bank plate ({', '.join(PLATES)})", file=sys.stderr)
        return 2

    # print the table
    print(f"{'plate':8} {'net':24} {'fF':>8}  kind")
    for plate, other, farads, kind in rows:
        if farads * 1e15 >= args.floor:
            print(f"{plate:8} {other:24} {farads * 1e15:8.2f}  {kind}")
    for plate in PLATES:
        total = sum(row[2] for row in rows if row[0] == plate and row[3] == "signal")
        print(f"{plate} to signal nets in all: {total * 1e15:.2f} fF")
    worst = worst_signal(rows)
    if worst is None:
        print("worst signal pair: none")
        return 0
    print(f"worst signal pair: {worst[0]} - {worst[1]} {worst[2] * 1e15:.2f} fF")
    if args.limit is not None and worst[2] * 1e15 > args.limit:
        print(f"fail: {worst[0]} - {worst[1]} exceeds {args.limit} fF")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
