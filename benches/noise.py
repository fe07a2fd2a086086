#!/usr/bin/env python3
"""Input-referred noise estimate of potbandpass at one corner."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from capplan import capfile, codes, design, noise  # noqa: E402
import decks  # noqa: E402
from decks import SPICEINIT, run_ngspice  # noqa: E402,F401

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CAPS = os.path.join(ROOT, "cells", "pbp_caps.spice")
OTA_DECK = os.path.join(ROOT, "benches", "ota_noise.cir")
SPECTRUM_POINTS = 201
# terminal driven for each capacitor, with every other port of the array grounded
DRIVEN = {"CA": "a_vg", "CB": "b_vg", "CF": "cf_r", "CC": "cc_l", "CI": "ci_l", "CQ": "cq_l"}


class NoiseBenchError(decks.DeckError):
    pass


# capacitor measurement

def capacitor_deck(header, netlist, parts, code=0):
    """An AC deck that measures every capacitor of both arrays at the corner and code, at 1 kHz.

    The banks engaged at the code are driven with their capacitor's terminal, and the others
    are grounded, as their series switches leave them.
    """
    lines = ["potbandpass capacitors at the corner", f".include {header}", f".include {netlist}"]
    names = []
    for biquad in capfile.BIQUADS:
        ports_of = list(capfile.PORTS) + capfile.bank_ports(parts[biquad])
        for cap, terminal in DRIVEN.items():
            driven = {terminal} | {capfile.bank_node(cap, bank) for bank in codes.engaged(code)}
            ports = [f"n_{biquad}_{cap}" if port in driven else "0" for port in ports_of]
            lines.append(f"x_{biquad}_{cap} {' '.join(ports)} pbp_caps{biquad}")
            lines.append(f"v_{biquad}_{cap} n_{biquad}_{cap} 0 dc 0 ac 1")
            names.append((biquad, cap))
    lines += [".control", "ac lin 1 1k 1k"]
    for biquad, cap in names:
        lines.append(f"let c_{biquad}_{cap} = abs(imag(i(v_{biquad}_{cap}))) / (2 * pi * 1e3)")
        lines.append(f"print c_{biquad}_{cap}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_capacitances(text):
    """Capacitances {biquad: {cap: F}} from the printed c_<biquad>_<cap> lines of the AC run."""
    found = {}
    for match in re.finditer(r"^c_(\d)_(c[a-z]) = ([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE):
        found[(int(match.group(1)), match.group(2).upper())] = float(match.group(3))
    capacitors = {}
    for biquad in capfile.BIQUADS:
        capacitors[biquad] = {}
        for cap in DRIVEN:
            if (biquad, cap) not in found:
                raise NoiseBenchError(f"no measured capacitance for {cap} of biquad {biquad}")
            value = found[(biquad, cap)]
            if not 1e-15 < value < 1e-9:
                raise NoiseBenchError(f"{cap} of biquad {biquad} measures {value:g} F")
            capacitors[biquad][cap] = value
    return capacitors


# OTA noise

def read_density(path, band_hz=design.BAND_HZ):
    """OTA input noise (frequency, V^2/Hz) from a wrdata file of V/rtHz, covering band_hz."""
    if not os.path.isfile(path):
        raise NoiseBenchError(f"{path}: the OTA noise run wrote no file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or not re.match(r"[-+0-9.]", fields[0]):
                continue
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except (ValueError, IndexError):
                raise NoiseBenchError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if len(rows) < 2:
        raise NoiseBenchError(f"{path}: fewer than two noise points")
    data = np.array(rows)
    if np.any(data[:, 1] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseBenchError(f"{path}: noise density must be positive on rising frequencies")
    if data[0, 0] > band_hz[0] or data[-1, 0] < band_hz[1]:
        raise NoiseBenchError(f"{path}: noise covers {data[0, 0]:g} to {data[-1, 0]:g} Hz, "
                              f"not the {band_hz[0]:g} to {band_hz[1]:g} Hz band")
    return data[:, 0], data[:, 1] ** 2


# estimate

def estimate(capacitors, temperature_c, frequency, density, code=0):
    """Crossing-point measure and OTA noise over a code's passband, power-summed, input-referred in V rms."""
    band, centre = codes.band_hz(code), codes.centre_hz(code)
    ktc = noise.ktc_noise(capacitors, temperature_c, band_hz=band, centre_hz=centre)

    def ota(f_hz):
        return np.interp(f_hz, frequency, density)

    amplifiers = noise.ota_noise(capacitors, ota, band_hz=band, centre_hz=centre)
    total = math.sqrt(ktc.mean_square + amplifiers.mean_square) / ktc.centre_gain
    return total, ktc.input_referred, amplifiers.input_referred


def spectrum(capacitors, temperature_c, frequency, density, code=0, points=SPECTRUM_POINTS):
    """Input-referred densities in V/rtHz over the OTA run's span: frequency, kT/C, OTA and total.

    Each output density is divided by the gain at the code's centre, as the in-band figure is,
    so the square of the total integrates over the code's passband to the square of noise_uv.
    """
    grid = np.linspace(frequency[0], frequency[-1], points)
    gain = float(np.abs(design.transfers(capacitors, codes.centre_hz(code))["out"]))
    ktc = sum(noise.ktc_density(capacitors, grid, temperature_c).values())
    amplifiers = sum(noise.ota_density(capacitors, grid, lambda f_hz: np.interp(f_hz, frequency, density)).values())
    return grid, np.sqrt(ktc) / gain, np.sqrt(amplifiers) / gain, np.sqrt(ktc + amplifiers) / gain


def write_spectrum(path, columns):
    with open(path, "w") as handle:
        handle.write("frequency_hz,ktc_nv_rthz,ota_nv_rthz,total_nv_rthz\n")
        for frequency, *densities in zip(*columns):
            handle.write(f"{frequency:.2f}," + ",".join(f"{value * 1e9:.4f}" for value in densities) + "\n")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"noise: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 1
    try:
        code = decks.code_from_environment()
    except decks.DeckError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    band = codes.band_hz(code)

    try:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

        # measure the arrays at the corner
        print(f"noise: measuring the capacitor arrays at code {code}", flush=True)
        plan = capfile.read_capacitors(CAPS)
        capacitors = read_capacitances(run_ngspice(capacitor_deck(header, netlist, plan.parts, code), folder, "caps"))
        planned = plan.capacitors("nom", code)
        ratio = capacitors[1]["CB"] / planned[1]["CB"]
        print(f"cap_scale = {ratio:.4f}")

        # OTA input noise at the corner
        print("noise: running .noise on one OTA", flush=True)
        with open(OTA_DECK) as handle:
            body = handle.read()
        deck = f"potbandpass OTA noise\n.include {header}\n.option sparse\n.include {netlist}\n{body}"
        run_ngspice(deck, folder, "ota_noise")
        frequency, density = read_density(os.path.join(folder, "ota_noise.txt"), band)
        print(f"ota_density_nv = {math.sqrt(np.interp(codes.centre_hz(code), frequency, density)) * 1e9:.2f}")

        total, ktc, amplifiers = estimate(capacitors, temperature, frequency, density, code)

        # write the input-referred spectrum for the datasheet
        write_spectrum(os.path.join(folder, "spectrum.csv"),
                       spectrum(capacitors, temperature, frequency, density, code))
    except (decks.DeckError, capfile.CapacitorFileError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("noise: an estimate, the crossing-point kT/C measure power-summed with the OTAs' "
          ".noise density, because ngspice has no periodic noise analysis", flush=True)
    print(f"noise_ktc_uv = {ktc * 1e6:.2f}")
    print(f"noise_ota_uv = {amplifiers * 1e6:.2f}")
    print(f"noise_uv = {total * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
