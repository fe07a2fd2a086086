#!/usr/bin/env python3
"""Figures of the potbandpass transient benches."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# The ideal response, released 0.2 to 0.3 ms into an 8.95 ms run, still moves by about 0.01 dB
# between its last two periods, and a restart moves it by decibels.
SETTLE_DB = 0.1

# Gain and distortion are taken from the valid output samples, because the last integrator's
# output is defined only at the end of phase 2. Between those instants it dips while it charges
# the next capacitor, so a Fourier integral of the whole waveform read 0.17 dB lower at tt.


# waveform files

def load(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column must be time, header is {header}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time does not increase")
    names = [name.lower() for name in header]
    result = {}
    for column in ["time"] + list(columns):
        if column.lower() not in names:
            raise MeasureError(f"{path}: no column {column}, header is {header}")
        result[column] = data[:, names.index(column.lower())]
    return result


# signal helpers

def window(t, v, start, stop):
    """Samples of v over [start, stop], with both ends interpolated."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return tw, vw


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(t, v, level, rising=True, name="signal"):
    found = crossings(t, v, level, rising)
    if len(found) == 0:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"{name} does not {edge} through {level:g} V")
    return found[0]


def settle_time(t, v, start, band):
    """Time after start from which v stays within band of its final value v[-1]."""
    after = t >= start
    outside = np.nonzero(after & (np.abs(v - v[-1]) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise MeasureError("the signal is still outside its band at the end of the run")
    # interpolate the exit from the band between the last outside point and the next one
    t0, t1 = t[last], t[last + 1]
    e0, e1 = abs(v[last] - v[-1]) - band, abs(v[last + 1] - v[-1]) - band
    exit_time = t0 + e0 * (t1 - t0) / (e0 - e1) if e0 != e1 else t1
    return max(exit_time - start, 0.0)


def mean_over(t, signal, start, stop):
    tw, sw = window(t, signal, start, stop)
    return np.trapezoid(sw, tw) / (stop - start)


def released_once(t, rst, vdd):
    """Time at which rst falls, after checking that it falls once and never rises again."""
    falls = crossings(t, rst, vdd / 2, False)
    if len(falls) == 0:
        raise MeasureError("rst never falls: the filter was not released")
    rises = crossings(t, rst, vdd / 2, True)
    again = rises[rises > falls[0]]
    if len(again):
        raise MeasureError(f"rst rises again at {again[0] * 1e3:.4f} ms after its release at "
                           f"{falls[0] * 1e3:.4f} ms: the filter restarted, so no figure of this run counts")
    return falls[0]


def valid_times(t, clk, vdd, guard):
    """Instants at which the output is valid, a guard time before each rising clk edge."""
    times = crossings(t, clk, vdd / 2, True) - guard
    return times[(times > t[0]) & (times <= t[-1])]


def tone_fit(times, samples, freq, harmonics=1):
    """Amplitudes of freq and its harmonics in a sampled sequence, by least squares with an offset."""
    if len(times) < 4 * harmonics + 2:
        raise MeasureError(f"{len(times)} samples are too few to fit {harmonics} harmonics")
    columns = [np.ones_like(times)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * n * freq * times), np.sin(2 * math.pi * n * freq * times)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return [math.hypot(coefficients[2 * n - 1], coefficients[2 * n]) for n in range(1, harmonics + 1)]


def last_periods(t, clk, vdd, freq, periods, guard, skip=0):
    """Valid instants in the given number of whole input periods, ending skip periods before the run."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"periods must be a whole number, got {periods}")
    stop = t[-1] - skip / freq
    start = stop - periods / freq
    if start < t[0]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run {t[0]:g} to {t[-1]:g} s")
    times = valid_times(t, clk, vdd, guard)
    return times[(times > start) & (times <= stop)]


def settled_change_db(t, clk, v, vdd, freq, limit_db, guard=0.2e-6):
    """Change of the component at freq from the second last to the last whole period of the run."""
    amplitudes = []
    for skip in (1, 0):
        times = last_periods(t, clk, vdd, freq, 1, guard, skip)
        amplitudes.append(tone_fit(times, np.interp(times, t, v), freq)[0])
    if min(amplitudes) <= 0:
        raise MeasureError("no component at the measurement frequency in the last two periods")
    change = 20 * math.log10(amplitudes[1] / amplitudes[0])
    if abs(change) > limit_db:
        raise MeasureError(f"the {freq:g} Hz component moves by {change:+.4f} dB between the last two "
                           f"periods (at most {limit_db:g} dB): the output has not settled")
    return change


# figures

def gain_db(t, clk, vin, vout, vdd, freq, periods, guard=0.2e-6, harmonics=5):
    """Gain at freq from the valid output samples of the last whole input periods of the run."""
    # Fit the harmonics as well, because over a window of samples they are not exactly orthogonal
    # to the fundamental.
    times = last_periods(t, clk, vdd, freq, periods, guard)
    a_in = tone_fit(times, np.interp(times, t, vin), freq, harmonics)[0]
    a_out = tone_fit(times, np.interp(times, t, vout), freq, harmonics)[0]
    if a_in <= 0:
        raise MeasureError("no input component at the measurement frequency")
    return 20 * math.log10(a_out / a_in), a_in, a_out


def thd_db(t, clk, vout, vdd, freq, periods, harmonics=5, guard=0.2e-6):
    """Distortion from the 2nd to the given harmonic in the valid output samples of the last periods."""
    times = last_periods(t, clk, vdd, freq, periods, guard)
    amplitudes = tone_fit(times, np.interp(times, t, vout), freq, harmonics)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental in the output")
    power = sum(a ** 2 for a in amplitudes[1:])
    if power <= 0:
        return -300.0
    return 10 * math.log10(power / amplitudes[0] ** 2)


def bias_settle_us(t, en, nodes, vdd):
    """Largest time after en rises for each node to stay within 2% of its step from parked to final."""
    t_en = first_crossing(t, en, vdd / 2, True, "en")
    worst = 0.0
    results = {}
    for name, v in nodes.items():
        parked = np.interp(t_en, t, v)
        step = abs(v[-1] - parked)
        if step < 1e-3:
            raise MeasureError(f"{name} moves only {step * 1e3:.3f} mV after en rises")
        settle = settle_time(t, v, t_en, 0.02 * step)
        results[name] = settle * 1e6
        worst = max(worst, settle * 1e6)
    return worst, results


def valid_samples(t, clk, vout, vdd, guard):
    """Output samples at the end of phase 2, a guard time before each rising clk edge."""
    edges = valid_times(t, clk, vdd, guard)
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges in the run")
    return edges, np.interp(edges, t, vout)


def out_settle_ms(t, en, clk, vout, vdd, band=0.010, guard=0.2e-6, tail=1e-3, margin=2e-3):
    """Time after en rises from which every valid sample stays within band of the mean of the last ms."""
    t_en = first_crossing(t, en, vdd / 2, True, "en")
    times, samples = valid_samples(t, clk, vout, vdd, guard)
    settle, quiescent = samples_settle(times, samples, t_en, band, tail, margin, "lengthen the run")
    return settle * 1e3, quiescent


def samples_settle(times, samples, start, band, tail, margin, advice):
    """Time after start from which every sample stays within band of the mean of the last tail,
    and that mean. It fails unless margin of run follows the settling time."""
    last = times > times[-1] - tail
    if np.count_nonzero(last) < 10:
        raise MeasureError("fewer than ten valid samples in the last millisecond")
    final = samples[last].mean()
    after = times > start
    outside = np.nonzero(after & (np.abs(samples - final) > band))[0]
    settle = times[outside[-1] + 1] - start if len(outside) else times[after][0] - start
    if times[-1] - (start + settle) < margin:
        raise MeasureError(f"settling at {settle * 1e3:.3f} ms after the start leaves less than "
                           f"{margin * 1e3:g} ms of run after it; {advice}")
    return settle, final


def retune_settle_ms(t, fsel, clk, rst, vout, vdd, band=0.010, guard=0.2e-6, tail=1e-3, margin=1e-3):
    """Time after the code changes from which every valid sample stays within band of its final level.

    fsel holds the code's bit lines, every one of which falls at the change (code 3 to 0). The
    filter must have been released once before the change, and rst must rise once after it and
    fall once, or no figure of the run counts. The final level is the mean of the valid samples
    in the last millisecond. Returns (settle_ms, change_s, rerelease_s, final_v).
    """
    falls = [crossings(t, bit, vdd / 2, False) for bit in fsel]
    if any(len(found) != 1 for found in falls):
        raise MeasureError(f"every fsel bit must fall exactly once, found {[len(f) for f in falls]} falls")
    change = min(found[0] for found in falls)
    rst_falls = crossings(t, rst, vdd / 2, False)
    rst_rises = crossings(t, rst, vdd / 2, True)
    before = rst_falls[rst_falls < change]
    if len(before) != 1 or np.any(rst_rises < change):
        raise MeasureError(f"rst must fall once before the code changes at {change * 1e3:.4f} ms, "
                           f"found {len(before)} falls and {np.count_nonzero(rst_rises < change)} rises")
    rises, again = rst_rises[rst_rises > change], rst_falls[rst_falls > change]
    if len(rises) != 1 or len(again) != 1 or again[0] < rises[0]:
        raise MeasureError(f"rst must rise once after the code changes and fall once, found "
                           f"{len(rises)} rises and {len(again)} falls")
    times, samples = valid_samples(t, clk, vout, vdd, guard)
    settle, final = samples_settle(times, samples, change, band, tail, margin, "the output has not settled")
    return settle * 1e3, change, again[0], final


# Code 3 passes its own centre tone, and code 0 rejects it by 39.7 dB in the plan (code 1 by
# 31.1 dB, code 2 by 18.0 dB), so a window of 3 dB tells a dead or stuck filter from a retuned one.
RETUNE_TONE_MIN = 0.090
RETUNE_REJECTION_DB = 39.7
RETUNE_REJECTION_WINDOW_DB = 3.0


def retune_tones(times, samples, vin_samples, change, freq, tail=1e-3, before=0.5e-3):
    """Output tone over the whole input periods before the change, and the rejection of the
    input tone in the last tail of the run, both from the valid samples.

    It fails unless the tone before the change reaches RETUNE_TONE_MIN and the rejection lies
    within RETUNE_REJECTION_WINDOW_DB of code 0's planned rejection. Returns (tone_v, rejection_db).
    """
    period = 1.0 / freq
    cycles = max(1, int(round(before / period)))
    held = (times > change - cycles * period) & (times <= change)
    last = times > times[-1] - tail
    if np.count_nonzero(held) < 10 or np.count_nonzero(last) < 10:
        raise MeasureError("fewer than ten valid samples before the change or in the last millisecond")
    tone = tone_fit(times[held], samples[held], freq)[0]
    if tone < RETUNE_TONE_MIN:
        raise MeasureError(f"the output carries {tone * 1e3:.2f} mV of the tone before the change, "
                           f"at least {RETUNE_TONE_MIN * 1e3:g} mV needed: code 3 did not pass it")
    tone_in = tone_fit(times[last], vin_samples[last], freq)[0]
    tone_out = tone_fit(times[last], samples[last], freq)[0]
    if tone_in <= 0:
        raise MeasureError("no input tone in the last millisecond")
    rejection = 20 * math.log10(tone_in / tone_out) if tone_out > 0 else math.inf
    if abs(rejection - RETUNE_REJECTION_DB) > RETUNE_REJECTION_WINDOW_DB:
        raise MeasureError(f"the tone is rejected by {rejection:.2f} dB after the change, against "
                           f"{RETUNE_REJECTION_DB:g} +- {RETUNE_REJECTION_WINDOW_DB:g} dB at code 0")
    return tone, rejection


def supply_average(t, clk, current, vdd, periods, start):
    """Mean of current over whole clock periods from the first rising clk edge after start."""
    edges = crossings(t, clk, vdd / 2, True)
    edges = edges[edges >= start]
    if len(edges) < periods + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole clock periods after {start:g} s, "
                           f"{periods} needed")
    return mean_over(t, current, edges[0], edges[periods])


# command line

def judged_gain(path, vdd, freq, periods, settle_db=SETTLE_DB):
    """Release time, last-period change, gain and amplitudes of a gain or THD record.

    The record fails if rst rises after its release or the output has not settled.
    """
    data = load(path, ["v(in)", "v(out)", "v(clk)", "v(xdut.rst)"])
    t, clk, vout = data["time"], data["v(clk)"], data["v(out)"]
    release = released_once(t, data["v(xdut.rst)"], vdd)
    change = settled_change_db(t, clk, vout, vdd, freq, settle_db)
    gain, a_in, a_out = gain_db(t, clk, data["v(in)"], vout, vdd, freq, periods)
    return data, release, change, gain, a_in, a_out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["gain", "thd", "wake", "supply", "powerdown", "retune"])
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, default=1360.0)
    parser.add_argument("--periods", type=int, default=3)
    parser.add_argument("--clock-periods", type=int, default=10)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--settle-db", type=float, default=SETTLE_DB,
                        help="largest change of the output component between the last two periods")
    parser.add_argument("--blocks", nargs="*", default=[],
                        help="names of per-block supply sources to average beside vdd")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.file if os.path.isabs(args.file) else os.path.join(folder, args.file)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    try:
        if args.figure in ("gain", "thd"):
            data, release, change, gain, a_in, a_out = judged_gain(path, vdd, args.freq, args.periods,
                                                                   args.settle_db)
            print(f"release_ms = {release * 1e3:.4f}")
            print(f"last_period_change_db = {change:.4f}")
            print(f"in_peak_mv = {a_in * 1e3:.3f}")
            print(f"out_peak_mv = {a_out * 1e3:.3f}")
            if args.figure == "gain":
                print(f"gain_db = {gain:.4f}")
            else:
                print(f"thd_db = {thd_db(data['time'], data['v(clk)'], data['v(out)'], vdd, args.freq, args.periods):.2f}")
        elif args.figure == "wake":
            names = ["v(xdut.vbn)", "v(xdut.vbcn)", "v(xdut.vbp)", "v(xdut.vbcp)"]
            data = load(path, ["v(en)", "v(clk)", "v(out)", "v(xdut.rst)"] + names)
            release = released_once(data["time"], data["v(xdut.rst)"], vdd)
            print(f"release_ms = {release * 1e3:.4f}")
            worst, each = bias_settle_us(data["time"], data["v(en)"],
                                         {name: data[name] for name in names}, vdd)
            for name, value in each.items():
                label = name[len("v(xdut."):-1]
                print(f"settle_{label}_us = {value:.3f}")
            print(f"bias_settle_us = {worst:.3f}")
            settle, quiescent = out_settle_ms(data["time"], data["v(en)"], data["v(clk)"],
                                              data["v(out)"], vdd)
            print(f"out_quiescent_v = {quiescent:.5f}")
            print(f"out_settle_ms = {settle:.4f}")
        elif args.figure == "retune":
            data = load(path, ["v(in)", "v(fsel1)", "v(fsel0)", "v(clk)", "v(out)", "v(xdut.rst)"])
            t, clk, vout = data["time"], data["v(clk)"], data["v(out)"]
            settle, change, rerelease, final = retune_settle_ms(
                t, [data["v(fsel1)"], data["v(fsel0)"]], clk, data["v(xdut.rst)"], vout, vdd)
            times, samples = valid_samples(t, clk, vout, vdd, 0.2e-6)
            tone, rejection = retune_tones(times, samples, np.interp(times, t, data["v(in)"]), change,
                                           args.freq)
            print(f"change_ms = {change * 1e3:.4f}")
            print(f"rerelease_ms = {rerelease * 1e3:.4f}")
            print(f"tone_before_change_mv = {tone * 1e3:.2f}")
            print(f"rejection_after_change_db = {rejection:.2f}")
            print(f"out_final_v = {final:.5f}")
            print(f"settle_ms = {settle:.4f}")
        elif args.figure in ("supply", "powerdown"):
            blocks = [f"i({name})" for name in args.blocks]
            data = load(path, ["v(clk)", "i(vdd)"] + blocks)

            def average(column):
                return -supply_average(data["time"], data["v(clk)"], data[column], vdd,
                                       args.clock_periods, args.start)

            if args.figure == "supply":
                print(f"idd_ua = {average('i(vdd)') * 1e6:.4f}")
            else:
                total = average("i(vdd)")
                rest = total
                for column, name in zip(blocks, args.blocks):
                    value = average(column)
                    rest -= value
                    print(f"idd_{name}_na = {value * 1e9:.3f}")
                if blocks:
                    print(f"idd_switches_and_rest_na = {rest * 1e9:.3f}")
                print(f"idd_na = {total * 1e9:.3f}")
    except MeasureError as error:
        print(f"measure {args.figure}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
