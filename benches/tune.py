#!/usr/bin/env python3
"""Gain at one code's centre frequency on transistors and on the model, over the same window."""

import math
import os
import re
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)
sys.path.insert(0, BENCHES)
from capplan import codes  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

TEMPLATE = os.path.join(BENCHES, "tune.sp")
AMPLITUDE_V = 0.1
PERIODS = 2
GUARD_S = 0.2e-6
# Code 0 runs as long as the gain deck. The span after the release shrinks by 2^(k/2) at code k,
# as the envelope time constants do.
RELEASE_S = 0.19e-3
SPAN_S = 8.76e-3
# ngspice sets trtol to 1 whenever an XSPICE device is present; keep the usual 7
SPICEINIT = decks.SPICEINIT + "set xtrtol=7\n"


class TuneError(Exception):
    pass


def stop_s(code):
    """Return the length of the transistor run at a code."""
    return RELEASE_S + SPAN_S / codes.scale(code)


def tune_deck(template, code, frequency_hz, stop, amplitude_v=AMPLITUDE_V, second=None, record="tune.txt"):
    """Return the template with its code, tones, run length and record file set.

    second is an optional (frequency_hz, amplitude_v) added to the input.
    Every line that is set must appear exactly once in the template.
    """
    second_hz, second_v = second if second is not None else (1e3, 0.0)
    settings = [
        (r"^\.param fsel=.*$", f".param fsel={int(code)}"),
        (r"^\.param freq=.*$", f".param freq={frequency_hz:.10g}"),
        (r"^\.param amp=.*$", f".param amp={amplitude_v:.10g}"),
        (r"^\.param freq2=.*$", f".param freq2={second_hz:.10g}"),
        (r"^\.param amp2=.*$", f".param amp2={second_v:.10g}"),
        (r"^tran 1u \S+$", f"tran 1u {stop:.6g}"),
        (r"^wrdata \S+ ", f"wrdata {record} "),
    ]
    for pattern, line in settings:
        template, count = re.subn(pattern, line, template, flags=re.MULTILINE)
        if count != 1:
            raise TuneError(f"the deck template must hold one line matching {pattern!r}, holds {count}")
    return template


def record_gains(path, vdd, frequencies_hz, periods, limit_db=measure.SETTLE_DB, guard=GUARD_S):
    """Judge a whole-filter record over its last whole periods, as the model is judged.

    Returns (release_s, stop_s, gains_db, change_db). The record fails if rst
    rises after its release or a tone moves by more than limit_db between the
    last two periods of the lowest frequency.
    """
    data = measure.load(path, ["v(in)", "v(out)", "v(clk)", "v(xdut.rst)"])
    t = data["time"]
    release = measure.released_once(t, data["v(xdut.rst)"], vdd)
    times = measure.valid_times(t, data["v(clk)"], vdd, guard)
    vin, vout = np.interp(times, t, data["v(in)"]), np.interp(times, t, data["v(out)"])
    change = model.window_change_db(times, vout, frequencies_hz, t[-1], limit_db)
    gains = model.window_gains(times, vout, times, vin, frequencies_hz, t[-1], periods)
    return release, t[-1], gains, change


def gain_error_db(model_db, transistor_db):
    """Return the absolute difference of two gains."""
    for value in (model_db, transistor_db):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TuneError(f"gain {value} is not a number")
    return abs(model_db - transistor_db)


def run_transistors(header, netlist, folder, deck_text, name):
    """Write a deck from the template text on signoff's cells, run it, and return its record's path."""
    template_path = os.path.join(folder, f"{name}_template.sp")
    with open(template_path, "w") as handle:
        handle.write(deck_text)
    record = os.path.join(folder, f"{name}.txt")
    if os.path.exists(record):
        os.remove(record)
    decks.run_ngspice(decks.bench_deck(header, netlist, ROOT, template_path), folder, name)
    return record


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"tune: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 1

    try:
        decks.require_extracted(netlist, decks.DRAWN_BIQUADS)
        code = decks.code_from_environment()
        centre = codes.centre_hz(code)
        print(f"tune: code {code}, {centre:.2f} Hz at {AMPLITUDE_V * 1e3:g} mV peak, "
              f"{stop_s(code) * 1e3:.3f} ms run", flush=True)

        # model parameters from this corner's block simulations
        _, params_path = model.corner_parameters(folder)

        # whole filter on transistors
        # The model's block runs leave their own .spiceinit, so the transient settings are written again.
        print("tune: whole filter on transistors", flush=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(TEMPLATE) as handle:
            deck = tune_deck(handle.read(), code, centre, stop_s(code))
        record = run_transistors(header, netlist, folder, deck, "tune")
        release, stop, (transistor_db,), transistor_change = record_gains(record, vdd, [centre], PERIODS)
        print(f"release_ms = {release * 1e3:.4f}")
        print(f"last_period_change_db = {transistor_change:.4f}", flush=True)

        # model released as the transistors were, over the same window
        print("tune: model over the same window", flush=True)
        (model_db,), model_change = model.windowed_run(params_path, folder, [centre], AMPLITUDE_V, release, stop,
                                                       PERIODS, measure.SETTLE_DB, code=code, name="model_tune")
        print(f"model_last_period_change_db = {model_change:.4f}")
        error = gain_error_db(model_db, transistor_db)
    except (TuneError, decks.DeckError, measure.MeasureError, model.ModelError, OSError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1

    print(f"model_gain_db = {model_db:.4f}")
    print(f"gain_db = {transistor_db:.4f}")
    print(f"gain_error_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
