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
BIQUADS = os.path.join(ROOT, "cells", "pbp_biquad.spice")
OTA_DECK = os.path.join(ROOT, "benches", "ota_noise.cir")
SPECTRUM_POINTS = 201
# terminal driven for each capacitor, with every other port of the array grounded
DRIVEN = {"CA": "a_vg", "CB": "b_vg", "CF": "cf_r", "CC": "cc_l", "CI": "ci_l", "CQ": "cq_l"}


class NoiseBenchError(decks.DeckError):
    pass


# banks that hold charge at a code, from the biquads' netlist

def subcircuits(text):
    """{name: (ports, [instance fields])} of every .subckt in a SPICE text, continuations joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NoiseBenchError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    found, current = {}, None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current:
                raise NoiseBenchError(f".subckt {fields[1]} opens inside {current}")
            current = fields[1]
            found[current] = (fields[2:], [])
        elif keyword == ".ends":
            if not current:
                raise NoiseBenchError("a .ends without its .subckt")
            current = None
        elif current:
            found[current][1].append(fields)
    if current:
        raise NoiseBenchError(f".subckt {current} has no .ends")
    return found


def charged_banks(text, biquad, code, array_ports):
    """Bank nodes of pbp_biquad<biquad> whose units hold charge at the code.

    Every pbp_tgate driven by a bank enable is closed or open as the code sets it, and the nodes
    that closed gates join are merged. A bank unit whose two plates end on one merged node holds
    no charge. Any other unit sits on a switched or parked plate and samples kT/C every period,
    so it counts, engaged or not. array_ports is the port order of pbp_caps<biquad>.
    """
    cells = subcircuits(text)
    name = f"pbp_biquad{biquad}"
    if name not in cells or "pbp_biquad_core" not in cells:
        raise NoiseBenchError(f"the netlist defines no {name} or pbp_biquad_core")
    levels = {}
    for bank in capfile.BANKS:
        levels[f"bank{bank}"] = bank in codes.engaged(code)
        levels[f"bank{bank}_b"] = bank not in codes.engaged(code)

    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def close_gates(instances, rename):
        for fields in instances:
            if fields[-1] != "pbp_tgate":
                continue
            if len(fields) != 8:
                raise NoiseBenchError(f"{fields[0]}: a pbp_tgate takes 6 nodes, got {len(fields) - 2}")
            a, b, control = (rename(node) for node in fields[1:4])
            if levels.get(control):
                parent[find(a)] = find(b)

    # close the bank gates of the core and of the biquad
    caps = None
    for fields in cells[name][1]:
        if fields[-1] == "pbp_biquad_core":
            core_ports = cells["pbp_biquad_core"][0]
            if len(fields) - 2 != len(core_ports):
                raise NoiseBenchError(f"{fields[0]}: pbp_biquad_core takes {len(core_ports)} nodes")
            mapping = dict(zip(core_ports, fields[1:-1]))
            close_gates(cells["pbp_biquad_core"][1],
                        lambda node, inside=fields[0]: mapping.get(node, f"{inside}.{node}"))
        elif fields[-1] == f"pbp_caps{biquad}":
            caps = fields
    close_gates(cells[name][1], lambda node: node)
    if caps is None:
        raise NoiseBenchError(f"{name} holds no pbp_caps{biquad}")
    if len(caps) - 2 != len(array_ports):
        raise NoiseBenchError(f"{caps[0]}: pbp_caps{biquad} takes {len(array_ports)} nodes, got {len(caps) - 2}")
    net = dict(zip(array_ports, caps[1:-1]))

    # count each bank whose plates stay apart
    charged = set()
    for cap in capfile.BANK_PLATE:
        for bank in capfile.BANKS:
            port = capfile.bank_node(cap, bank)
            if port in net:
                top, bottom = (net[plate] for plate in capfile.terminals(cap, bank))
                if find(top) != find(bottom):
                    charged.add(port)
    return charged


# capacitor measurement

def capacitor_deck(header, netlist, parts, code=0, idle=()):
    """An AC deck that measures every capacitor of both arrays at the corner and code, at 1 kHz.

    The banks engaged at the code are driven with their capacitor's terminal, and the others
    are grounded, as their series switches leave them. Each (biquad, bank node) of idle, a
    disengaged bank that still holds charge, is measured alone as well.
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
            names.append(f"c_{biquad}_{cap}")
    for biquad, node in sorted(idle):
        ports_of = list(capfile.PORTS) + capfile.bank_ports(parts[biquad])
        if node not in ports_of:
            raise NoiseBenchError(f"pbp_caps{biquad} has no bank node {node}")
        ports = [f"n_{biquad}_{node}" if port == node else "0" for port in ports_of]
        lines.append(f"x_{biquad}_{node} {' '.join(ports)} pbp_caps{biquad}")
        lines.append(f"v_{biquad}_{node} n_{biquad}_{node} 0 dc 0 ac 1")
        names.append(f"idle_{biquad}_{node}")
    lines += [".control", "ac lin 1 1k 1k"]
    for name in names:
        source = "v_" + name.split("_", 1)[1] if name.startswith("idle_") else "v_" + name[2:]
        lines.append(f"let {name} = abs(imag(i({source}))) / (2 * pi * 1e3)")
        lines.append(f"print {name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_idle(text, idle):
    """{biquad: {capacitor: F}} of the idle bank units, from the printed idle_<biquad>_<node> lines."""
    found = {}
    for match in re.finditer(r"^idle_(\d)_([a-z]+_b\d) = ([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE):
        found[(int(match.group(1)), match.group(2).lower())] = float(match.group(3))
    units = {}
    for biquad, node in idle:
        if (biquad, node) not in found:
            raise NoiseBenchError(f"no measured capacitance for the idle bank {node} of biquad {biquad}")
        value = found[(biquad, node)]
        if not 1e-15 < value < 1e-9:
            raise NoiseBenchError(f"the idle bank {node} of biquad {biquad} measures {value:g} F")
        cap = node.split("_")[0].upper()
        units.setdefault(biquad, {})
        units[biquad][cap] = units[biquad].get(cap, 0.0) + value
    return units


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

def estimate(capacitors, temperature_c, frequency, density, code=0, idle=None):
    """Crossing-point measure and OTA noise over a code's passband, power-summed, input-referred in V rms."""
    band, centre = codes.band_hz(code), codes.centre_hz(code)
    ktc = noise.ktc_noise(capacitors, temperature_c, band_hz=band, centre_hz=centre, idle=idle)

    def ota(f_hz):
        return np.interp(f_hz, frequency, density)

    amplifiers = noise.ota_noise(capacitors, ota, band_hz=band, centre_hz=centre, idle=idle)
    total = math.sqrt(ktc.mean_square + amplifiers.mean_square) / ktc.centre_gain
    return total, ktc.input_referred, amplifiers.input_referred


def spectrum(capacitors, temperature_c, frequency, density, code=0, points=SPECTRUM_POINTS, idle=None):
    """Input-referred densities in V/rtHz over the OTA run's span: frequency, kT/C, OTA and total.

    Each output density is divided by the gain at the code's centre, as the in-band figure is,
    so the square of the total integrates over the code's passband to the square of noise_uv.
    """
    grid = np.linspace(frequency[0], frequency[-1], points)
    gain = float(np.abs(design.transfers(capacitors, codes.centre_hz(code))["out"]))
    ktc = sum(noise.ktc_density(capacitors, grid, temperature_c, idle=idle).values())
    amplifiers = sum(noise.ota_density(capacitors, grid, lambda f_hz: np.interp(f_hz, frequency, density),
                                       idle=idle).values())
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
        with open(BIQUADS) as handle:
            text = handle.read()
        charged = {}
        for biquad in capfile.BIQUADS:
            array_ports = list(capfile.PORTS) + capfile.bank_ports(plan.parts[biquad])
            charged[biquad] = charged_banks(text, biquad, code, array_ports)
            print(f"noise: biquad {biquad} banks holding charge at code {code}: "
                  f"{' '.join(sorted(charged[biquad])) or 'none'}", flush=True)
        engaged = {capfile.bank_node(cap, bank) for cap in capfile.BANK_PLATE for bank in codes.engaged(code)}
        idle = sorted((biquad, node) for biquad in charged for node in charged[biquad] - engaged)
        text = run_ngspice(capacitor_deck(header, netlist, plan.parts, code, idle), folder, "caps")
        capacitors, idle_units = read_capacitances(text), read_idle(text, idle)
        for biquad, units in sorted(idle_units.items()):
            for cap, value in sorted(units.items()):
                print(f"noise: idle units of {cap} in biquad {biquad} hold charge, {value * 1e15:.1f} fF, "
                      "counted as noise without signal", flush=True)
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

        total, ktc, amplifiers = estimate(capacitors, temperature, frequency, density, code, idle_units)

        # write the input-referred spectrum for the datasheet
        write_spectrum(os.path.join(folder, "spectrum.csv"),
                       spectrum(capacitors, temperature, frequency, density, code, idle=idle_units))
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
