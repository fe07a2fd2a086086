# Crossing-point noise measure

from dataclasses import dataclass

import numpy as np

from .design import BAND_HZ, CENTRE_HZ, INTEGRATORS, PERIOD, SWITCHED, transfers

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
BAND_POINTS = 2001


def f_ai(k11, k12):
    """Normalised phase-2 variance with an ideal amplifier (Goette et al., equation 5)."""
    numerator = 2 * k12**2 + (2 * k11**2 + 4 * k11) * k12 + 2 * k11**2
    denominator = (k11**2 + 3 * k11 + 2) * k12 + 2 * k11**2 + 2 * k11
    return numerator / denominator


def f_si(gamma, k11, k12):
    """Normalised phase-2 variance with ideal switches (Goette et al., equation 6)."""
    return k12 / (1 + k11) ** 2 * gamma + k11 / (1 + k11)


def exact_total(k11, k12):
    """Crossing-point variance of one integrator's update, in units of kT/C1.

    Phase 1 is equation (3) and phase 2 is (1 + k11)^2 f_ai (section 2.1),
    before the linearisation of equation (7).
    """
    return (k11 + k12) + (1 + k11) ** 2 * f_ai(k11, k12)


def injection_variance(switched_ratios, c_integrator, temperature_c):
    """Variance in V^2 of the noise injected into one integrator's update.

    Sum over the switched inputs j of k_ij * 2kT / C_i, which is the total
    2 (k11 + k12) kT / C1 of a lone integrator (Goette et al., section 2.2).
    """
    kt = BOLTZMANN * (temperature_c + ZERO_CELSIUS)
    return 2.0 * kt * float(np.sum(switched_ratios)) / c_integrator


def switched_ratios(capacitors, idle=None):
    """Return {"A1": [kF], "B1": [kC, kI, kQ], ...} for the integrators.

    idle {biquad: {capacitor: F}} holds disengaged bank units that still hold charge on a
    capacitor's switched plate. Each adds its own ratio to the integrator that the capacitor
    feeds, as noise without signal.
    """
    idle = idle or {}
    out = {}
    for name in INTEGRATORS:
        kind, biquad = name[0], int(name[1])
        c = capacitors[biquad]
        extra = idle.get(biquad, {})
        unknown = set(extra) - set(c)
        if unknown:
            raise ValueError(f"idle units of unknown capacitors {sorted(unknown)} in biquad {biquad}")
        out[name] = [c[j] / c["C" + kind] for j in SWITCHED[kind]]
        out[name] += [extra[j] / c["C" + kind] for j in SWITCHED[kind] if extra.get(j)]
    return out


def integrating(capacitors, name):
    return capacitors[int(name[1])]["C" + name[0]]


def sampled_density(variance, gain, period=PERIOD):
    """Return the one-sided density (V^2/Hz) of a white sample sequence of this variance through gain.

    The sequence's two-sided density is T variance over -fs/2 to fs/2, so the
    one-sided one is 2 T variance |gain|^2.
    """
    return 2 * period * np.abs(gain) ** 2 * variance


def ktc_density(capacitors, f_hz, temperature_c, period=PERIOD, idle=None):
    """Return {integrator: one-sided output density in V^2/Hz} of equation (9).

    Each term is 2 T |G_i|^2 sum_j k_ij 2kT / C_i (see sampled_density);
    capacitors are in farads.
    """
    gains = transfers(capacitors, f_hz, period)
    ratios = switched_ratios(capacitors, idle)
    return {name: sampled_density(
                injection_variance(ratios[name], integrating(capacitors, name), temperature_c),
                gains["G_" + name], period)
            for name in INTEGRATORS}


def ota_density(capacitors, f_hz, input_density, period=PERIOD, idle=None):
    """Return {integrator: output density in V^2/Hz} of the OTA input noise.

    input_density is the OTA input noise in V^2/Hz (one-sided, as .noise
    gives it): a number, a function of f_hz, or a sequence of four of them
    for A1, B1, A2, B2. The noise is taken as slow compared with fs, so its
    samples keep that density; each transfer then injects
    (sum_j k_ij) e(n) + e(n) - e(n-1) into the integrator.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    if callable(input_density) or np.isscalar(input_density):
        input_density = [input_density] * len(INTEGRATORS)
    if len(input_density) != len(INTEGRATORS):
        raise ValueError("input_density needs one entry per OTA (A1, B1, A2, B2)")
    gains = transfers(capacitors, f_hz, period)
    ratios = switched_ratios(capacitors, idle)
    z1 = np.exp(-2j * np.pi * f_hz * period)
    out = {}
    for name, density in zip(INTEGRATORS, input_density):
        density = density(f_hz) if callable(density) else density
        if np.any(np.asarray(density) < 0):
            raise ValueError(f"negative OTA noise density for {name}")
        noise_gain = np.abs(sum(ratios[name]) + 1 - z1) ** 2
        out[name] = np.abs(gains["G_" + name]) ** 2 * noise_gain * density
    return out


@dataclass
class NoiseEstimate:
    """In-band noise: output mean square (V^2) in all and per integrator, and input-referred rms (V)."""
    mean_square: float
    per_integrator: dict
    input_referred: float
    centre_gain: float


def band_integral(density, f_hz):
    """Return the trapezoidal integral of density over the grid f_hz."""
    density = np.broadcast_to(density, np.shape(f_hz))
    return float(np.sum((density[1:] + density[:-1]) * np.diff(f_hz)) / 2)


def _band_estimate(densities, capacitors, f_hz, period, centre_hz):
    per_integrator = {name: band_integral(d, f_hz) for name, d in densities.items()}
    mean_square = sum(per_integrator.values())
    gain = float(np.abs(transfers(capacitors, centre_hz, period)["out"]))
    return NoiseEstimate(mean_square, per_integrator, np.sqrt(mean_square) / gain, gain)


def ktc_noise(capacitors, temperature_c, band_hz=BAND_HZ, period=PERIOD, centre_hz=CENTRE_HZ, idle=None):
    """Return the crossing-point NoiseEstimate for capacitors in farads.

    The input-referred figure is sqrt(in-band mean square) / |H(centre_hz)|.
    Pass capacitances measured at a corner to get that corner's figure.
    """
    f_hz = np.linspace(*band_hz, BAND_POINTS)
    densities = ktc_density(capacitors, f_hz, temperature_c, period, idle)
    return _band_estimate(densities, capacitors, f_hz, period, centre_hz)


def ota_noise(capacitors, input_density, band_hz=BAND_HZ, period=PERIOD, centre_hz=CENTRE_HZ, idle=None):
    """Return the NoiseEstimate of the OTAs' own noise (see ota_density)."""
    f_hz = np.linspace(*band_hz, BAND_POINTS)
    densities = ota_density(capacitors, f_hz, input_density, period, idle)
    return _band_estimate(densities, capacitors, f_hz, period, centre_hz)
