"""Noise bench: capacitor readings, OTA density and the power sum."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import noise as bench  # noqa: E402
from capplan import capfile  # noqa: E402
from capplan import noise as noise_measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def printed(values):
    return "\n".join(f"c_{b}_{c.lower()} = {v:.6e}" for (b, c), v in values.items())


def all_caps(scale=1.0):
    values = {}
    for biquad in (1, 2):
        for index, cap in enumerate(bench.DRIVEN):
            values[(biquad, cap)] = scale * (1 + index + 10 * biquad) * 1e-13
    return values


def test_capacitances_read_back_per_biquad_and_name():
    values = all_caps()
    caps = bench.read_capacitances("Circuit: x\n" + printed(values) + "\nDone\n")
    assert caps[1]["CQ"] == pytest.approx(values[(1, "CQ")], rel=1e-6, abs=0)
    assert caps[2]["CA"] == pytest.approx(values[(2, "CA")], rel=1e-6, abs=0)
    assert caps[1]["CA"] != caps[2]["CA"]


def test_missing_capacitance_fails():
    values = all_caps()
    del values[(2, "CI")]
    with pytest.raises(bench.NoiseBenchError, match="CI of biquad 2"):
        bench.read_capacitances(printed(values))


def test_absurd_capacitance_fails():
    values = all_caps()
    values[(1, "CB")] = 3.0
    with pytest.raises(bench.NoiseBenchError):
        bench.read_capacitances(printed(values))


PARTS = capfile.read_capacitors(os.path.join(ROOT, "cells", "pbp_caps.spice")).parts


def test_deck_drives_each_capacitor_alone():
    deck = bench.capacitor_deck("header.spice", "cells.spice", PARTS)
    assert deck.count("ac 1") == 12
    line = next(text for text in deck.splitlines() if text.startswith("x_1_CQ "))
    ports = line.split()[1:-1]
    assert ports[capfile.PORTS.index("cq_l")] == "n_1_CQ"
    assert ports.count("0") == len(ports) - 1


@pytest.mark.parametrize("code, engaged", [(0, 3), (1, 2), (2, 1), (3, 0)])
def test_deck_drives_the_engaged_banks(code, engaged):
    deck = bench.capacitor_deck("header.spice", "cells.spice", PARTS, code)
    for biquad, cap, node in ((1, "CA", "a_vg"), (1, "CB", "b_vg"), (2, "CA", "a_vg")):
        line = next(text for text in deck.splitlines() if text.startswith(f"x_{biquad}_{cap} "))
        ports = line.split()[1:-1]
        names = list(capfile.PORTS) + capfile.bank_ports(PARTS[biquad])
        assert ports[names.index(node)] == f"n_{biquad}_{cap}"
        driven = [name for name, port in zip(names, ports) if port != "0" and "_b" in name]
        assert len(driven) == engaged
        assert all(name.startswith(cap.lower()) for name in driven)
    line = next(text for text in deck.splitlines() if text.startswith("x_1_CI "))
    ports = dict(zip(list(capfile.PORTS) + capfile.bank_ports(PARTS[1]), line.split()[1:-1]))
    assert (ports["ci_b2"] == "n_1_CI") == (code <= 1)


def test_estimate_follows_the_code_band():
    plan = capfile.read_capacitors(os.path.join(ROOT, "cells", "pbp_caps.spice"))
    f = np.linspace(1000, 5000, 161)
    quiet = np.full_like(f, 1e-30)
    code0 = bench.estimate(plan.capacitors("nom", 0), 27, f, quiet, 0)[1]
    code1 = bench.estimate(plan.capacitors("nom", 1), 27, f, quiet, 1)[1]
    code3 = bench.estimate(plan.capacitors("nom", 3), 27, f, quiet, 3)[1]
    # the same kT/C density over a band 2^(k/2) wider, with the capacitors 2^(-k/2) smaller
    assert 1.15 < code1 / code0 < 1.25
    assert 1.6 < code3 / code0 < 1.9
    # code 3's capacitors judged over code 0's band are far off its passband
    assert bench.estimate(plan.capacitors("nom", 3), 27, f, quiet, 0)[1] > 2 * code3


def test_density_must_cover_the_code_band(tmp_path):
    path = tmp_path / "ota_noise.txt"
    path.write_text("".join(f"{f:.1f} 1e-7\n" for f in np.linspace(1000, 2000, 11)))
    bench.read_density(str(path))
    with pytest.raises(bench.NoiseBenchError, match="not the 3393"):
        bench.read_density(str(path), (3393.6, 4355.1))


def test_density_is_squared_and_band_checked(tmp_path):
    path = tmp_path / "ota_noise.txt"
    f = np.linspace(1000, 2000, 11)
    path.write_text("\n".join(f"{x:.6e} {1e-7:.6e}" for x in f))
    frequency, density = bench.read_density(str(path))
    assert density[0] == pytest.approx(1e-14, rel=1e-9, abs=0)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("\n".join(f"{x:.6e} 1e-7" for x in np.linspace(1300, 2000, 5)))
    with pytest.raises(bench.NoiseBenchError):
        bench.read_density(str(narrow))


def test_garbled_density_fails():
    with pytest.raises(bench.NoiseBenchError):
        bench.read_density(os.path.join(CASES, "garbled_ota_noise.txt"))
    with pytest.raises(bench.NoiseBenchError):
        bench.read_density(os.path.join(CASES, "absent_ota_noise.txt"))


def test_estimate_is_the_power_sum():
    caps = capfile.read_capacitors(os.path.join(ROOT, "cells", "pbp_caps.spice")).capacitors("nom")
    f = np.linspace(1000, 2000, 11)
    quiet = bench.estimate(caps, 27, f, np.full_like(f, 1e-30))
    loud = bench.estimate(caps, 27, f, np.full_like(f, (100e-9) ** 2))
    louder = bench.estimate(caps, 27, f, np.full_like(f, (200e-9) ** 2))
    total, ktc, ota = loud
    assert quiet[0] == pytest.approx(quiet[1], rel=1e-6)
    assert total == pytest.approx(math.hypot(ktc, ota), rel=1e-9)
    # the OTA part scales with its density
    assert louder[2] == pytest.approx(2 * ota, rel=1e-6)
    # kT/C part rises with the square root of absolute temperature
    hot = bench.estimate(caps, 70, f, np.full_like(f, 1e-30))
    assert hot[1] / quiet[1] == pytest.approx(math.sqrt(343.15 / 300.15), rel=1e-6)


# banks that hold charge, read from the biquads' netlist

with open(os.path.join(ROOT, "cells", "pbp_biquad.spice")) as _handle:
    BIQUADS = _handle.read()
PARKED = "xs_ci_p2 ci_b2 vcm bank2_b bank2"
SHORTED = "xs_ci_p2 ci_b2 b_r bank2_b bank2"


def ports_of(biquad):
    return list(capfile.PORTS) + capfile.bank_ports(PARTS[biquad])


def netlist(idle_unit):
    text = BIQUADS.replace(PARKED, idle_unit).replace(SHORTED, idle_unit)
    assert idle_unit in text
    return text


@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_parked_ci_unit_counts_at_every_code(code):
    print(f"CI1 unit parked at vcm while idle, code {code}")
    charged = bench.charged_banks(netlist(PARKED), 1, code, ports_of(1))
    assert "ci_b2" in charged


@pytest.mark.parametrize("code, counted", [(0, True), (1, True), (2, False), (3, False)])
def test_shorted_ci_unit_counts_only_engaged(code, counted):
    print(f"CI1 unit shorted to b_r while idle, code {code}")
    charged = bench.charged_banks(netlist(SHORTED), 1, code, ports_of(1))
    assert ("ci_b2" in charged) == counted


@pytest.mark.parametrize("code, banks", [(0, {1, 2, 3}), (1, {1, 2}), (2, {1}), (3, set())])
def test_ca_and_cb_banks_follow_the_code(code, banks):
    print(f"CA and CB banks of both biquads at code {code}")
    for biquad in (1, 2):
        charged = bench.charged_banks(netlist(SHORTED), biquad, code, ports_of(biquad))
        for cap in ("ca", "cb"):
            assert {int(node[-1]) for node in charged if node.startswith(cap)} == banks


def test_swapped_bank_enables_move_the_charged_bank():
    print("series and shorting gates of CA bank 1 with their enables swapped")
    text = netlist(SHORTED)
    text = text.replace("xs_ca_b1 ca_b1 a_vg bank1 bank1_b", "xs_ca_b1 ca_b1 a_vg bank1_b bank1")
    text = text.replace("xs_ca_p1 ca_b1 va bank1_b bank1", "xs_ca_p1 ca_b1 va bank1 bank1_b")
    assert "ca_b1" not in bench.charged_banks(text, 1, 0, ports_of(1))
    assert "ca_b1" in bench.charged_banks(text, 1, 3, ports_of(1))


def test_deck_measures_an_idle_bank_alone():
    print("a parked CI1 unit measured alone at code 3, CI itself without it")
    deck = bench.capacitor_deck("header.spice", "cells.spice", PARTS, 3, [(1, "ci_b2")])
    line = next(text for text in deck.splitlines() if text.startswith("x_1_ci_b2 "))
    ports = dict(zip(ports_of(1), line.split()[1:-1]))
    assert ports["ci_b2"] == "n_1_ci_b2"
    assert [port for port in ports.values() if port != "0"] == ["n_1_ci_b2"]
    line = next(text for text in deck.splitlines() if text.startswith("x_1_CI "))
    ports = dict(zip(ports_of(1), line.split()[1:-1]))
    assert ports["ci_b2"] == "0"
    assert "print idle_1_ci_b2" in deck and "i(v_1_ci_b2)" in deck
    with pytest.raises(bench.NoiseBenchError, match="no bank node ci_b2"):
        bench.capacitor_deck("header.spice", "cells.spice", PARTS, 3, [(2, "ci_b2")])


def test_idle_units_read_back_and_sum_per_capacitor():
    print("two idle banks of CA and one of CI, read back per capacitor")
    text = "idle_1_ci_b2 = 2.000000e-13\nidle_2_ca_b1 = 1.000000e-13\nidle_2_ca_b2 = 3.000000e-13\n"
    units = bench.read_idle(text, [(1, "ci_b2"), (2, "ca_b1"), (2, "ca_b2")])
    assert units[1] == {"CI": pytest.approx(2e-13, rel=1e-9)}
    assert units[2] == {"CA": pytest.approx(4e-13, rel=1e-9)}
    with pytest.raises(bench.NoiseBenchError, match="no measured capacitance for the idle bank ci_b2"):
        bench.read_idle("idle_2_ca_b1 = 1e-13\n", [(1, "ci_b2")])
    with pytest.raises(bench.NoiseBenchError, match="measures"):
        bench.read_idle("idle_1_ci_b2 = 0.0\n", [(1, "ci_b2")])


def test_idle_unit_raises_the_noise_and_not_the_gain():
    print("an idle CI1 unit as large as CI1 doubles CI1's kT/C share of B1 and leaves the gain")
    caps = capfile.read_capacitors(os.path.join(ROOT, "cells", "pbp_caps.spice")).capacitors("nom", 0)
    idle = {1: {"CI": caps[1]["CI"]}}
    plain = noise_measure.ktc_noise(caps, 27.0)
    counted = noise_measure.ktc_noise(caps, 27.0, idle=idle)
    ratios = [caps[1][cap] / caps[1]["CB"] for cap in ("CC", "CI", "CQ")]
    expected = (sum(ratios) + ratios[1]) / sum(ratios)
    assert counted.per_integrator["B1"] / plain.per_integrator["B1"] == pytest.approx(expected, rel=1e-9)
    assert counted.per_integrator["A1"] == pytest.approx(plain.per_integrator["A1"], rel=1e-12)
    assert counted.centre_gain == pytest.approx(plain.centre_gain, rel=1e-12)
    assert counted.input_referred > plain.input_referred
    frequency = np.array([100.0, 10e3])
    density = np.array([1e-14, 1e-14])
    total, _, ota = bench.estimate(caps, 27.0, frequency, density)
    total_idle, _, ota_idle = bench.estimate(caps, 27.0, frequency, density, idle=idle)
    assert total_idle > total and ota_idle > ota
    with pytest.raises(ValueError, match="unknown capacitors"):
        noise_measure.switched_ratios(caps, {1: {"CX": 1e-13}})


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("xs_ca_b1 ca_b1 a_vg bank1 bank1_b vdd vss", "xs_ca_b1 ca_b1 a_vg bank1 vdd vss"),
     "takes 6 nodes"),
    (lambda text: text.replace(".ends pbp_biquad1", ""), "opens inside"),
    (lambda text: text.replace(".subckt pbp_biquad2", ".subckt pbp_other2"), "defines no pbp_biquad2"),
    (lambda text: text.replace("pbp_caps1\n", "pbp_capsX\n"), "holds no pbp_caps1"),
])
def test_garbled_biquad_netlist_fails(edit, message):
    print(f"garbled biquad netlist: {message}")
    text = edit(netlist(SHORTED))
    with pytest.raises(bench.NoiseBenchError, match=message):
        for biquad in (1, 2):
            bench.charged_banks(text, biquad, 0, ports_of(biquad))
