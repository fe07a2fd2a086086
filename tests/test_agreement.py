"""Deck assembly and difference of the agreement bench."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import agreement  # noqa: E402

NETLIST = """* two cells
.subckt pbp_one a b
r1 a b 1k
.ends pbp_one
.SUBCKT pbp_two a b
c1 a b 1p
.ENDS
xkeep a b pbp_three
"""


def test_subckt_names_case_insensitive():
    assert agreement.subckt_names(NETLIST) == {"pbp_one", "pbp_two"}


def test_strip_subckts_drops_only_the_named():
    text = agreement.strip_subckts(NETLIST, ["PBP_TWO"])
    assert ".subckt pbp_one" in text
    assert "pbp_two" not in text.lower()
    assert "c1 a b 1p" not in text
    assert "xkeep a b pbp_three" in text


def test_strip_subckts_keeps_all_without_names():
    assert agreement.strip_subckts(NETLIST, []).splitlines() == NETLIST.splitlines()


def test_strip_subckts_unterminated_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.strip_subckts(".subckt pbp_one a b\nr1 a b 1k\n", ["pbp_one"])


def test_inline_includes_reads_nested_files_and_root(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt pbp_two a b\nc1 a b 1p\n.ends\nr9 x y 1\n")
    (tmp_path / "outer.spice").write_text(".include inner.spice\n.subckt pbp_four a\n.ends\n")
    deck = ".include outer.spice\nvsim a 0 1\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n"
    text = agreement.inline_includes(deck, str(tmp_path), "/project", {"pbp_two"})
    assert "r9 x y 1" in text
    assert "pbp_two" not in text
    assert ".subckt pbp_four a" in text
    assert '"/project/x.vvp"' in text
    assert ".include" not in text


def test_inline_includes_missing_file_fails(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.inline_includes(".include nowhere.spice\n", str(tmp_path), str(tmp_path), set())


def test_transistor_deck_keeps_title_first(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    deck = tmp_path / "gain.sp"
    deck.write_text("potbandpass gain\n.include cells.spice\nvin in 0 1\n")
    text = agreement.transistor_deck("/h/header.spice", str(netlist), str(tmp_path), str(deck))
    lines = text.splitlines()
    assert lines[0] == "potbandpass gain"
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == f".include {netlist}"
    assert "r1 a b 1k" not in text
    assert "vin in 0 1" in text


def test_transistor_deck_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(agreement.AgreementError):
        agreement.transistor_deck("h", str(netlist), str(tmp_path))


def test_gain_error_is_absolute_in_both_orders():
    assert agreement.gain_error_db(0.30, -0.10) == pytest.approx(0.40)
    assert agreement.gain_error_db(-0.10, 0.30) == pytest.approx(0.40)
    assert agreement.gain_error_db(6.0, 3.0) == pytest.approx(3.0)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None])
def test_gain_error_rejects_non_numbers(bad):
    with pytest.raises(agreement.AgreementError):
        agreement.gain_error_db(bad, 0.0)
    with pytest.raises(agreement.AgreementError):
        agreement.gain_error_db(0.0, bad)
