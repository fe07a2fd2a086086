# Capacitor planner command

import argparse
import re
import sys

import numpy as np

from .capfile import read_capacitors, write_capacitors
from .codes import CODES, band_hz, centre_hz, figures, plan_codes
from .design import (BAND_HZ, BIQUADS, CAPACITORS, CENTRE_HZ, CLOCK_HZ, INTEGRATORS, PERIOD,
                     matched_biquad, response)
from .noise import exact_total, ktc_density, ktc_noise, switched_ratios
from .plan import (CENTRE_TARGET_DB, SEARCH_SPAN, UNIT_UM, bottom_plate_fraction, make_plan,
                   unit_capacitance)

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
RESPONSE_HZ = (600.0, 1200.0, 1360.0, 1540.0, 3000.0)
SPECTRUM_HZ = (1000.0, 1200.0, 1280.0, 1360.0, 1440.0, 1540.0, 1800.0)
CONDITIONS = (("27 C, nominal MIM", 27.0, "nom"), ("70 C, low MIM", 70.0, "low"))


def capacitance(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)\s*([munpf]?)f?", text.strip(), re.IGNORECASE)
    if not match:
        raise argparse.ArgumentTypeError(f"not a capacitance: {text!r} (use e.g. 40p)")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def db(value):
    return 20 * np.log10(np.abs(value))


def report(plan):
    print(f"capplan: {plan.total_f * 1e12:g} pF in all, clock {CLOCK_HZ / 1e3:g} kHz")

    # print the sections
    print("\nButterworth sections of the 1.2 to 1.54 kHz fourth-order bandpass")
    print(f"  {'biquad':<7}{'f0 (Hz)':>10}{'Q':>8}{'|z|':>12}{'arg z (deg)':>13}{'kQ':>10}{'kC kF':>10}")
    for biquad, (f0, q, pole) in zip(BIQUADS, plan.sections):
        k_q, k_loop = matched_biquad(pole)
        z = np.exp(pole * PERIOD)
        print(f"  {biquad:<7}{f0:>10.1f}{q:>8.3f}{abs(z):>12.6f}{np.degrees(np.angle(z)):>13.4f}"
              f"{k_q:>10.5f}{k_loop:>10.5f}")

    # print the scaled ratios and levels
    print("\nRatios after scaling (A1, B1, A2 peak +10 dB, out 0 dB at 1.36 kHz)")
    print(f"  {'biquad':<7}{'kF':>10}{'kC':>10}{'kI':>10}{'kQ':>10}")
    for biquad in BIQUADS:
        k = plan.ratio[biquad]
        print(f"  {biquad:<7}{k['F']:>10.5f}{k['C']:>10.5f}{k['I']:>10.5f}{k['Q']:>10.5f}")
    levels = "  ".join(f"{name} {plan.ideal[int(name[1])]['C' + name[0]] * 1e12:.3f} pF"
                       for name in INTEGRATORS)
    print(f"\nLevels for least in-band noise (equation 9): {levels}")

    # print the unit and the capacitors
    unit = unit_capacitance(plan.unit_um)
    print(f"\nUnit cap_mim_m3_1 {plan.unit_um:g} x {plan.unit_um:g} um: {unit * 1e15:.2f} fF nominal, "
          f"{unit_capacitance(plan.unit_um, 'low') * 1e15:.2f} fF low, "
          f"bottom-plate parasitic {bottom_plate_fraction(plan.unit_um) * 100:.1f} %")
    print(f"\n  {'cap':<5}" + "".join(f"{'biquad ' + str(b) + ' units':>16}{'fF':>10}{'rounded':>9}"
                                    for b in BIQUADS))
    for cap in CAPACITORS:
        row = f"  {cap:<5}"
        for biquad in BIQUADS:
            n = plan.counts[biquad][cap]
            row += f"{n:>16d}{n * unit * 1e15:>10.1f}{plan.rounded[biquad][cap]:>9d}"
        print(row)
    every = [n for caps in plan.counts.values() for n in caps.values()]
    print(f"  total {sum(every)} units, {sum(every) * unit * 1e12:.3f} pF nominal; "
          f"spread {max(every)}/{min(every)} = {max(every) / min(every):.1f}")
    for biquad in BIQUADS:
        values = plan.counts[biquad].values()
        print(f"  biquad {biquad} spread {max(values) / min(values):.1f}")

    # print the response
    print(f"\nResponse in dB (search of CA, CB over +/-{SEARCH_SPAN} units, "
          f"target {CENTRE_TARGET_DB} dB at 1.36 kHz)")
    print(f"  {'f (Hz)':<8}{'ideal':>10}{'rounded':>10}{'planned':>10}{'error':>10}")
    f_hz = np.array(RESPONSE_HZ)
    ideal = db(response(plan.ideal, f_hz))
    rounded = db(response(plan.rounded, f_hz))
    planned = db(response(plan.counts, f_hz))
    for row in zip(f_hz, ideal, rounded, planned, planned - ideal):
        print(f"  {row[0]:<8.0f}" + "".join(f"{v:>10.3f}" for v in row[1:]))
    centre = abs(planned[list(RESPONSE_HZ).index(CENTRE_HZ)] - ideal[list(RESPONSE_HZ).index(CENTRE_HZ)])
    print(f"  centre error {centre:.3f} dB: {'meets' if centre <= CENTRE_TARGET_DB else 'MISSES'} "
          f"the {CENTRE_TARGET_DB} dB target")

    # check the linearisation of equation (7)
    ratios = switched_ratios(plan.counts)
    print("\nEquation (7) against the exact crossing point, per integrator (k11 damping, k12 inputs)")
    for name in INTEGRATORS:
        k = plan.ratio[int(name[1])]
        k11, k12 = (0.0, k["F"]) if name[0] == "A" else (k["Q"], k["C"] + k["I"])
        print(f"  {name}: k11 {k11:.4f} k12 {k12:.4f} exact/linear {exact_total(k11, k12) / (2 * (k11 + k12)):.4f}"
              f"  sum k_ij {sum(ratios[name]):.4f}")

    # print the noise spectrum and totals
    print("\nPredicted output noise density of equation (9), nV/rtHz")
    print(f"  {'f (Hz)':<8}" + "".join(f"{label:>20}" for label, _, _ in CONDITIONS))
    spectra = [sum(ktc_density(plan.capacitors(corner), np.array(SPECTRUM_HZ), temperature).values())
               for _, temperature, corner in CONDITIONS]
    for index, f in enumerate(SPECTRUM_HZ):
        print(f"  {f:<8.0f}" + "".join(f"{np.sqrt(s[index]) * 1e9:>20.1f}" for s in spectra))
    print(f"\nIn-band noise, {BAND_HZ[0] / 1e3:g} to {BAND_HZ[1] / 1e3:g} kHz "
          "(ideal switches and OTAs, kT/C only)")
    print(f"  {'condition':<20}{'out (uV rms)':>14}{'input (uV rms)':>16}" +
          "".join(f"{name + ' in':>10}" for name in INTEGRATORS))
    for label, temperature, corner in CONDITIONS:
        noise = ktc_noise(plan.capacitors(corner), temperature)
        parts = "".join(f"{np.sqrt(noise.per_integrator[name]) / noise.centre_gain * 1e6:>10.1f}"
                        for name in INTEGRATORS)
        print(f"  {label:<20}{np.sqrt(noise.mean_square) * 1e6:>14.1f}{noise.input_referred * 1e6:>16.1f}{parts}")


def report_codes(plan, codes):
    # print every code's counts and banks
    print("\nCentre-frequency codes (poles exactly at 2^(k/2) times code 0's, switched capacitors fixed)")
    print(f"  {'code':<6}{'f_k (Hz)':>10}{'CA1':>6}{'CB1':>6}{'CI1':>6}{'CA2':>6}{'CB2':>6}")
    for code in CODES:
        c = codes.counts[code]
        print(f"  {code:<6}{centre_hz(code):>10.1f}{c[1]['CA']:>6}{c[1]['CB']:>6}{c[1]['CI']:>6}"
              f"{c[2]['CA']:>6}{c[2]['CB']:>6}")
    print(f"\n  {'part':<6}{'fixed':>7}{'bank 1':>8}{'bank 2':>8}{'bank 3':>8}")
    for (biquad, cap), parts in codes.parts.items():
        print(f"  {cap + str(biquad):<6}{parts[0]:>7}" + "".join(f"{n:>8}" for n in parts[1:]))
    print("  bank 1 is engaged at codes 0 to 2, bank 2 at codes 0 and 1, bank 3 at code 0")

    # print every code's response, peaks and noise
    print("\n  code  gain at f_k  band edges (dB)   centre error  rejection low/high (dB)  "
          "peaks A1 B1 A2 (dB)   noise 27 C / 70 C low MIM (uV)")
    for code in CODES:
        counts = codes.counts[code]
        f = figures(counts, code)
        unit = {corner: unit_capacitance(plan.unit_um, corner) for _, _, corner in CONDITIONS}
        noise = [ktc_noise({b: {c: n * unit[corner] for c, n in caps.items()} for b, caps in counts.items()},
                           temperature, band_hz=band_hz(code), centre_hz=centre_hz(code)).input_referred
                 for _, temperature, corner in CONDITIONS]
        peaks = " ".join(f"{v:6.2f}" for v in f["peaks_db"].values())
        print(f"  {code:<6}{f['gain_db']:>+10.3f}   {f['edge_low_db']:>+7.3f} {f['edge_high_db']:>+7.3f}"
              f"{f['centre_error_pct']:>12.3f} %{f['rejection_low_db']:>12.2f}{f['rejection_high_db']:>8.2f}"
              f"   {peaks}   {noise[0] * 1e6:>8.1f}{noise[1] * 1e6:>8.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m capplan",
                                     description="Plan the capacitors of potbandpass.")
    parser.add_argument("--total", type=capacitance, required=True,
                        help="total nominal capacitance, e.g. 40p")
    parser.add_argument("--unit", type=float, default=UNIT_UM, help="square unit side in um")
    parser.add_argument("--write", metavar="FILE", help="write the capacitor include here")
    args = parser.parse_args(argv)

    # plan and report
    plan = make_plan(args.total, args.unit)
    report(plan)
    codes = plan_codes(plan.counts, args.total)
    report_codes(plan, codes)

    # write the include and read it back
    if args.write:
        notes = [f"Planned for {args.total * 1e12:g} pF in all with a {args.unit:g} um square unit "
                 f"({unit_capacitance(args.unit) * 1e15:.2f} fF nominal)."]
        if args.unit == UNIT_UM:
            notes.append("The unit is the smallest square with its bottom-plate parasitic under 3 % "
                         "that meets the 0.05 dB quantisation target.")
        parts = {biquad: {cap: part for (b, cap), part in codes.parts.items() if b == biquad}
                 for biquad in BIQUADS}
        notes.append("Each integrating capacitor and CI1 is a fixed part and three thermometer banks, "
                     "whose switched plate is the port <cap>_b<n>.")
        write_capacitors(args.write, plan.counts, args.unit, notes, parts)
        written = read_capacitors(args.write)
        if written.counts != plan.counts or any(written.counts_at(code) != codes.counts[code] for code in CODES):
            print(f"capplan: {args.write} does not read back as planned", file=sys.stderr)
            return 1
        print(f"\nWrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
