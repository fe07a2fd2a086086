#!/usr/bin/env python3
"""Gain error of one biquad alone against its capacitor plan."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import measure  # noqa: E402
from capplan.capfile import CapacitorFileError, read_capacitors  # noqa: E402
from capplan.design import transfers  # noqa: E402

SETTLE_DB = 0.05
CELLS = ("pbp_biquad1", "pbp_biquad2")


def planned_gain_db(caps_path, freq, cell="pbp_biquad1"):
    """Gain of one biquad from its input to its output at freq, from the committed unit counts."""
    if cell not in CELLS:
        raise ValueError(f"no biquad named {cell}")
    cascade = transfers(read_capacitors(caps_path).counts, freq)
    # Biquad 2 is fed by biquad 1's output B1, so its own gain is the cascade's over B1's.
    gain = cascade["B1"] if cell == "pbp_biquad1" else cascade["out"] / cascade["B1"]
    return 20 * math.log10(abs(gain))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--cell", required=True, choices=CELLS)
    parser.add_argument("--caps", default="cells/pbp_caps.spice")
    parser.add_argument("--freq", type=float, default=1360.0)
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--settle-db", type=float, default=SETTLE_DB)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.file if os.path.isabs(args.file) else os.path.join(folder, args.file)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    try:
        # read the plan first, so that a broken capacitor file fails before any waveform is read
        planned = planned_gain_db(args.caps, args.freq, args.cell)
        print(f"reading {path}", file=sys.stderr)
        data = measure.load(path, ["v(in)", "v(out)", "v(rst)", "v(clk_gated)"])
        t, clk = data["time"], data["v(clk_gated)"]
        release = measure.released_once(t, data["v(rst)"], vdd)
        change = measure.settled_change_db(t, clk, data["v(out)"], vdd, args.freq, args.settle_db)
        gain, a_in, a_out = measure.gain_db(t, clk, data["v(in)"], data["v(out)"], vdd,
                                            args.freq, args.periods)
    except (measure.MeasureError, CapacitorFileError) as error:
        print(f"biquad_gain: {error}", file=sys.stderr)
        return 1

    print(f"release_ms = {release * 1e3:.4f}")
    print(f"last_period_change_db = {change:.4f}")
    print(f"in_peak_mv = {a_in * 1e3:.3f}")
    print(f"out_peak_mv = {a_out * 1e3:.3f}")
    print(f"planned_gain_db = {planned:.4f}")
    print(f"gain_db = {gain:.4f}")
    print(f"gain_error_db = {gain - planned:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
