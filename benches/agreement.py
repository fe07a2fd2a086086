#!/usr/bin/env python3
"""Model against transistors at 1.36 kHz"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model  # noqa: E402

GAIN_DECK = os.path.join(ROOT, "benches", "gain.sp")
FREQUENCY = 1360.0
AMPLITUDE = 0.1
PERIODS = 2
SPICEINIT = """set num_threads=1
set xtrtol=7
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class AgreementError(Exception):
    pass


# deck assembly

def subckt_names(text):
    """Names of the subcircuits that a netlist defines."""
    return {match.group(1).lower()
            for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def strip_subckts(text, names):
    """The netlist without the definitions of the named subcircuits."""
    names = {name.lower() for name in names}
    kept = []
    skipping = None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = words[1].lower()
            continue
        if skipping is not None:
            if keyword == ".ends":
                skipping = None
            continue
        kept.append(line)
    if skipping is not None:
        raise AgreementError(f"subcircuit {skipping} has no .ends")
    return "\n".join(kept) + "\n"


def inline_includes(text, folder, root, defined):
    """Each .include of a deck read into it, with the cells that signoff supplies taken out."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = match.group(1).strip("'\"")
        if not os.path.isabs(path):
            base = root if os.path.exists(os.path.join(root, path)) else folder
            path = os.path.join(base, path)
        if not os.path.isfile(path):
            raise AgreementError(f"included file {path} not found")
        with open(path) as handle:
            body = handle.read()
        body = inline_includes(body, os.path.dirname(path), root, defined)
        lines.append(strip_subckts(body, defined).rstrip("\n"))
    return "\n".join(lines).replace("$ROOT", root) + "\n"


def transistor_deck(header, netlist, root=ROOT, deck=GAIN_DECK):
    """The gain deck of the whole filter on signoff's cells at this corner."""
    with open(netlist) as handle:
        defined = subckt_names(handle.read())
    if not defined:
        raise AgreementError(f"{netlist} defines no subcircuit")
    with open(deck) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = inline_includes(body, os.path.dirname(deck), root, defined)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_ngspice(deck, folder, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise AgreementError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


def transistor_gain_db(path, vdd, frequency=FREQUENCY, periods=PERIODS):
    """Gain of a whole-filter record, judged as the gain bench judges it."""
    data = measure.load(path, ["v(in)", "v(out)", "v(clk)", "v(xdut.rst)"])
    t, clk, vout = data["time"], data["v(clk)"], data["v(out)"]
    measure.released_once(t, data["v(xdut.rst)"], vdd)
    measure.settled_change_db(t, clk, vout, vdd, frequency, measure.SETTLE_DB)
    gain, _, _ = measure.gain_db(t, clk, data["v(in)"], vout, vdd, frequency, periods)
    return gain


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
        run_ngspice(transistor_deck(header, netlist), folder, "gain")
        transistor_db = transistor_gain_db(os.path.join(folder, "gain.txt"), vdd)
        print(f"transistor_gain_db = {transistor_db:.4f}")

        error = gain_error_db(model_db, transistor_db)
    except (AgreementError, measure.MeasureError, model.ModelError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"gain_error_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
