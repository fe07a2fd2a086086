# Capacitor planner command

import argparse
import re
import sys

import numpy as np

from .capfile import read_capacitors, write_capacitors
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

    # write the include and read it back
    if args.write:
        notes = [f"Planned for {args.total * 1e12:g} pF in all with a {args.unit:g} um square unit "
                 f"({unit_capacitance(args.unit) * 1e15:.2f} fF nominal)."]
        if args.unit == UNIT_UM:
            notes.append("The unit is the smallest square with its bottom-plate parasitic under 3 % "
                         "that meets the 0.05 dB quantisation target.")
        write_capacitors(args.write, plan.counts, args.unit, notes)
        if read_capacitors(args.write).counts != plan.counts:
            print(f"capplan: {args.write} does not read back as planned", file=sys.stderr)
            return 1
        print(f"\nWrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
