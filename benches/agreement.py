#!/usr/bin/env python3
"""Model against transistors at 1.36 kHz, 600 Hz and 3 kHz, each pair over the same window"""

import concurrent.futures
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import decks  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import tune  # noqa: E402

GAIN_DECK = os.path.join(ROOT, "benches", "gain.sp")
FREQUENCY = 1360.0
AMPLITUDE = 0.1
PERIODS = 2
# 600 Hz and 3 kHz share one run, 100 mV each, judged over one period of 600 Hz (five of 3 kHz).
# The run is longer than the gain deck's because the filter's own ringing decays against a
# 600 Hz output that is 35 dB down.
REJECTION_HZ = (600.0, 3000.0)
REJECTION_PERIODS = 1
REJECTION_STOP_S = 12e-3
# The skirt rows are judged at tt only, so the 12 ms run is left out at the other corners.
SKIRT_CORNERS = ("tt",)
SPICEINIT = tune.SPICEINIT

gain_error_db = tune.gain_error_db
AgreementError = tune.TuneError


def compare(params_path, folder, record, vdd, frequencies, periods, name):
    """Return the transistor and model gains of one record over the same window, and the release."""
    release, stop, transistor, change = tune.record_gains(record, vdd, frequencies, periods)
    modelled, model_change = model.windowed_run(params_path, folder, frequencies, AMPLITUDE, release, stop, periods,
                                                measure.SETTLE_DB, name=name)
    print(f"agreement: {name} released at {release * 1e3:.4f} ms, last-period change {change:+.4f} dB "
          f"on transistors and {model_change:+.4f} dB on the model", flush=True)
    return transistor, modelled


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"agreement: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 1
    skirts = corner in SKIRT_CORNERS

    try:
        decks.require_extracted(netlist, decks.DRAWN_BIQUADS)

        # model parameters from this corner's block simulations
        print("agreement: model parameters at the corner", flush=True)
        _, params_path = model.corner_parameters(folder)

        # both transistor runs at once
        # The model's block runs leave their own .spiceinit, so the transient settings are written again.
        if skirts:
            print("agreement: whole filter on transistors, 1.36 kHz and 600 Hz with 3 kHz", flush=True)
        else:
            print(f"agreement: whole filter on transistors at 1.36 kHz; the skirts run at "
                  f"{', '.join(SKIRT_CORNERS)} only, not at {corner}", flush=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(GAIN_DECK) as handle:
            gain_deck = handle.read()
        with open(tune.TEMPLATE) as handle:
            band_deck = tune.tune_deck(handle.read(), 0, REJECTION_HZ[0], REJECTION_STOP_S, AMPLITUDE,
                                       second=(REJECTION_HZ[1], AMPLITUDE), record="band.txt")
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(tune.run_transistors, header, netlist, folder, gain_deck, "gain")]
            if skirts:
                runs.append(pool.submit(tune.run_transistors, header, netlist, folder, band_deck, "band"))
            records = [run.result() for run in runs]

        # each record against the model over its own window
        (transistor_db,), (model_db,) = compare(params_path, folder, records[0], vdd, [FREQUENCY], PERIODS,
                                                "model_centre")
        transistor_band, model_band = [], []
        if skirts:
            transistor_band, model_band = compare(params_path, folder, records[1], vdd, list(REJECTION_HZ),
                                                  REJECTION_PERIODS, "model_band")
        errors = [gain_error_db(m, t) for m, t in [(model_db, transistor_db), *zip(model_band, transistor_band)]]
    except (AgreementError, decks.DeckError, measure.MeasureError, model.ModelError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"model_gain_db = {model_db:.4f}")
    print(f"transistor_gain_db = {transistor_db:.4f}")
    print(f"gain_error_db = {errors[0]:.4f}")
    for label, model_value, transistor_value, error in zip(("600", "3k"), model_band, transistor_band, errors[1:]):
        print(f"model_gain_{label}_db = {model_value:.4f}")
        print(f"transistor_gain_{label}_db = {transistor_value:.4f}")
        print(f"gain_{label}_error_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
