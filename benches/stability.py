#!/usr/bin/env python3
"""OTA loop stability on the filter's own netlists"""

import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import decks  # noqa: E402

DECK = os.path.join(ROOT, "benches", "stability.sp")
PROBE_PORTS = ["a_vg", "a_inn", "va", "b_vg", "b_inn"]
CONFIGURATIONS = 3

# inverting input of each OTA of the drawn biquad: summing node, new gate net, pair drain, tail
INVERTING_INPUTS = [
    ("a_vg", "a_inn", "xcore_xota_a_fb", "xcore_xota_a_tail"),
    ("b_vg", "b_inn", "xcore_xota_b_fb", "xcore_xota_b_tail"),
]

SCHEMATIC_PROBE = """* biquad {n} schematic, inverting inputs opened, with the estimated wire loads
.subckt stab_biquad{n} vdd vss vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd
+ vbn vbcn vbp vbcp bank1 bank1_b bank2 bank2_b bank3 bank3_b a_vg a_inn va b_vg b_inn
xcore vdd vss vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ a_vg a_inn va cf_r cf_l b_vg b_inn b_r cc_l ci_l cq_l
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b ca_b1 ca_b2 ca_b3 cb_b1 cb_b2 cb_b3 pbp_biquad_core
xwires vss a_vg va cf_r cf_l b_vg out b_r cc_l ci_l cq_l ca_b1 ca_b2 ca_b3 cb_b1 cb_b2 cb_b3
+ pbp_biquad_wires
xcaps a_vg va cf_r cf_l b_vg out b_r cc_l ci_l cq_l ca_b1 ca_b2 ca_b3 cb_b1 cb_b2 cb_b3{array}
+ pbp_caps{n}
{extra}.ends stab_biquad{n}
"""
# biquad 1 adds the CI1 code unit and its gates
CI1_BANK = """xs_ci_b2 ci_b2 ci_l bank2 bank2_b vdd vss pbp_tgate
xs_ci_p2 ci_b2 b_r bank2_b bank2 vdd vss pbp_tgate
"""
SCHEMATIC_PROBES = {
    1: SCHEMATIC_PROBE.format(n=1, array=" ci_b2", extra=CI1_BANK),
    2: SCHEMATIC_PROBE.format(n=2, array="", extra=""),
}


class StabilityError(Exception):
    pass


def join_continuations(lines):
    """SPICE lines with their + continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def is_transistor(words):
    return len(words) >= 6 and words[0][:1].lower() == "x" and "fet" in words[5].lower()


def probe_extracted(lines, biquad=1):
    """The flat extracted biquad as stab_biquad<n>, its OTAs' inverting inputs on their own ports.

    Every transistor whose gate is a summing node must be a finger of that OTA's inverting input,
    between the pair's drain and the tail. Those gates move to the new net, so that a probe can
    sit between it and the summing node, as in the schematic.
    """
    lines = join_continuations(lines)
    header = lines[0].split()
    if len(header) < 2 or header[0].lower() != ".subckt":
        raise StabilityError(f"the extracted biquad {biquad} does not start with .subckt")
    ports = header[2:]
    body = lines[1:-1]
    nets = set()
    for line in body:
        nets.update(line.split()[1:5])
    for port in ("a_vg", "va", "b_vg"):
        if port in ports or port not in nets:
            raise StabilityError(f"net {port} is not an inner net of the extracted biquad {biquad}")
    for _, new, _, _ in INVERTING_INPUTS:
        if new in nets or new in ports:
            raise StabilityError(f"net {new} already exists in the extracted biquad {biquad}")

    moved = {new: 0 for _, new, _, _ in INVERTING_INPUTS}
    rewritten = []
    for line in body:
        words = line.split()
        if is_transistor(words):
            for summing, new, drain, tail in INVERTING_INPUTS:
                if words[2] == summing:
                    if {words[1], words[3]} != {drain, tail}:
                        raise StabilityError(f"{words[0]} has its gate on {summing} but is not an "
                                             f"inverting-input finger ({drain}, {tail})")
                    words[2] = new
                    moved[new] += 1
                    line = " ".join(words)
        rewritten.append(line)
    counts = set(moved.values())
    if 0 in counts or len(counts) != 1:
        raise StabilityError(f"inverting-input fingers found: {moved}; both OTAs need the same nonzero count")
    if not any("cap_mim" in line for line in rewritten):
        raise StabilityError(f"the extracted biquad {biquad} holds no MIM capacitor")

    ports = ports + [port for port in PROBE_PORTS if port not in ports]
    out = [f"* biquad {biquad} extracted, inverting inputs opened ({counts.pop()} fingers each)",
           f".subckt stab_biquad{biquad} " + " ".join(ports)]
    return "\n".join(out + rewritten + [f".ends stab_biquad{biquad}"]) + "\n"


def probe_biquad(netlist_text, biquad=1):
    """stab_biquad<n> from whichever biquad the netlist holds, extracted or schematic."""
    lines = decks.subckt_body(netlist_text, f"pbp_biquad{biquad}")
    if any(is_transistor(line.split()) for line in join_continuations(lines)):
        return probe_extracted(lines, biquad)
    if not any("pbp_biquad_core" in line for line in lines):
        raise StabilityError(f"biquad {biquad} holds neither transistors nor pbp_biquad_core")
    return SCHEMATIC_PROBES[biquad]


def code_deck(deck, code):
    """The stability deck with its bank enables set for another code."""
    line = ".param stab_code=0"
    if deck.count(line) != 1:
        raise StabilityError(f"the stability deck must set '{line}' exactly once")
    return deck.replace(line, f".param stab_code={code}")


def read_margins(log):
    """The margins printed by the deck: each loop's, and the worst of each configuration."""
    loops = {}
    for match in re.finditer(r"^(pm_[a-z]+_[a-z0-9]+|fc_[a-z]+_[a-z0-9]+|ph_[a-z]+_[a-z0-9]+)\s*=\s*(\S+)",
                             log, re.MULTILINE):
        loops[match.group(1)] = match.group(2)
    worst = re.findall(r"^pm_deg = (\S+)", log, re.MULTILINE)
    ugbw = re.findall(r"^ugbw_khz = (\S+)", log, re.MULTILINE)
    if len(worst) != CONFIGURATIONS or len(ugbw) != 1:
        raise StabilityError(f"expected {CONFIGURATIONS} pm_deg lines and one ugbw_khz line, "
                             f"found {len(worst)} and {len(ugbw)}")
    values = {}
    try:
        for name, text in loops.items():
            values[name] = float(text)
        margins = [float(text) for text in worst]
        values["ugbw_khz"] = float(ugbw[0])
    except ValueError as error:
        raise StabilityError(f"unreadable figure: {error}") from error
    if any(margin != margin for margin in margins):
        raise StabilityError("a phase margin is not a number")
    return values, margins


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"stability: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 1

    try:
        with open(netlist) as handle:
            text = handle.read()
        probes = [probe_biquad(text, biquad) for biquad in (1, 2)]
        for probe in probes:
            print(probe.splitlines()[0], flush=True)
        probe = "".join(probes)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(decks.SPICEINIT)

        # run the loop probes at code 0, where every bank is engaged and the feedback factor highest
        print("stability: loop gain of every OTA in each configuration, code 0", flush=True)
        deck = decks.bench_deck(header, netlist, ROOT, DECK, probe)
        values, margins = read_margins(decks.run_ngspice(deck, folder, "stability"))

        # run them again at code 3, every bank disengaged
        print("stability: the same at code 3", flush=True)
        code3 = code_deck(deck, 3)
        values3, margins3 = read_margins(decks.run_ngspice(code3, folder, "stability_code3"))
    except (StabilityError, decks.DeckError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, value in values3.items():
        print(f"code3_{name} = {value:.6g}")
    for margin in margins3:
        print(f"code3_pm_deg = {margin:.4f}")
    for margin in margins:
        print(f"pm_deg = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
