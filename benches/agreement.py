#!/usr/bin/env python3
"""Model against transistors at 1.36 kHz"""

import math
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import decks  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

GAIN_DECK = os.path.join(ROOT, "benches", "gain.sp")
FREQUENCY = 1360.0
AMPLITUDE = 0.1
PERIODS = 2
# ngspice sets trtol to 1 whenever an XSPICE device is present; keep the usual 7
SPICEINIT = decks.SPICEINIT + "set xtrtol=7\n"


class AgreementError(Exception):
    pass


def transistor_gain_db(path, vdd, frequency=FREQUENCY, periods=PERIODS):
    """Gain of a whole-filter record, judged as the gain bench judges it."""
    return measure.judged_gain(path, vdd, frequency, periods)[3]


def gain_error_db(model_db, transistor_db):
    """Absolute difference of the two gains."""
    for value in (model_db, transistor_db):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AgreementError(f"gain {value} is not a number")
    return abs(model_db - transistor_db)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"agreement: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 1

    try:
        # run the model on its own block simulations
        print("agreement: model at 1.36 kHz", flush=True)
        model_db = model.agreement_gain_db(folder, FREQUENCY, AMPLITUDE)
        print(f"model_gain_db = {model_db:.4f}", flush=True)

        # run the transistors on the gain deck
        # The model's block runs leave their own .spiceinit, so the project's transient
        # settings are written again here.
        print("agreement: whole filter on transistors at 1.36 kHz", flush=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        decks.run_ngspice(decks.bench_deck(header, netlist, ROOT, GAIN_DECK), folder, "gain")
        transistor_db = transistor_gain_db(os.path.join(folder, "gain.txt"), vdd)
        print(f"transistor_gain_db = {transistor_db:.4f}")

        error = gain_error_db(model_db, transistor_db)
    except (AgreementError, decks.DeckError, measure.MeasureError, model.ModelError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"gain_error_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
