#!/usr/bin/env python3
"""Wake-up sequence and code change of pbp_ctrl with pbp_clkgen"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, load  # noqa: E402


class SequenceError(MeasureError):
    pass


# A phase rises within a microsecond of its clock edge, so every edge's pulse lies well
# inside its own half period.
TAIL_GUARD = 1e-6

# clk_en rises within nanoseconds of its clock edge, at ff_hot even before clk reaches half
# the supply, so the edges that start the phases come at least this long after it.
ENABLE_GUARD = 1e-6


def release_periods(t, en, clk, rst, vdd):
    """Time from en rising to rst falling, in clock periods, with rst's edges after it."""
    en_rises = crossings(t, en, vdd / 2, True)
    if len(en_rises) != 1:
        raise SequenceError(f"en rises {len(en_rises)} times, the stimulus has one rising edge")
    clock_rises = crossings(t, clk, vdd / 2, True)
    if len(clock_rises) < 3:
        raise SequenceError("fewer than three rising clk edges")
    period = float(np.median(np.diff(clock_rises)))
    falls = crossings(t, rst, vdd / 2, False)
    falls = falls[falls > en_rises[0]]
    if len(falls) == 0:
        raise SequenceError("rst never falls after en rises")
    rises = crossings(t, rst, vdd / 2, True)
    again = int(np.count_nonzero(rises > falls[0]))
    return (falls[0] - en_rises[0]) / period, again


def phase_errors(t, clk, clk_en, p1, p2, vdd):
    """Missing and extra rises of p1 and p2, half period by half period of clk.

    Each falling clk edge after clk_en has risen must start exactly one p2 pulse and each
    later rising edge exactly one p1 pulse. Before that no phase may rise at all. The rising
    edge that raises clk_en finds p1 already high, so it starts no pulse.
    """
    level = vdd / 2
    enabled = crossings(t, clk_en, level, True)
    start = enabled[0] + ENABLE_GUARD if len(enabled) else np.inf
    edges = sorted([(time, True) for time in crossings(t, clk, level, True)]
                   + [(time, False) for time in crossings(t, clk, level, False)])
    bounds = [t[0]] + [time for time, _ in edges] + [t[-1]]
    kinds = [None] + [rising for _, rising in edges]
    p1_rises = crossings(t, p1, level, True)
    p2_rises = crossings(t, p2, level, True)

    missing = extra = 0
    for left, right, rising in zip(bounds[:-1], bounds[1:], kinds):
        if right == t[-1] and right - left < TAIL_GUARD:
            continue
        expected_p1 = int(rising is True and left > start)
        expected_p2 = int(rising is False and left > start)
        for rises, expected in ((p1_rises, expected_p1), (p2_rises, expected_p2)):
            seen = int(np.count_nonzero((rises >= left) & (rises < right)))
            missing += max(expected - seen, 0)
            extra += max(seen - expected, 0)
    return missing, extra


BANKS = ("bank1", "bank1_b", "bank2", "bank2_b", "bank3", "bank3_b")
SIGNALS = ("en", "clk", "fsel1", "fsel0", "clk_en", "rst", "p1", "p2") + BANKS

# The last fsel change must leave the register this many clock periods to load, two to
# synchronise, one to raise rst and one to load.
LOAD_PERIODS = 5


def thermometer(code):
    """Bank levels of a code, in the order of BANKS."""
    engaged = (code <= 2, code <= 1, code == 0)
    return tuple(level for bank in engaged for level in (int(bank), int(not bank)))


def levels(values, vdd):
    """Logic levels at sample points, -1 where a level lies between 10 and 90 % of the supply."""
    return np.where(values > 0.9 * vdd, 1, np.where(values < 0.1 * vdd, 0, -1))


def sample_times(t, clk, vdd):
    """One instant in the middle of every half period of clk."""
    edges = np.sort(np.concatenate([crossings(t, clk, vdd / 2, True), crossings(t, clk, vdd / 2, False)]))
    if len(edges) < 3:
        raise SequenceError("fewer than three clk edges")
    half = float(np.median(np.diff(edges)))
    times = np.concatenate([[edges[0] - half / 2], edges + half / 2])
    return times[(times > t[0]) & (times < t[-1])], half


def code_at(t, fsel1, fsel0, vdd, when):
    return 2 * int(np.interp(when, t, fsel1) > vdd / 2) + int(np.interp(when, t, fsel0) > vdd / 2)


def bank_errors(t, signal, times, half, vdd):
    """Bank levels that are undefined, not complementary, wrong at the ends, or change outside reset.

    In power-down the banks must hold code 0 whatever fsel shows, and at the end of the run
    read the code that fsel shows. Every later bank edge must come while rst is high.
    """
    state = {name: levels(np.interp(times, t, signal[name]), vdd) for name in BANKS}
    errors = 0
    for name in BANKS:
        errors += int(np.count_nonzero(state[name] < 0))
    for name in BANKS[::2]:
        both = (state[name] >= 0) & (state[name + "_b"] >= 0)
        errors += int(np.count_nonzero(both & (state[name] == state[name + "_b"])))

    # check both ends
    en_rises = crossings(t, signal["en"], vdd / 2, True)
    if len(en_rises) == 0 or en_rises[0] <= times[0]:
        raise SequenceError("en must rise after the first sample, so that power-down is seen")
    changes = np.concatenate([crossings(t, signal[name], vdd / 2, rising)
                              for name in ("fsel1", "fsel0") for rising in (True, False)])
    last_change = max(changes[changes > en_rises[0]], default=en_rises[0])
    if times[-1] - last_change < LOAD_PERIODS * 2 * half:
        raise SequenceError(f"the run ends {(times[-1] - last_change) * 1e6:.1f} us after the last code change, "
                            f"less than {LOAD_PERIODS} periods, so the final code is not settled")
    final = code_at(t, signal["fsel1"], signal["fsel0"], vdd, times[-1])
    for index, code in ((0, 0), (-1, final)):
        errors += sum(int(state[name][index] != wanted) for name, wanted in zip(BANKS, thermometer(code)))

    # check that the banks hold in power-down and move only under reset
    for name in BANKS:
        for rising in (True, False):
            for edge in crossings(t, signal[name], vdd / 2, rising):
                if edge < en_rises[0] or np.interp(edge, t, signal["rst"]) < vdd / 2:
                    errors += 1
    return errors


def measure(path, vdd, copies):
    columns = [f"v({name}_{copy})" for copy in copies for name in SIGNALS]
    data = load(path, columns)
    t = data["time"]
    figures = {}
    compared = {}
    pulse_errors = 0
    for copy in copies:
        signal = {name: data[f"v({name}_{copy})"] for name in SIGNALS}
        times, half = sample_times(t, signal["clk"], vdd)
        periods, rises = release_periods(t, signal["en"], signal["clk"], signal["rst"], vdd)
        missing, extra = phase_errors(t, signal["clk"], signal["clk_en"], signal["p1"], signal["p2"], vdd)
        banks = bank_errors(t, signal, times, half, vdd)
        figures[f"{copy}_release_periods"] = periods
        figures[f"{copy}_rst_rises_after_release"] = rises
        figures[f"{copy}_missing_pulses"] = missing
        figures[f"{copy}_extra_pulses"] = extra
        figures[f"{copy}_bank_errors"] = banks
        pulse_errors += missing + extra + banks
        compared[copy] = np.array([levels(np.interp(times, t, signal[name]), vdd) for name in ("rst",) + BANKS])

    # compare the copies sample by sample
    mismatches = 0
    reference = compared[copies[0]]
    for copy in copies[1:]:
        if compared[copy].shape != reference.shape:
            raise SequenceError(f"{copy} and {copies[0]} see different clk edges")
        mismatches += int(np.count_nonzero(compared[copy] != reference))
    figures["level_mismatches"] = mismatches
    figures["pulse_errors"] = pulse_errors + mismatches
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--copies", nargs="+", default=["cells", "events"])
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    except ValueError:
        print("error: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 1

    # measure each copy
    print(f"reading {args.wave} for {', '.join(args.copies)} at {vdd:g} V", flush=True)
    try:
        figures = measure(os.path.join(folder, args.wave), vdd, args.copies)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
