"""Capacitor planner of potbandpass.

The noise measure is the crossing-point measure of Goette, Kaelin, Guggenbühl
and Moschytz, "An Approximate Noise Computation for General Integrator-Based
SC Filters", section 2.2, equation (9). Each function below documents itself.
"""

from .capfile import CapacitorFile, CapacitorFileError, read_capacitors, write_capacitors
from .design import butterworth_sections, response, transfers
from .noise import NoiseEstimate, f_ai, f_si, injection_variance, ktc_noise, ota_noise
from .plan import Plan, make_plan, search_counts, unit_capacitance

__all__ = [
    "CapacitorFile", "CapacitorFileError", "NoiseEstimate", "Plan",
    "butterworth_sections", "f_ai", "f_si", "injection_variance", "ktc_noise",
    "make_plan", "ota_noise", "read_capacitors", "response", "search_counts",
    "transfers", "unit_capacitance", "write_capacitors",
]
