"""Bank plate coupling tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import bank_coupling  # noqa: E402


# reading the extracted netlist

def test_pairs_known_answer():
    pairs = bank_coupling.read_couplings(CASES / "bank_coupling.spice")
    assert pairs[("ca_b1", "va")] == pytest.approx(40e-15)
    assert pairs[("b_vg", "ca_b1")] == pytest.approx(4.5e-15)
    assert pairs[("ca_b3", "cb_b2")] == pytest.approx(750e-15)
    assert pairs[("bank2", "ca_b2")] == pytest.approx(2e-15)
    assert pairs[("out", "va")] == pytest.approx(300e-15)
    assert ("ca_b2", "ca_b2") not in pairs
    assert len(pairs) == 8


def test_other_subcircuit_is_not_read():
    pairs = bank_coupling.read_couplings(CASES / "bank_coupling.spice", "other")
    assert pairs == {("b_vg", "ca_b1"): pytest.approx(1e-12)}


@pytest.mark.parametrize("text, farads", [("3.5e-15", 3.5e-15), ("3.5f", 3.5e-15), ("2p", 2e-12),
                                          ("1.5pF", 1.5e-12), ("4meg", 4e6), ("7m", 7e-3)])
def test_value_suffixes(text, farads):
    assert bank_coupling.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("name", ["bank_coupling_garbled.spice", "bank_coupling_unended.spice",
                                  "bank_coupling_short.spice", "no_such_file.spice"])
def test_garbled_or_missing_fails(name):
    with pytest.raises(ValueError):
        bank_coupling.read_couplings(CASES / name)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        bank_coupling.read_couplings(CASES / "bank_coupling.spice", "pbp_biquad2")


def test_empty_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt pbp_biquad1 vdd vss\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n.ends\n")
    with pytest.raises(ValueError):
        bank_coupling.read_couplings(path)


# sorting and the worst pair

def test_kinds():
    assert bank_coupling.classify("ca_b2", "va") == "own"
    assert bank_coupling.classify("cb_b2", "va") == "signal"
    assert bank_coupling.classify("cb_b2", "out") == "own"
    assert bank_coupling.classify("ca_b1", "out") == "signal"
    assert bank_coupling.classify("ca_b1", "bank1_b") == "static"
    assert bank_coupling.classify("ca_b1", "a_vg") == "signal"


def test_rows_known_answer():
    rows = bank_coupling.plate_rows(bank_coupling.read_couplings(CASES / "bank_coupling.spice"))
    assert [(row[0], row[1], row[3]) for row in rows] == [
        ("ca_b3", "cb_b2", "signal"), ("cb_b1", "vss", "static"), ("ca_b1", "va", "own"),
        ("cb_b1", "out", "own"), ("cb_b3", "a_vg", "signal"), ("ca_b1", "b_vg", "signal"),
        ("ca_b2", "bank2", "static")]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_signal_either_order(order):
    rows = [("ca_b1", "a_vg", 4e-15, "signal"), ("cb_b2", "va", 6e-15, "signal"),
            ("ca_b1", "va", 40e-15, "own"), ("cb_b1", "vss", 90e-15, "static")]
    assert bank_coupling.worst_signal(rows[::order])[:3] == ("cb_b2", "va", 6e-15)


def test_worst_signal_none():
    assert bank_coupling.worst_signal([("ca_b1", "va", 40e-15, "own")]) is None


# the command

def test_main_limit(capsys):
    assert bank_coupling.main([str(CASES / "bank_coupling.spice"), "--limit", "800"]) == 0
    assert "worst signal pair: ca_b3 - cb_b2 750.00 fF" in capsys.readouterr().out
    assert bank_coupling.main([str(CASES / "bank_coupling.spice"), "--limit", "700"]) == 1


def test_main_garbled_fails():
    assert bank_coupling.main([str(CASES / "bank_coupling_garbled.spice")]) == 2
    assert bank_coupling.main([str(CASES / "bank_coupling.spice"), "--subckt", "pbp_biquad2"]) == 2
