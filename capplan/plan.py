# Capacitor plan

import itertools
from dataclasses import dataclass, field

import numpy as np

from .design import (BAND_HZ, BIQUADS, CENTRE_HZ, INTEGRATING, INTEGRATORS,
                     INTERNAL_PEAK, PERIOD, butterworth_sections, matched_biquad,
                     peak_gain, response)
from .noise import BAND_POINTS, band_integral, ktc_density, switched_ratios

# The MIM model is ca * (w + dw) * (l + dw) with w, l in um.
MIM_CORNERS = {
    "nom": (2.0e-15, 0.15),
    "low": (1.78e-15, 0.055),
    "high": (2.23e-15, 0.245),
}

# Use a 4 um square unit (34.4 fF). DRC allows 1 um (capm.1) and Magic's generator
# 2 um, but the metal3 plate around each unit (0.14 um enclosure, capm.3) adds a
# bottom-plate parasitic of 4.7 % at 2 um and 3.4 % at 3 um, against 2.7 % at 4 um.
# At 40 pF the 4 um unit still leaves 6 units in the smallest capacitor and lets the
# search hold 0.05 dB at 1.2, 1.36 and 1.54 kHz, where 3 um leaves 0.13 dB at 1.2 kHz.
UNIT_UM = 4

# metal3 to substrate, area (F/um^2) and fringe (F/um), from the Magic tech file
METAL3_AREA_CAP = 12.37e-18
METAL3_FRINGE_CAP = 40.99e-18
MIM_ENCLOSURE_UM = 0.14

SEARCH_SPAN = 4
CENTRE_TARGET_DB = 0.05
CHECK_HZ = (BAND_HZ[0], CENTRE_HZ, BAND_HZ[1])


def unit_capacitance(unit_um=UNIT_UM, corner="nom"):
    """Return the capacitance in F of one square cap_mim_m3_1 unit at a MIM corner."""
    if corner not in MIM_CORNERS:
        raise ValueError(f"unknown MIM corner {corner!r} (use {', '.join(MIM_CORNERS)})")
    area_cap, grow = MIM_CORNERS[corner]
    return area_cap * (unit_um + grow) ** 2


def bottom_plate_fraction(unit_um=UNIT_UM):
    """Return the metal3 bottom-plate parasitic of one unit as a fraction of its nominal value."""
    plate = unit_um + 2 * MIM_ENCLOSURE_UM
    parasitic = METAL3_AREA_CAP * plate**2 + METAL3_FRINGE_CAP * 4 * plate
    return parasitic / unit_capacitance(unit_um)


def capacitors_from(ratio, levels):
    """Build {biquad: {cap: value}} from ratios and integrating levels {"A1": C, ...}."""
    out = {}
    for biquad in BIQUADS:
        k = ratio[biquad]
        c_a, c_b = levels[f"A{biquad}"], levels[f"B{biquad}"]
        out[biquad] = {"CA": c_a, "CB": c_b, "CF": k["F"] * c_a,
                       "CC": k["C"] * c_b, "CI": k["I"] * c_b, "CQ": k["Q"] * c_b}
    return out


def scaled_ratios(period=PERIOD):
    """Return the exact-pole ratios {biquad: {"F", "C", "I", "Q"}} after DR1 scaling.

    A1, B1 and A2 peak at +10 dB over all frequencies, out is 0 dB at 1.36 kHz.
    """
    ratio = {}
    for biquad, (_, _, pole) in zip(BIQUADS, butterworth_sections()):
        k_q, k_loop = matched_biquad(pole, period)
        ratio[biquad] = {"F": np.sqrt(k_loop), "C": np.sqrt(k_loop), "I": 1.0, "Q": k_q}
    unity = {name: 1.0 for name in INTEGRATORS}

    # scale B1 by its input, coupling and the next input
    scale = INTERNAL_PEAK / peak_gain("B1", capacitors_from(ratio, unity), period)
    ratio[1]["I"] *= scale
    ratio[1]["C"] *= scale
    ratio[1]["F"] /= scale
    ratio[2]["I"] /= scale

    # scale A1 and A2 by their loop split
    for biquad in BIQUADS:
        scale = INTERNAL_PEAK / peak_gain(f"A{biquad}", capacitors_from(ratio, unity), period)
        ratio[biquad]["F"] *= scale
        ratio[biquad]["C"] /= scale

    # scale out at the centre
    scale = 1.0 / abs(response(capacitors_from(ratio, unity), CENTRE_HZ, period))
    ratio[2]["I"] *= scale
    ratio[2]["C"] *= scale
    ratio[2]["F"] /= scale
    return ratio


def optimal_levels(ratio, total_f, temperature_c=27.0, band_hz=BAND_HZ, period=PERIOD):
    """Return the integrating levels {"A1": C, ...} in F that minimise equation (9) in band.

    The in-band output mean square is sum N_i / C_i and the total capacitance
    is sum a_i C_i with a_i = 1 + sum_j k_ij, so the Lagrange optimum is
    C_i = total sqrt(N_i / a_i) / sum_j sqrt(N_j a_j).
    """
    unity = capacitors_from(ratio, {name: 1.0 for name in INTEGRATORS})
    f_hz = np.linspace(*band_hz, BAND_POINTS)
    density = ktc_density(unity, f_hz, temperature_c, period)
    weight = {name: band_integral(d, f_hz) for name, d in density.items()}
    burden = {name: 1.0 + sum(k) for name, k in switched_ratios(unity).items()}
    norm = sum(np.sqrt(weight[name] * burden[name]) for name in INTEGRATORS)
    return {name: total_f * np.sqrt(weight[name] / burden[name]) / norm for name in INTEGRATORS}


def round_counts(capacitors, unit_f):
    """Round every capacitor to whole units, at least one each."""
    return {biquad: {cap: max(1, int(round(value / unit_f))) for cap, value in caps.items()}
            for biquad, caps in capacitors.items()}


def response_errors(counts, ideal, f_hz=CHECK_HZ, period=PERIOD):
    """Return the dB error of the quantised response against the ideal one at f_hz."""
    quantised = np.abs(response(counts, np.asarray(f_hz), period))
    reference = np.abs(response(ideal, np.asarray(f_hz), period))
    return 20 * np.log10(quantised / reference)


def search_counts(counts, ideal, span=SEARCH_SPAN, target_db=CENTRE_TARGET_DB, period=PERIOD):
    """Search the four integrating counts within +/- span for the best response.

    A candidate is scored by its worst error at 1.2, 1.36 and 1.54 kHz among
    those that meet target_db at the centre; if none does, by its centre error.
    Ties go to the smallest move. Returns (counts, errors_db).
    """
    steps = np.arange(-span, span + 1)
    moves = np.array(list(itertools.product(steps, repeat=4)))
    slots = [(biquad, cap) for biquad in BIQUADS for cap in INTEGRATING]
    base = np.array([counts[b][c] for b, c in slots])
    trial = base + moves
    valid = np.all(trial >= 1, axis=1)
    moves, trial = moves[valid], trial[valid]

    # evaluate every candidate at once
    z1 = np.exp(-2j * np.pi * np.asarray(CHECK_HZ) * period)
    out = np.ones((len(trial), len(CHECK_HZ)), dtype=complex)
    for index, biquad in enumerate(BIQUADS):
        c = counts[biquad]
        c_a = trial[:, 2 * index][:, None]
        c_b = trial[:, 2 * index + 1][:, None]
        k_f, k_c, k_i, k_q = c["CF"] / c_a, c["CC"] / c_b, c["CI"] / c_b, c["CQ"] / c_b
        d = (1 + k_q) - (2 + k_q - k_c * k_f) * z1 + z1 * z1
        out *= k_i * (1 - z1) / d
    reference = np.abs(response(ideal, np.asarray(CHECK_HZ), period))
    errors = 20 * np.log10(np.abs(out) / reference)

    centre = np.abs(errors[:, 1])
    worst = np.max(np.abs(errors), axis=1)
    distance = np.sum(np.abs(moves), axis=1)
    meets = centre <= target_db
    score = np.where(meets, worst, 1e3 + centre)
    best = np.lexsort((distance, score))[0]
    chosen = {biquad: dict(caps) for biquad, caps in counts.items()}
    for (biquad, cap), value in zip(slots, trial[best]):
        chosen[biquad][cap] = int(value)
    return chosen, errors[best]


@dataclass
class Plan:
    """A capacitor plan: ratios, ideal capacitors (F), unit counts and unit size."""
    total_f: float
    unit_um: int
    ratio: dict
    ideal: dict
    rounded: dict
    counts: dict
    errors_db: np.ndarray
    rounded_errors_db: np.ndarray
    sections: list = field(default_factory=list)

    def capacitors(self, corner="nom"):
        """Return the planned capacitors in F at a MIM corner."""
        unit = unit_capacitance(self.unit_um, corner)
        return {b: {c: n * unit for c, n in caps.items()} for b, caps in self.counts.items()}


def make_plan(total_f, unit_um=UNIT_UM, period=PERIOD):
    """Plan every capacitor for total_f farads of nominal capacitance in all."""
    ratio = scaled_ratios(period)
    levels = optimal_levels(ratio, total_f, period=period)
    ideal = capacitors_from(ratio, levels)
    rounded = round_counts(ideal, unit_capacitance(unit_um))
    counts, errors = search_counts(rounded, ideal, period=period)
    return Plan(total_f, unit_um, ratio, ideal, rounded, counts, errors,
                response_errors(rounded, ideal, period=period), butterworth_sections())
