# Centre-frequency codes

import itertools
from dataclasses import dataclass

import numpy as np

from .design import (BAND_HZ, BIQUADS, CENTRE_HZ, INTEGRATORS, PERIOD, butterworth_sections,
                     matched_biquad, peak_gain, response)
from .plan import SEARCH_SPAN, capacitors_from, optimal_levels, scaled_ratios

CODES = (0, 1, 2, 3)
BANKS = (1, 2, 3)
GAIN_TARGET_DB = 0.1
PEAK_MARGIN_DB = 0.1
CI_SPAN = 2
REJECTION_LOW = 0.441
REJECTION_HIGH = 2.206
# parts that a bank may take: the integrating capacitors of both biquads and CI of biquad 1
BANKED = ((1, "CA"), (1, "CB"), (1, "CI"), (2, "CA"), (2, "CB"))


def scale(code):
    """Return the frequency scale 2^(k/2) of a code."""
    if code not in CODES:
        raise ValueError(f"no code {code!r} (use 0 to 3)")
    return 2.0 ** (code / 2.0)


def centre_hz(code):
    return CENTRE_HZ * scale(code)


def band_hz(code):
    return tuple(f * scale(code) for f in BAND_HZ)


def check_hz(code):
    low, high = band_hz(code)
    return (low, centre_hz(code), high)


def engaged(code):
    """Return the banks engaged at a code: code 0 all three, code 3 none."""
    return tuple(bank for bank in BANKS if code <= 3 - bank)


def ideal_capacitors(code, total_f, period=PERIOD):
    """Return the ideal capacitors of a design made for this code alone.

    The response of a switched-capacitor filter depends on f T only, so the
    design of code 0 for a period 2^(k/2) T is the target of code k at T.
    """
    stretched = period * scale(code)
    ratio = scaled_ratios(stretched)
    return capacitors_from(ratio, optimal_levels(ratio, total_f, period=stretched))


def exact_integrating(counts, code, period=PERIOD):
    """Return {biquad: (CA, CB)} in units that put the poles exactly at this code's.

    The switched capacitors stay as counted, so CB follows from kQ = CQ/CB and
    CA from kC kF = CC CF / (CA CB).
    """
    out = {}
    for biquad, (_, _, pole) in zip(BIQUADS, butterworth_sections()):
        k_q, k_loop = matched_biquad(pole * scale(code), period)
        c = counts[biquad]
        c_b = c["CQ"] / k_q
        out[biquad] = (c["CC"] * c["CF"] / (c_b * k_loop), c_b)
    return out


def _cascade(trial, counts, f_hz, period):
    # response of many candidates at once, trial columns CA1 CB1 CI1 CA2 CB2
    z1 = np.exp(-2j * np.pi * np.asarray(f_hz) * period)
    out = np.ones((len(trial), len(f_hz)), dtype=complex)
    columns = {(1, "CA"): 0, (1, "CB"): 1, (1, "CI"): 2, (2, "CA"): 3, (2, "CB"): 4}
    for biquad in BIQUADS:
        c = counts[biquad]
        c_a = trial[:, columns[(biquad, "CA")]][:, None]
        c_b = trial[:, columns[(biquad, "CB")]][:, None]
        c_i = trial[:, columns[(1, "CI")]][:, None] if biquad == 1 else c["CI"]
        k_f, k_c, k_i, k_q = c["CF"] / c_a, c["CC"] / c_b, c_i / c_b, c["CQ"] / c_b
        d = (1 + k_q) - (2 + k_q - k_c * k_f) * z1 + z1 * z1
        out *= k_i * (1 - z1) / d
    return out


def search_code(counts, code, ideal, ci_most, span=SEARCH_SPAN, ci_span=CI_SPAN, period=PERIOD):
    """Round this code's exact integrating capacitors and CI1 to whole units.

    Candidates move CA and CB of both biquads within +/- span units of the
    exact values and take up to ci_span units off CI1, never above ci_most
    (the thermometer banks only take units away as the code rises). A
    candidate is scored by its worst error against the ideal at the band
    edges and f_k among those within GAIN_TARGET_DB / 2 at f_k, else by its
    error at f_k; ties go to the fewest CI1 units off, then the smallest move.
    Returns (counts of this code, errors_db at band edges and f_k).
    """
    exact = exact_integrating(counts, code, period)
    base = np.array([round(exact[1][0]), round(exact[1][1]), ci_most, round(exact[2][0]),
                     round(exact[2][1])])
    steps = np.arange(-span, span + 1)
    moves = np.array([(a, b, -ci, c, d) for a, b, c, d in itertools.product(steps, repeat=4)
                      for ci in range(ci_span + 1)])
    trial = base + moves
    trial = trial[np.all(trial >= 1, axis=1)]
    moves = trial - base

    f_hz = check_hz(code)
    reference = np.abs(response(ideal, np.asarray(f_hz), period))
    errors = 20 * np.log10(np.abs(_cascade(trial, counts, f_hz, period)) / reference)
    centre = np.abs(errors[:, 1])
    worst = np.max(np.abs(errors), axis=1)
    meets = centre <= GAIN_TARGET_DB / 2
    score = np.where(meets, worst, 1e3 + centre)
    distance = np.sum(np.abs(moves[:, [0, 1, 3, 4]]), axis=1)
    best = np.lexsort((distance, -moves[:, 2], score))[0]
    chosen = {biquad: dict(caps) for biquad, caps in counts.items()}
    (chosen[1]["CA"], chosen[1]["CB"], chosen[1]["CI"], chosen[2]["CA"],
     chosen[2]["CB"]) = (int(v) for v in trial[best])
    return chosen, errors[best]


@dataclass
class CodePlan:
    """Unit counts of every code and their split into fixed parts and banks."""
    counts: dict
    errors_db: dict
    parts: dict


def split_banks(per_code):
    """Split each banked capacitor into a fixed part and three thermometer banks.

    C(code 3) is the fixed part, bank 1 adds C(2) - C(3), bank 2 adds
    C(1) - C(2), bank 3 adds C(0) - C(1). Returns {(biquad, cap): [fixed, b1, b2, b3]}.
    """
    parts = {}
    for biquad, cap in BANKED:
        values = [per_code[code][biquad][cap] for code in CODES]
        steps = [values[2] - values[3], values[1] - values[2], values[0] - values[1]]
        if min(steps) < 0:
            raise ValueError(f"{cap}{biquad} grows with the code ({values}), so a thermometer bank cannot hold it")
        parts[(biquad, cap)] = [values[3], *steps]
    return parts


def plan_codes(code0_counts, total_f, period=PERIOD):
    """Plan codes 1 to 3 from the committed counts of code 0."""
    per_code = {0: {b: dict(c) for b, c in code0_counts.items()}}
    errors = {0: 20 * np.log10(np.abs(response(code0_counts, np.asarray(check_hz(0)), period))
                               / np.abs(response(ideal_capacitors(0, total_f, period),
                                                 np.asarray(check_hz(0)), period)))}
    ci_most = code0_counts[1]["CI"]
    for code in CODES[1:]:
        per_code[code], errors[code] = search_code(per_code[0], code,
                                                   ideal_capacitors(code, total_f, period),
                                                   ci_most, period=period)
        ci_most = per_code[code][1]["CI"]
    return CodePlan(per_code, errors, split_banks(per_code))


def figures(counts, code, period=PERIOD):
    """Return the response figures of one code's counts.

    gain_db at f_k and at the band edges, centre_error_pct of the geometric
    mean of the -3 dB edges against f_k, both rejections below the gain at
    f_k, and the peak of every internal integrator in dB.
    """
    f_k = centre_hz(code)
    low, high = band_hz(code)
    gain = np.abs(response(counts, np.array([low, f_k, high]), period))
    grid = np.geomspace(f_k / 2, f_k * 2, 40001)
    magnitude = np.abs(response(counts, grid, period))
    above = magnitude >= gain[1] / np.sqrt(2)
    edges = grid[np.flatnonzero(above)[[0, -1]]]
    rejection = np.abs(response(counts, np.array([REJECTION_LOW * f_k, REJECTION_HIGH * f_k]), period))
    return {
        "gain_db": 20 * np.log10(gain[1]),
        "edge_low_db": 20 * np.log10(gain[0]),
        "edge_high_db": 20 * np.log10(gain[2]),
        "centre_error_pct": 100 * abs(np.sqrt(edges[0] * edges[1]) / f_k - 1),
        "rejection_low_db": 20 * np.log10(gain[1] / rejection[0]),
        "rejection_high_db": 20 * np.log10(gain[1] / rejection[1]),
        "peaks_db": {name: 20 * np.log10(peak_gain(name, counts, period)) for name in INTEGRATORS[:3]},
    }
