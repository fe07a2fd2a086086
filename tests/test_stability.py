"""Loop probes of the stability bench on the extracted biquads."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import stability  # noqa: E402

PORTS = "vdd vss vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
EXTRACTED = f"""* pbp_biquad1, extracted by Magic
.subckt pbp_biquad1 {PORTS}
X0 b_vg out sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 a_vg va sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 xcore_xota_a_fb a_vg xcore_xota_a_tail vss {NFET} w=5 l=2
X3 xcore_xota_a_tail a_vg xcore_xota_a_fb vss {NFET} w=5 l=2
X4 xcore_xota_a_fa vcm xcore_xota_a_tail vss {NFET} w=5 l=2
X5 xcore_xota_b_fb b_vg xcore_xota_b_tail vss {NFET}
+ w=5 l=2
X6 xcore_xota_b_tail b_vg xcore_xota_b_fb vss {NFET} w=5 l=2
X7 b_vg rst out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 a_vg rst va vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a_vg vss 1.2e-15
.ends
"""


def probe(text=EXTRACTED, biquad=1):
    return stability.probe_biquad(text, biquad)


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_inverting_fingers_move_to_their_own_ports():
    text = probe()
    header = text.splitlines()[1].split()
    assert header[:2] == [".subckt", "stab_biquad1"]
    assert header[2:] == PORTS.split() + ["a_vg", "a_inn", "va", "b_vg", "b_inn"]
    assert device(text, "X2")[2] == "a_inn"
    assert device(text, "X3")[2] == "a_inn"
    assert device(text, "X5")[2] == "b_inn"
    assert device(text, "X6")[2] == "b_inn"
    assert "(2 fingers each)" in text.splitlines()[0]


def test_other_devices_and_wiring_stay():
    text = probe()
    assert device(text, "X4")[2] == "vcm"
    assert device(text, "X7")[1:4] == ["b_vg", "rst", "out"]
    assert device(text, "X8")[1:4] == ["a_vg", "rst", "va"]
    assert "C0 a_vg vss 1.2e-15" in text
    assert text.rstrip().endswith(".ends stab_biquad1")


def test_finger_of_one_ota_on_the_other_summing_node_fails():
    with pytest.raises(stability.StabilityError):
        probe(EXTRACTED.replace("X5 xcore_xota_b_fb b_vg", "X5 xcore_xota_b_fb a_vg"))


def test_gate_on_summing_node_outside_the_pair_fails():
    with pytest.raises(stability.StabilityError):
        probe(EXTRACTED.replace("X8 a_vg rst va", "X8 va a_vg vss"))


def test_unequal_finger_counts_fail():
    with pytest.raises(stability.StabilityError):
        probe(EXTRACTED.replace("X6 xcore_xota_b_tail b_vg", "X6 xcore_xota_b_tail vss"))


def test_missing_inverting_input_fails():
    text = EXTRACTED.replace("a_vg xcore_xota_a_tail", "vss xcore_xota_a_tail").replace(
        "a_vg xcore_xota_a_fb", "vss xcore_xota_a_fb")
    with pytest.raises(stability.StabilityError):
        probe(text)


def test_missing_biquad_fails():
    with pytest.raises(Exception):
        probe(EXTRACTED.replace("pbp_biquad1", "pbp_other"))


def test_schematic_biquad_takes_the_core():
    schematic = f""".subckt pbp_biquad1 {PORTS}
xcore vdd vss vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ a_vg a_vg va cf_r cf_l b_vg b_vg b_r cc_l ci_l cq_l pbp_biquad_core
xcaps a_vg va cf_r cf_l b_vg out b_r cc_l ci_l cq_l pbp_caps1
.ends pbp_biquad1
"""
    text = probe(schematic)
    assert "pbp_biquad_core" in text
    assert "a_vg a_inn va cf_r cf_l b_vg b_inn" in text


def test_biquad_2_probe_takes_its_own_subcircuit():
    print("biquad 2 extracted and as schematic, each probed under its own name")
    both = EXTRACTED + EXTRACTED.replace("pbp_biquad1", "pbp_biquad2")
    first, second = probe(both, 1), probe(both, 2)
    assert first.splitlines()[1].split()[1] == "stab_biquad1" and "(2 fingers each)" in first
    assert second.rstrip().endswith(".ends stab_biquad2")
    with pytest.raises(stability.StabilityError):
        probe(EXTRACTED.replace("pbp_biquad1", "pbp_biquad2").replace("X3 xcore_xota_a_tail a_vg", "X3 xcore_xota_a_tail vss"), 2)
    schematic = """.subckt pbp_biquad2 vdd vss
xcore vdd vss pbp_biquad_core
.ends pbp_biquad2
"""
    text = probe(schematic, 2)
    assert "pbp_caps2" in text and ".subckt stab_biquad2" in text and "pbp_caps1" not in text


LOG = """pm_int_a1 = 8.684900e+01
fc_int_a1           =  3.769800e+05
ph_int_a1 = -9.315100e+01
pm_deg = 86.849
pm_deg = 71.41
pm_deg = 90.7
ugbw_khz = 250.52
"""


def test_read_margins_known_answer():
    values, margins = stability.read_margins(LOG)
    assert margins == [86.849, 71.41, 90.7]
    assert values["fc_int_a1"] == pytest.approx(376980.0)
    assert values["pm_int_a1"] == pytest.approx(86.849)
    assert values["ugbw_khz"] == pytest.approx(250.52)


@pytest.mark.parametrize("log", [
    LOG.replace("pm_deg = 90.7\n", ""),
    LOG.replace("ugbw_khz = 250.52\n", ""),
    LOG.replace("pm_deg = 71.41", "pm_deg = nan"),
    LOG.replace("pm_deg = 71.41", "pm_deg = garbled"),
    "",
])
def test_read_margins_missing_or_garbled_fails(log):
    with pytest.raises(stability.StabilityError):
        stability.read_margins(log)


def test_code_deck_sets_the_code_once():
    deck = "title\n.param stab_code=0\nvbank1 bank1 0 {stab_code <= 2 ? vdd : 0}\n"
    assert ".param stab_code=3" in stability.code_deck(deck, 3)
    assert ".param stab_code=0" not in stability.code_deck(deck, 3)
    with pytest.raises(stability.StabilityError, match="exactly once"):
        stability.code_deck("title\n", 3)
    with pytest.raises(stability.StabilityError, match="exactly once"):
        stability.code_deck(deck + ".param stab_code=0\n", 3)


def test_committed_deck_has_its_code_line():
    with open(stability.DECK) as handle:
        text = handle.read()
    assert text.count(".param stab_code=0") == 1
    assert "{stab_code <= 2 ? vdd : 0}" in text
