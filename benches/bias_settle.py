#!/usr/bin/env python3
"""Settling of the bias nodes after pd falls."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

NODES = ["vbn", "vbcn", "vbp", "vbcp"]


def release_time(t, pd):
    """Time at which pd falls through the middle of its swing, after checking that it falls once."""
    high, low = float(np.max(pd)), float(np.min(pd))
    if high - low < 0.5:
        raise MeasureError(f"pd swings only {(high - low) * 1e3:.1f} mV, so it is never released")
    level = (high + low) / 2
    if pd[0] < level:
        raise MeasureError("pd starts low, so no node starts from its parked level")
    falls = measure.crossings(t, pd, level, rising=False)
    rises = measure.crossings(t, pd, level, rising=True)
    if len(falls) != 1 or len(rises):
        raise MeasureError(f"pd falls {len(falls)} times and rises {len(rises)} times; it must fall once")
    return falls[0]


def node_settle(t, v, release, tail, fraction=0.02, min_step=0.1):
    """Time after release from which v stays within fraction of its final level, and that level.

    The final level is the mean over the last tail of the run. The node fails if it moves less
    than min_step from its parked level, if it leaves the band inside the last tail, or if it
    drifts by more than half the band across that tail.
    """
    start = t[-1] - tail
    if start <= release:
        raise MeasureError(f"the last {tail * 1e6:g} us of the run begin before pd falls")
    final = measure.mean_over(t, v, start, t[-1])
    band = fraction * abs(final)
    parked = np.interp(release, t, v)
    if abs(final - parked) < min_step:
        raise MeasureError(f"moves only {abs(final - parked) * 1e3:.1f} mV from its parked level "
                           f"{parked:.4f} V")
    tw, vw = measure.window(t, v, start, t[-1])
    drift = abs(vw[-1] - vw[0])
    if drift > band / 2:
        raise MeasureError(f"still drifts by {drift * 1e3:.2f} mV over the last {tail * 1e6:g} us, "
                           f"against a band of {band * 1e3:.2f} mV; lengthen the run")
    after = t >= release
    outside = np.nonzero(after & (np.abs(v - final) > band))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if t[last] >= start or last + 1 >= len(t):
        raise MeasureError(f"is outside its band of {band * 1e3:.2f} mV at {t[last] * 1e6:.2f} us, "
                           f"inside the last {tail * 1e6:g} us of the run; lengthen the run")

    # interpolate the exit from the band between the last outside point and the next one
    t0, t1 = t[last], t[last + 1]
    e0 = abs(v[last] - final) - band
    e1 = abs(v[last + 1] - final) - band
    exit_time = t0 + e0 * (t1 - t0) / (e0 - e1) if e0 != e1 else t1
    return max(exit_time - release, 0.0), final


def settle(t, pd, nodes, tail):
    """Worst settling time over the nodes, its node, and each node's time and final level."""
    release = release_time(t, pd)
    results = {}
    for name, v in nodes.items():
        if not np.all(np.isfinite(v)):
            raise MeasureError(f"{name} holds a value that is not finite")
        try:
            results[name] = node_settle(t, v, release, tail)
        except MeasureError as error:
            raise MeasureError(f"{name} {error}") from None
    worst = max(results, key=lambda name: results[name][0])
    return results[worst][0], worst, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--tail", type=float, default=10e-6, help="final window at the end of the run, s")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.file if os.path.isabs(args.file) else os.path.join(folder, args.file)
    try:
        print(f"reading {path}", file=sys.stderr)
        data = measure.load(path, ["v(pd)"] + [f"v({node})" for node in NODES])
        nodes = {node: data[f"v({node})"] for node in NODES}
        worst, node, results = settle(data["time"], data["v(pd)"], nodes, args.tail)
    except MeasureError as error:
        print(f"bias_settle: {error}", file=sys.stderr)
        return 1

    for name, (time, final) in results.items():
        print(f"final_{name}_v = {final:.4f}")
        print(f"settle_{name}_us = {time * 1e6:.3f}")
    print(f"slowest node: {node}", file=sys.stderr)
    print(f"settle_us = {worst * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
