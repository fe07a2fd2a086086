"""Deck assembly of the command benches."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import decks  # noqa: E402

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
    assert decks.subckt_names(NETLIST) == {"pbp_one", "pbp_two"}


def test_strip_subckts_drops_only_the_named():
    text = decks.strip_subckts(NETLIST, ["PBP_TWO"])
    assert ".subckt pbp_one" in text
    assert "pbp_two" not in text.lower()
    assert "c1 a b 1p" not in text
    assert "xkeep a b pbp_three" in text


def test_strip_subckts_keeps_all_without_names():
    assert decks.strip_subckts(NETLIST, []).splitlines() == NETLIST.splitlines()


def test_strip_subckts_unterminated_fails():
    with pytest.raises(decks.DeckError):
        decks.strip_subckts(".subckt pbp_one a b\nr1 a b 1k\n", ["pbp_one"])


def test_inline_includes_reads_nested_files_and_root(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt pbp_two a b\nc1 a b 1p\n.ends\nr9 x y 1\n")
    (tmp_path / "outer.spice").write_text(".include inner.spice\n.subckt pbp_four a\n.ends\n")
    deck = ".include outer.spice\nvsim a 0 1\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n"
    text = decks.inline_includes(deck, str(tmp_path), "/project", {"pbp_two"})
    assert "r9 x y 1" in text
    assert "pbp_two" not in text
    assert ".subckt pbp_four a" in text
    assert '"/project/x.vvp"' in text
    assert ".include" not in text


def test_inline_includes_missing_file_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.inline_includes(".include nowhere.spice\n", str(tmp_path), str(tmp_path), set())


def test_transistor_deck_keeps_title_first(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    deck = tmp_path / "gain.sp"
    deck.write_text("potbandpass gain\n.include cells.spice\nvin in 0 1\n")
    text = decks.bench_deck("/h/header.spice", str(netlist), str(tmp_path), str(deck))
    lines = text.splitlines()
    assert lines[0] == "potbandpass gain"
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == f".include {netlist}"
    assert "r1 a b 1k" not in text
    assert "vin in 0 1" in text


def test_transistor_deck_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(decks.DeckError):
        decks.bench_deck("h", str(netlist), str(tmp_path), str(netlist))


def test_bench_deck_puts_extra_cells_first_and_drops_their_copies(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    (tmp_path / "local.spice").write_text(".subckt pbp_extra a\nr7 a 0 7\n.ends\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("bench\n.include local.spice\nxuse n pbp_extra\n")
    extra = ".subckt pbp_extra a\nr8 a 0 8\n.ends\n"
    text = decks.bench_deck("h", str(netlist), str(tmp_path), str(deck), extra)
    assert "r8 a 0 8" in text
    assert "r7 a 0 7" not in text
    assert text.index("r8 a 0 8") < text.index("xuse n pbp_extra")


def test_subckt_body_returns_one_cell():
    lines = decks.subckt_body(NETLIST, "PBP_TWO")
    assert lines[0].lower().startswith(".subckt pbp_two")
    assert lines[-1].upper() == ".ENDS"
    assert "r1 a b 1k" not in lines


def test_subckt_body_missing_or_open_fails():
    with pytest.raises(decks.DeckError):
        decks.subckt_body(NETLIST, "pbp_nine")
    with pytest.raises(decks.DeckError):
        decks.subckt_body(".subckt pbp_one a\nr1 a 0 1\n", "pbp_one")


@pytest.mark.parametrize("text, code", [(None, 0), ("0", 0), ("3", 3), ("3.0", 3), ("1.0", 1)])
def test_code_from_environment(text, code):
    environment = {} if text is None else {"SIGNOFF_FSEL": text}
    assert decks.code_from_environment(environment) == code


@pytest.mark.parametrize("text", ["4", "-1", "1.5", "three", ""])
def test_code_from_environment_fails(text):
    with pytest.raises(decks.DeckError, match="not a code 0 to 3"):
        decks.code_from_environment({"SIGNOFF_FSEL": text})


EXTRACTED = """* pbp_biquad1, extracted by the project
.subckt pbp_biquad1 vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 nf=2
X1 in out sky130_fd_pr__cap_mim_m3_1 l=4 w=4 m=4 mf=4
Cw0 in out 1.2e-15
.ends
.subckt pbp_biquad2 vdd vss in out
xota vdd vss in out pbp_ota
xcaps in out pbp_caps2
.ends
.subckt pbp_biquad3 vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_extracted_cells_pass_and_schematics_stop(tmp_path):
    print("an extracted biquad passes, a schematic one and one without wiring stop")
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    decks.require_extracted(str(path), ["pbp_biquad1"])
    with pytest.raises(decks.DeckError, match="pbp_biquad2 .* not an extraction: xota is a pbp_ota"):
        decks.require_extracted(str(path), ["pbp_biquad1", "pbp_biquad2"])
    with pytest.raises(decks.DeckError, match="1 kit devices, 0 wiring capacitors"):
        decks.require_extracted(str(path), ["pbp_biquad3"])


def test_extracted_cell_missing_or_netlist_unreadable_stops(tmp_path):
    print("a cell that the netlist lacks, then a netlist that does not exist")
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    with pytest.raises(decks.DeckError, match="pbp_clkgen is not defined"):
        decks.require_extracted(str(path), ["pbp_clkgen"])
    with pytest.raises(decks.DeckError, match="cannot read the netlist"):
        decks.require_extracted(str(tmp_path / "none.spice"), ["pbp_biquad1"])
