# Biquad ratios and transfer functions

import numpy as np

CLOCK_HZ = 50e3
PERIOD = 1.0 / CLOCK_HZ
BAND_HZ = (1200.0, 1540.0)
CENTRE_HZ = 1360.0
INTERNAL_PEAK = 10 ** (10.0 / 20.0)

BIQUADS = (1, 2)
CAPACITORS = ("CA", "CB", "CF", "CC", "CI", "CQ")
INTEGRATING = ("CA", "CB")
INTEGRATORS = ("A1", "B1", "A2", "B2")

# switched inputs of each integrator (Goette et al., section 2.2, set N_i)
SWITCHED = {"A": ("CF",), "B": ("CC", "CI", "CQ")}


def butterworth_sections(band_hz=BAND_HZ):
    """Return the two analog sections [(f0_hz, q, pole_s), ...], low pole first.

    The fourth-order Butterworth bandpass is the second-order Butterworth
    lowpass prototype under s -> (s^2 + w0^2) / (s B), with w0 the geometric
    centre and B the bandwidth of band_hz.
    """
    low, high = (2 * np.pi * f for f in band_hz)
    centre = np.sqrt(low * high)
    bandwidth = high - low
    poles = []
    for prototype in (np.exp(0.75j * np.pi), np.exp(-0.75j * np.pi)):
        b = prototype * bandwidth
        root = np.sqrt(b * b - 4 * centre**2)
        poles += [(b + root) / 2, (b - root) / 2]
    poles = sorted((p for p in poles if p.imag > 0), key=abs)
    return [(abs(p) / (2 * np.pi), abs(p) / (-2 * p.real), p) for p in poles]


def matched_biquad(pole_s, period=PERIOD):
    """Return (kQ, kC*kF) that put the poles of D(z) exactly at exp(s T)."""
    r = np.exp(pole_s.real * period)
    theta = pole_s.imag * period
    k_q = 1.0 / r**2 - 1.0
    k_loop = 2.0 + k_q - (1.0 + k_q) * 2.0 * r * np.cos(theta)
    return k_q, k_loop


def ratios(capacitors):
    """Return {biquad: {"F", "C", "I", "Q"}} ratios from capacitances (any unit)."""
    out = {}
    for biquad in BIQUADS:
        c = capacitors[biquad]
        out[biquad] = {"F": c["CF"] / c["CA"], "C": c["CC"] / c["CB"],
                       "I": c["CI"] / c["CB"], "Q": c["CQ"] / c["CB"]}
    return out


def _biquad_transfers(k, z1):
    # solve both difference equations with unit injections e_A, e_B
    d = (1 + k["Q"]) - (2 + k["Q"] - k["C"] * k["F"]) * z1 + z1 * z1
    return {
        "B_u": k["I"] * (1 - z1) / d,
        "A_u": -k["F"] * k["I"] * z1 / d,
        "B_eA": k["C"] / d,
        "B_eB": (1 - z1) / d,
    }


def transfers(capacitors, f_hz, period=PERIOD):
    """Return the complex transfers of the cascade at f_hz.

    Keys: "A1", "B1", "A2", "out" from `in` to each OTA output, and
    "G_A1", "G_B1", "G_A2", "G_B2" from a unit injection into an
    integrator's update (right-hand side divided by its C_i) to `out`.
    """
    z1 = np.exp(-2j * np.pi * np.asarray(f_hz, dtype=float) * period)
    k = ratios(capacitors)
    first = _biquad_transfers(k[1], z1)
    second = _biquad_transfers(k[2], z1)
    into_second = z1 * second["B_u"]
    return {
        "A1": first["A_u"],
        "B1": first["B_u"],
        "A2": first["B_u"] * z1 * second["A_u"],
        "out": first["B_u"] * into_second,
        "G_A1": first["B_eA"] * into_second,
        "G_B1": first["B_eB"] * into_second,
        "G_A2": second["B_eA"],
        "G_B2": second["B_eB"],
    }


def response(capacitors, f_hz, period=PERIOD):
    """Return the complex response out/in at f_hz for capacitances in any unit.

    capacitors is {1: {"CA", "CB", "CF", "CC", "CI", "CQ"}, 2: {...}}; only
    the ratios matter, so unit counts work as well as farads.
    """
    return transfers(capacitors, f_hz, period)["out"]


def peak_gain(transfer, capacitors, period=PERIOD):
    """Return the peak magnitude over 0 to fs/2 of one transfer of transfers()."""
    coarse = np.linspace(0.0, 0.5 / period, 100001)
    magnitude = np.abs(transfers(capacitors, coarse, period)[transfer])
    best = coarse[np.argmax(magnitude)]
    fine = np.linspace(max(best - 0.5, 0.0), best + 0.5, 2001)
    return float(np.max(np.abs(transfers(capacitors, fine, period)[transfer])))
