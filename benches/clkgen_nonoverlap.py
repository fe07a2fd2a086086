#!/usr/bin/env python3
"""Non-overlap of the clock phases."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

PHASE1 = ["v(p1)", "v(p1d)", "v(p1_b)", "v(p1d_b)"]
PHASE2 = ["v(p2)", "v(p2d)", "v(p2_b)", "v(p2d_b)"]
LOW, HIGH = 0.1, 0.9


def on_intervals(t, v, level, inverse):
    """Spans where one line turns its switches on, ends interpolated at the level."""
    on = v < level if inverse else v > level
    spans = []
    start = t[0] if on[0] else None
    for i in np.flatnonzero(on[1:] != on[:-1]):
        cross = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if on[i + 1]:
            start = cross
        else:
            spans.append((start, cross))
            start = None
    if start is not None:
        spans.append((start, t[-1]))
    return spans


def union(spans):
    merged = []
    for start, end in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def side_spans(data, names, vdd):
    spans = []
    for name in names:
        inverse = name.endswith("_b)")
        level = (HIGH if inverse else LOW) * vdd
        spans += on_intervals(data["time"], data[name], level, inverse)
    return union(spans)


def gaps(data, vdd):
    """Every hand-over between the phases as (order, time, gap), an overlap being negative."""
    tagged = [(s, e, 1) for s, e in side_spans(data, PHASE1, vdd)]
    tagged += [(s, e, 2) for s, e in side_spans(data, PHASE2, vdd)]
    tagged.sort()
    result = []
    for (s0, e0, side0), (s1, e1, side1) in zip(tagged, tagged[1:]):
        if side0 == side1:
            continue
        gap = s1 - e0 if s1 >= e0 else -(min(e0, e1) - s1)
        result.append((f"{side0}{side1}", s1, gap))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--min-edges", type=int, default=9,
                        help="hand-overs needed in each order")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.file if os.path.isabs(args.file) else os.path.join(folder, args.file)

    # read the phase lines
    try:
        print(f"reading {path}", file=sys.stderr)
        data = measure.load(path, ["v(vdd)"] + PHASE1 + PHASE2)
        for name, values in data.items():
            if not np.all(np.isfinite(values)):
                raise measure.MeasureError(f"{path}: {name} holds a value that is not finite")
        vdd = float(np.median(data["v(vdd)"]))
        if not 1.0 < vdd < 2.5:
            raise measure.MeasureError(f"{path}: supply reads {vdd:.3f} V")
    except measure.MeasureError as error:
        print(f"clkgen_nonoverlap: {error}", file=sys.stderr)
        return 1

    # find every hand-over in both orders
    found = gaps(data, vdd)
    figures = {}
    for order in ("12", "21"):
        values = [(gap, at) for o, at, gap in found if o == order]
        print(f"clkgen_nonoverlap: {len(values)} hand-overs from phase {order[0]} to phase {order[1]}",
              file=sys.stderr)
        if len(values) < args.min_edges:
            print(f"clkgen_nonoverlap: fewer than {args.min_edges} hand-overs from phase {order[0]}"
                  f" to phase {order[1]}", file=sys.stderr)
            return 1
        figures[order] = min(values)

    worst = min(figures.values())
    print(f"edges_12 = {sum(1 for o, _, _ in found if o == '12')}")
    print(f"edges_21 = {sum(1 for o, _, _ in found if o == '21')}")
    print(f"nonoverlap_12_ns = {figures['12'][0] * 1e9:.3f}")
    print(f"nonoverlap_21_ns = {figures['21'][0] * 1e9:.3f}")
    print(f"worst_at_us = {worst[1] * 1e6:.4f}")
    print(f"nonoverlap_ns = {worst[0] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
