"""Capacitor planner against known answers."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import capplan  # noqa: E402
from capplan import codes, design, noise, plan  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# Every pytest.approx of a small quantity gives abs=0, because the default
# absolute tolerance of 1e-12 would pass any noise figure in V^2 or farads.
KT_27C = 1.380649e-23 * 300.15


@pytest.fixture(scope="module")
def planned():
    return capplan.make_plan(40e-12)


def scaled(capacitors, factor):
    return {b: {c: v * factor for c, v in caps.items()} for b, caps in capacitors.items()}


# paper limits (Goette et al., equations 5 and 6)

@pytest.mark.parametrize("k12", [0.037, 0.21])
def test_ideal_amplifier_limit_without_damping(k12):
    assert noise.f_ai(0.0, k12) == pytest.approx(k12, rel=1e-12, abs=0)


def test_ideal_amplifier_limit_with_damping_is_not_symmetric():
    # typed from equation (5) by hand
    assert noise.f_ai(0.1, 0.05) == pytest.approx(0.046 / 0.3355, rel=1e-9, abs=0)
    assert noise.f_ai(0.05, 0.1) == pytest.approx(0.0455 / 0.32025, rel=1e-9, abs=0)


def test_ideal_switch_limit():
    assert noise.f_si(1.7, 0.0, 0.037) == pytest.approx(1.7 * 0.037, rel=1e-12, abs=0)
    assert noise.f_si(0.037, 0.0, 1.7) == pytest.approx(1.7 * 0.037, rel=1e-12, abs=0)
    assert noise.f_si(1.7, 0.1, 0.05) == pytest.approx(0.05 / 1.21 * 1.7 + 0.1 / 1.1, rel=1e-9, abs=0)


# lone integrator (section 2.2)

def test_lone_integrator_total():
    k11, k12, c1 = 0.03, 0.12, 5e-12
    expected = 2 * (k11 + k12) * KT_27C / c1
    assert noise.injection_variance([k11, k12], c1, 27.0) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected == pytest.approx(2.48641e-10, rel=1e-4, abs=0)


def test_sampled_density_integrates_to_its_variance():
    f_hz = np.linspace(0.0, design.CLOCK_HZ / 2, 5)
    density = noise.sampled_density(2.5e-10, np.ones_like(f_hz))
    assert noise.band_integral(density, f_hz) == pytest.approx(2.5e-10, rel=1e-12, abs=0)


def test_lone_integrator_output_variance():
    # (1 + k11) v(n) = v(n-1) + delta(n), so sum h^2 = 1 / ((1 + k11)^2 - 1)
    k11, k12, c1 = 0.03, 0.12, 5e-12
    variance = noise.injection_variance([k11, k12], c1, 27.0)
    f_hz = np.linspace(0.0, design.CLOCK_HZ / 2, 400001)
    z1 = np.exp(-2j * np.pi * f_hz * design.PERIOD)
    density = noise.sampled_density(variance, 1 / ((1 + k11) - z1))
    expected = variance / ((1 + k11) ** 2 - 1)
    assert noise.band_integral(density, f_hz) == pytest.approx(expected, rel=1e-5, abs=0)


# sections and exact pole mapping

def test_butterworth_sections():
    (f_low, q_low, _), (f_high, q_high, _) = design.butterworth_sections()
    print(f"sections {f_low:.2f} Hz Q {q_low:.4f}, {f_high:.2f} Hz Q {q_high:.4f}")
    assert f_low == pytest.approx(1244.1, abs=0.05)
    assert f_high == pytest.approx(1485.4, abs=0.05)
    assert q_low == pytest.approx(5.68, abs=0.005)
    assert q_high == pytest.approx(5.68, abs=0.005)


def test_poles_are_mapped_exactly(planned):
    for biquad, (_, _, pole) in zip(design.BIQUADS, design.butterworth_sections()):
        k = planned.ratio[biquad]
        roots = np.roots([1 + k["Q"], -(2 + k["Q"] - k["C"] * k["F"]), 1.0])
        wanted = np.exp(np.array([pole, np.conj(pole)]) * design.PERIOD)
        assert np.sort_complex(roots) == pytest.approx(np.sort_complex(wanted), abs=1e-12)


def test_ideal_response(planned):
    gain = 20 * np.log10(np.abs(capplan.response(planned.ideal, [1200.0, 1360.0, 1540.0])))
    print(f"ideal response {gain.round(4)} dB")
    assert gain[1] == pytest.approx(0.0, abs=1e-9)
    assert gain[0] == pytest.approx(-3.0, abs=0.05)
    assert gain[2] == pytest.approx(-3.0, abs=0.05)


def test_internal_scaling(planned):
    for name in ("A1", "B1", "A2"):
        peak = design.peak_gain(name, planned.ideal)
        assert 20 * np.log10(peak) == pytest.approx(10.0, abs=1e-3)


def step_difference_equations(k, source, samples=6000):
    # step the charge equations of both biquads with a unit impulse at source
    kick = {name: np.zeros(samples) for name in ("in", "A1", "B1", "A2", "B2")}
    kick[source][0] = 1.0
    a1, b1, a2, b2 = (np.zeros(samples + 1) for _ in range(4))
    for n in range(samples):
        a1[n + 1] = a1[n] - k[1]["F"] * b1[n] + kick["A1"][n]
        b1[n + 1] = (b1[n] + k[1]["C"] * a1[n + 1] + k[1]["I"] * kick["in"][n] + kick["B1"][n]) / (1 + k[1]["Q"])
        a2[n + 1] = a2[n] - k[2]["F"] * b2[n] + kick["A2"][n]
        b2[n + 1] = (b2[n] + k[2]["C"] * a2[n + 1] + k[2]["I"] * b1[n] + kick["B2"][n]) / (1 + k[2]["Q"])
    return b2[1:]


@pytest.mark.parametrize("source, transfer", [
    ("in", "out"), ("A1", "G_A1"), ("B1", "G_B1"), ("A2", "G_A2"), ("B2", "G_B2")])
def test_transfers_match_the_difference_equations(planned, source, transfer):
    f_hz = np.array([600.0, 1360.0, 3000.0])
    impulse = step_difference_equations(planned.ratio, source)
    n = np.arange(len(impulse))
    stepped = np.exp(-2j * np.pi * np.outer(f_hz, n) * design.PERIOD) @ impulse
    expected = design.transfers(planned.ideal, f_hz)[transfer]
    assert stepped == pytest.approx(expected, rel=1e-9, abs=0)


def test_response_depends_on_ratios_only(planned):
    f_hz = np.array([600.0, 1360.0, 3000.0])
    assert capplan.response(scaled(planned.ideal, 1e12), f_hz) == pytest.approx(
        capplan.response(planned.ideal, f_hz), rel=1e-12, abs=0)


# levels and noise

def test_levels_use_the_whole_total(planned):
    total = sum(sum(caps.values()) for caps in planned.ideal.values())
    assert total == pytest.approx(40e-12, rel=1e-12, abs=0)


def test_levels_minimise_in_band_noise(planned):
    best = capplan.ktc_noise(planned.ideal, 27.0).mean_square
    for name in design.INTEGRATORS:
        for factor in (0.8, 1.25):
            moved = {b: dict(c) for b, c in planned.ideal.items()}
            biquad, kind = int(name[1]), "C" + name[0]
            for cap in ("CA", "CF") if kind == "CA" else ("CB", "CC", "CI", "CQ"):
                moved[biquad][cap] *= factor
            total = sum(sum(c.values()) for c in moved.values())
            assert capplan.ktc_noise(scaled(moved, 40e-12 / total), 27.0).mean_square > best


def test_low_mim_density_raises_ktc_part(planned):
    nominal = capplan.ktc_noise(planned.capacitors(), 27.0).input_referred
    low = capplan.ktc_noise(scaled(planned.capacitors(), 0.873), 27.0).input_referred
    print(f"kT/C part {nominal * 1e6:.2f} uV nominal, {low * 1e6:.2f} uV at 0.873")
    assert low / nominal == pytest.approx(1 / np.sqrt(0.873), rel=1e-9, abs=0)
    assert low / nominal == pytest.approx(1.070, abs=5e-4)


def test_temperature_raises_ktc_part(planned):
    cold = capplan.ktc_noise(planned.capacitors(), 27.0).mean_square
    hot = capplan.ktc_noise(planned.capacitors(), 70.0).mean_square
    assert hot / cold == pytest.approx(343.15 / 300.15, rel=1e-9, abs=0)


def test_unit_capacitance_corners():
    assert capplan.unit_capacitance(4, "nom") == pytest.approx(2.0e-15 * 4.15**2, rel=1e-12, abs=0)
    assert capplan.unit_capacitance(4, "low") == pytest.approx(1.78e-15 * 4.055**2, rel=1e-12, abs=0)
    assert capplan.unit_capacitance(10, "low") / capplan.unit_capacitance(10) == pytest.approx(0.873, abs=5e-4)


def test_ota_noise_of_output_integrator(planned):
    # B2 alone: G = (1 - z^-1) / D2 and the noise gain is sum k + 1 - z^-1
    caps = planned.capacitors()
    density = [0.0, 0.0, 0.0, 1e-14]
    f_hz = 1360.0
    k = design.ratios(caps)[2]
    z1 = np.exp(-2j * np.pi * f_hz * design.PERIOD)
    d = (1 + k["Q"]) - (2 + k["Q"] - k["C"] * k["F"]) * z1 + z1**2
    expected = abs((1 - z1) / d * (k["C"] + k["I"] + k["Q"] + 1 - z1)) ** 2 * 1e-14
    got = noise.ota_density(caps, np.array([f_hz]), density)
    assert got["B2"][0] == pytest.approx(expected, rel=1e-9, abs=0)
    assert got["A1"][0] == 0.0


def test_ota_noise_forms_agree(planned):
    caps = planned.capacitors()
    constant = capplan.ota_noise(caps, 1e-14)
    as_function = capplan.ota_noise(caps, lambda f: np.full_like(f, 1e-14))
    doubled = capplan.ota_noise(caps, [2e-14] * 4)
    assert as_function.mean_square == pytest.approx(constant.mean_square, rel=1e-12, abs=0)
    assert doubled.mean_square == pytest.approx(2 * constant.mean_square, rel=1e-12, abs=0)
    with pytest.raises(ValueError, match="one entry per OTA"):
        capplan.ota_noise(caps, [1e-14] * 3)
    with pytest.raises(ValueError, match="negative"):
        capplan.ota_noise(caps, -1e-14)


# quantisation search (DR4)

def test_search_beats_plain_rounding(planned):
    rounded = plan.response_errors(planned.rounded, planned.ideal)
    print(f"rounded {rounded.round(3)} dB, searched {planned.errors_db.round(3)} dB")
    assert rounded[1] == pytest.approx(0.673, abs=0.005)
    assert abs(planned.errors_db[1]) <= plan.CENTRE_TARGET_DB
    assert np.max(np.abs(planned.errors_db)) < np.max(np.abs(rounded))
    assert planned.errors_db == pytest.approx(plan.response_errors(planned.counts, planned.ideal), abs=1e-9)


def test_search_recovers_a_known_offset(planned):
    offset = {b: dict(c) for b, c in planned.counts.items()}
    offset[1]["CA"] += 4
    offset[2]["CB"] -= 3
    assert abs(plan.response_errors(offset, planned.ideal)[1]) > 0.3
    counts, errors = capplan.search_counts(offset, planned.ideal)
    assert np.max(np.abs(errors)) <= np.max(np.abs(planned.errors_db)) + 1e-12
    assert abs(errors[1]) <= plan.CENTRE_TARGET_DB


def test_search_keeps_switched_counts(planned):
    for biquad in design.BIQUADS:
        for cap in ("CF", "CC", "CI", "CQ"):
            assert planned.counts[biquad][cap] == planned.rounded[biquad][cap]
        for cap in ("CA", "CB"):
            assert abs(planned.counts[biquad][cap] - planned.rounded[biquad][cap]) <= plan.SEARCH_SPAN


# capacitor file

def test_written_file_round_trips(planned, tmp_path):
    path = tmp_path / "pbp_caps.spice"
    capplan.write_capacitors(path, planned.counts, planned.unit_um)
    text = path.read_text()
    assert "generated by `python3 -m capplan`" in text.splitlines()[1].lower()
    assert "m=" not in text and "mult" not in text
    read = capplan.read_capacitors(path)
    assert read.counts == planned.counts
    assert read.unit_um == planned.unit_um
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == sum(sum(c.values()) for c in planned.counts.values())


def test_small_case_reads():
    read = capplan.read_capacitors(os.path.join(CASES, "caps_small.spice"))
    assert read.counts == {1: {"CA": 3, "CB": 4, "CF": 1, "CC": 2, "CI": 1, "CQ": 1},
                           2: {"CA": 4, "CB": 3, "CF": 2, "CC": 1, "CI": 1, "CQ": 2}}
    assert read.unit_um == 4
    low = read.capacitors("low")
    assert low[1]["CA"] == pytest.approx(3 * 1.78e-15 * 4.055**2, rel=1e-12, abs=0)
    assert low[2]["CQ"] == pytest.approx(2 * 1.78e-15 * 4.055**2, rel=1e-12, abs=0)
    with pytest.raises(ValueError, match="unknown MIM corner"):
        read.capacitors("nokit")


@pytest.mark.parametrize("name, line, fragment", [
    ("caps_garbled_truncated.spice", 33, "has no .ends"),
    ("caps_garbled_m_parameter.spice", 17, "'m=2'"),
    ("caps_garbled_ports.spice", 25, "ports of pbp_caps2"),
    ("caps_garbled_node.spice", 43, "XCQ_001 must connect b_r cq_l"),
    ("caps_garbled_missing_subckt.spice", 23, "missing subcircuit pbp_caps2"),
    ("caps_garbled_mixed_unit.spice", 30, "5 um"),
    ("caps_garbled_size.spice", 12, "'l='"),
    ("caps_garbled_text.spice", 20, "expected a unit instance"),
    ("caps_garbled_duplicate.spice", 8, "appears twice"),
    ("caps_garbled_empty_capacitor.spice", 22, "no units for CI"),
    ("caps_garbled_empty.spice", 1, "missing subcircuit pbp_caps1, pbp_caps2"),
])
def test_garbled_file_fails(name, line, fragment):
    path = os.path.join(CASES, name)
    with pytest.raises(capplan.CapacitorFileError) as error:
        capplan.read_capacitors(path)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{path}:{line}: ")
    assert fragment in message


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(capplan.CapacitorFileError, match="absent.spice: cannot read"):
        capplan.read_capacitors(path)


# command line

def test_command_writes_a_readable_file(tmp_path, capsys):
    from capplan.__main__ import main
    path = tmp_path / "pbp_caps.spice"
    assert main(["--total", "40p", "--write", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "In-band noise" in printed and "70 C, low MIM" in printed
    assert capplan.read_capacitors(path).counts == capplan.make_plan(40e-12).counts


# centre-frequency codes

@pytest.fixture(scope="module")
def coded(planned):
    return codes.plan_codes(planned.counts, 40e-12)


def test_code_zero_keeps_the_plan(planned, coded):
    assert coded.counts[0] == planned.counts


@pytest.mark.parametrize("code", codes.CODES)
def test_every_code_is_centred(coded, code):
    figures = codes.figures(coded.counts[code], code)
    print(code, figures["gain_db"], figures["centre_error_pct"])
    assert abs(figures["gain_db"]) <= 0.1
    assert figures["centre_error_pct"] <= 0.5
    assert figures["rejection_low_db"] >= 30 and figures["rejection_high_db"] >= 30


def test_no_internal_peak_above_code_zero(coded):
    largest = max(codes.figures(coded.counts[0], 0)["peaks_db"].values())
    assert largest == pytest.approx(10.23, abs=0.01)
    for code in codes.CODES[1:]:
        assert max(codes.figures(coded.counts[code], code)["peaks_db"].values()) <= largest + 0.1


def test_exact_poles_scale_with_the_code(planned, coded):
    # code 3 needs about 57 of CA1's 160 units and 74 of CB1's 215 for exact poles,
    # and the search settles on CA1 55, CB1 77, CA2 81, CB2 110 with one unit off CI1
    exact = codes.exact_integrating(planned.counts, 3)
    assert [round(v) for v in (*exact[1], *exact[2])] == [57, 74, 79, 113]
    assert codes.exact_integrating(planned.counts, 0)[1][1] == pytest.approx(215, abs=1)
    chosen = coded.counts[3]
    assert [chosen[1]["CA"], chosen[1]["CB"], chosen[1]["CI"], chosen[2]["CA"], chosen[2]["CB"]] == [55, 77, 18, 81, 110]


def test_ci1_bank_brings_the_gain_back(planned):
    # with every CI1 unit kept, code 3 reads +0.50 dB at its centre
    kept = {b: dict(c) for b, c in planned.counts.items()}
    kept[1]["CA"], kept[1]["CB"] = 55, 77
    kept[2]["CA"], kept[2]["CB"] = 81, 110
    assert codes.figures(kept, 3)["gain_db"] == pytest.approx(0.50, abs=0.02)
    kept[1]["CI"] -= 1
    assert abs(codes.figures(kept, 3)["gain_db"]) < 0.05


def test_banks_are_thermometer(coded):
    assert codes.engaged(0) == (1, 2, 3) and codes.engaged(1) == (1, 2)
    assert codes.engaged(2) == (1,) and codes.engaged(3) == ()
    for (biquad, cap), parts in coded.parts.items():
        for code in codes.CODES:
            total = parts[0] + sum(parts[bank] for bank in codes.engaged(code))
            assert total == coded.counts[code][biquad][cap]


def test_a_growing_capacitor_cannot_be_banked(coded):
    grown = {code: {b: dict(c) for b, c in coded.counts[code].items()} for code in codes.CODES}
    grown[2][1]["CA"] = grown[1][1]["CA"] + 1
    with pytest.raises(ValueError, match="grows with the code"):
        codes.split_banks(grown)


def test_code_figures_pick_the_right_side():
    # a response centred on code 1 reads well at code 1 and badly at code 0
    coded = codes.plan_codes(capplan.make_plan(40e-12).counts, 40e-12)
    assert abs(codes.figures(coded.counts[1], 1)["gain_db"]) < 0.1
    assert codes.figures(coded.counts[1], 0)["gain_db"] < -3


def test_banked_file_round_trips(planned, coded, tmp_path):
    path = tmp_path / "pbp_caps.spice"
    parts = {b: {cap: p for (bq, cap), p in coded.parts.items() if bq == b} for b in design.BIQUADS}
    capplan.write_capacitors(path, planned.counts, planned.unit_um, parts=parts)
    read = capplan.read_capacitors(path)
    assert read.counts == planned.counts
    for code in codes.CODES:
        assert read.counts_at(code) == coded.counts[code]
    text = path.read_text()
    assert ".subckt pbp_caps1 a_vg a_out cf_r cf_l b_vg b_out b_r cc_l ci_l cq_l ca_b1 ca_b2 ca_b3 cb_b1 cb_b2 cb_b3 ci_b2" in text
    assert "XCA_B3_048 ca_b3 a_out" in text and "XCI_B2_001 b_r ci_b2" in text


def test_committed_file_is_the_plan(coded):
    read = capplan.read_capacitors(os.path.join(os.path.dirname(__file__), "..", "cells", "pbp_caps.spice"))
    for code in codes.CODES:
        assert read.counts_at(code) == coded.counts[code]


def test_unknown_code_fails():
    read = capplan.read_capacitors(os.path.join(CASES, "caps_small.spice"))
    with pytest.raises(ValueError, match="no code 4"):
        read.counts_at(4)
    with pytest.raises(ValueError, match="no code 4"):
        codes.centre_hz(4)


@pytest.mark.parametrize("name, line, fragment", [
    ("caps_garbled_bank_node.spice", 9, "XCA_B1_001 must connect ca_b1 a_out"),
    ("caps_garbled_bank_port.spice", 24, "its bank units need ca_b1"),
    ("caps_garbled_bank_number.spice", 9, "CA has no bank 4"),
    ("caps_garbled_bank_cap.spice", 16, "CF has no bank 1"),
])
def test_garbled_bank_entry_fails(name, line, fragment):
    path = os.path.join(CASES, name)
    with pytest.raises(capplan.CapacitorFileError) as error:
        capplan.read_capacitors(path)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{path}:{line}: ")
    assert fragment in message


def test_banked_small_case_reads():
    read = capplan.read_capacitors(os.path.join(CASES, "caps_banked_small.spice"))
    assert read.parts[1]["CA"] == [2, 1, 0, 0]
    assert read.counts[1]["CA"] == 3
    assert read.counts_at(2)[1]["CA"] == 3 and read.counts_at(3)[1]["CA"] == 2
