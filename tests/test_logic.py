"""Control logic bench parsing against logs with known answers"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_bench_known_answer():
    print("bench log with two failures in 406644 checks, 9 wakes, 48 code changes, 27 tone checks, "
          "48 changes around the release and 400 walk steps")
    assert logic.read_bench(case("logic_bench_known.txt")) == (2, 406644, 9, 48, 27, 48, 400)


def test_bench_ended_early_fails():
    print("bench log cut off before its summary")
    with pytest.raises(logic.LogicError, match="ended early"):
        logic.read_bench(case("logic_bench_early.txt"))


def test_bench_garbled_count_fails():
    print("bench_failures followed by text")
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.read_bench(case("logic_bench_garbled.txt"))


def test_bench_negative_count_fails():
    print("bench_failures below zero")
    text = case("logic_bench_known.txt").replace("bench_failures = 2", "bench_failures = -2")
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.read_bench(text)


def test_bench_failure_lines_must_match_count():
    print("one FAIL line more than the count, then one less")
    text = case("logic_bench_known.txt")
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        logic.read_bench(text + "FAIL at 1.000 us: pd is 1, expected 0\n")
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        logic.read_bench(text.replace("bench_failures = 2", "bench_failures = 3"))


def test_bench_failures_past_the_printed_ones():
    print("250 failures with the first 200 printed and the note, then without the note")
    text = case("logic_bench_known.txt")
    lines = "".join(f"FAIL at {index}.000 us: rst is 0, expected 1\n" for index in range(198))
    many = text.replace("bench_failures = 2", "bench_failures = 250") + lines
    noted = many + "further failures are counted without being printed\n"
    assert logic.read_bench(noted)[0] == 250
    with pytest.raises(logic.LogicError, match="note on unprinted failures is missing"):
        logic.read_bench(many)
    with pytest.raises(logic.LogicError, match="note on unprinted failures is out of place"):
        logic.read_bench(text + "further failures are counted without being printed\n")
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        logic.read_bench(noted.replace("FAIL at 5.000 us", "fail at 5.000 us"))


def test_bench_without_checks_fails():
    print("a bench that made no check")
    text = case("logic_bench_known.txt").replace("\nchecks = 406644", "\nchecks = 0")
    with pytest.raises(logic.LogicError, match="0 checks"):
        logic.read_bench(text)


@pytest.mark.parametrize("name, words", [("code_changes", "code changes"), ("tone_checks", "tone checks"),
                                         ("release_changes", "changes around the release"),
                                         ("walk_steps", "walk steps")])
def test_bench_without_code_or_tone_checks_fails(name, words):
    print(f"a bench that printed {name} = 0, then none at all")
    text = case("logic_bench_known.txt")
    count = logic.figure(text, name)
    with pytest.raises(logic.LogicError, match=f"0 {words}"):
        logic.read_bench(text.replace(f"{name} = {count}", f"{name} = 0"))
    with pytest.raises(logic.LogicError, match="ended early"):
        logic.read_bench(text.replace(f"{name} = {count}\n", ""))


def test_bench_repeated_figure_fails():
    print("bench_failures printed twice")
    text = case("logic_bench_known.txt") + "bench_failures = 0\n"
    with pytest.raises(logic.LogicError, match="printed 2 times"):
        logic.read_bench(text)


def test_reset_clean_known_answer():
    print("reset test with every output known with en low, eight unknown with en high, twelve flip-flops")
    assert logic.read_reset(case("logic_reset_clean.txt")) == (0, 8, 0, 63, 12)


def test_reset_counts_x_and_z_outputs():
    print("rst reads x and rst_b reads z after reset")
    text = case("logic_reset_unknowns.txt")
    assert logic.count_unknowns(text, "outputs with en low") == ["rst", "rst_b"]
    assert logic.read_reset(text) == (2, 8, 5, 63, 12)


def test_reset_en_high_counted_apart():
    print("the en-high copy lists rst, rst_b and the six bank enables, none of which count in reset_unknowns")
    text = case("logic_reset_clean.txt")
    assert logic.count_unknowns(text, "outputs with en high from time 0") == [
        "rst", "rst_b", "bank1", "bank1_b", "bank2", "bank2_b", "bank3", "bank3_b"]
    cleared = text.replace("output rst = x", "output rst = 1").replace("en_high_unknowns = 8", "en_high_unknowns = 7")
    assert logic.read_reset(cleared)[:2] == (0, 7)


def test_reset_count_must_match_outputs():
    print("reset_unknowns printed as 0 with two unknown outputs, and as 1 with none")
    with pytest.raises(logic.LogicError, match="2 outputs read x or z"):
        logic.read_reset(case("logic_reset_unknowns.txt").replace("reset_unknowns = 2", "reset_unknowns = 0"))
    with pytest.raises(logic.LogicError, match="0 outputs read x or z"):
        logic.read_reset(case("logic_reset_clean.txt").replace("reset_unknowns = 0", "reset_unknowns = 1"))


def test_en_high_count_must_match_outputs():
    print("en_high_unknowns printed as 0 and as 9 with eight unknown outputs")
    for printed in (0, 9):
        with pytest.raises(logic.LogicError, match="8 outputs read x or z under 'outputs with en high"):
            logic.read_reset(case("logic_reset_clean.txt").replace("en_high_unknowns = 8",
                                                                   f"en_high_unknowns = {printed}"))


def test_reset_garbled_output_fails():
    print("an output that reads '0?'")
    with pytest.raises(logic.LogicError, match="clk_en reads"):
        logic.read_reset(case("logic_reset_garbled.txt"))


def test_reset_missing_output_fails():
    print("clk_gated left out of the en-low listing, then bank3_b out of the en-high listing")
    text = case("logic_reset_clean.txt").replace("output clk_gated = 0\n", "", 1)
    with pytest.raises(logic.LogicError, match="clk_gated is printed 0 times"):
        logic.read_reset(text)
    text = case("logic_reset_clean.txt").replace("output bank3_b = x\n", "")
    with pytest.raises(logic.LogicError, match="bank3_b is printed 0 times under 'outputs with en high"):
        logic.read_reset(text)


def test_reset_missing_section_fails():
    print("the en-high copy never printed")
    text = case("logic_reset_clean.txt").replace("outputs with en high from time 0:", "outputs with en high:")
    with pytest.raises(logic.LogicError, match="no 'outputs with en high from time 0:' section"):
        logic.read_reset(text)


def test_reset_missing_figure_fails():
    print("reset test cut off before reset_unknowns, then before en_high_unknowns")
    text = case("logic_reset_clean.txt")
    for line in ("reset_unknowns = 0\n", "en_high_unknowns = 8\n"):
        with pytest.raises(logic.LogicError, match="ended early"):
            logic.read_reset(text.replace(line, ""))


def test_reset_known_flip_flop_at_start_fails():
    print("one flip-flop already 0 at time 0")
    text = case("logic_reset_clean.txt").replace("flop _44_ sky130_fd_sc_hd__dfrtp_1 Q = x",
                                                 "flop _44_ sky130_fd_sc_hd__dfrtp_1 Q = 0", 1)
    with pytest.raises(logic.LogicError, match="_44_ are known at time 0"):
        logic.read_reset(text)


def test_flop_listing_names_every_flip_flop():
    print("two flip-flops and a latch among gates, one with an escaped name, in both copies")
    netlist = """
  sky130_fd_sc_hd__and2_0 _09_ (.A(en), .B(clk), .X(clk_gated));
  sky130_fd_sc_hd__dfrtp_1 _17_ (.CLK(clk_gated), .D(a), .Q(b), .RESET_B(en));
  sky130_fd_sc_hd__dfstp_1 \\rst_reg (.CLK(clk_gated), .D(c), .Q(rst), .SET_B(en));
  sky130_fd_sc_hd__dlxtp_1 _30_ (.D(d), .GATE(g), .Q(e));
"""
    listing, count = logic.flop_listing(netlist, "netlist.v")
    assert count == 3
    assert "task show_flops;" in listing and "task show_flops_en_high;" in listing
    for copy in ("dut", "dut_en_high"):
        assert f", {copy}._17_.Q);" in listing
        assert f", {copy}.\\rst_reg .Q);" in listing
        assert f", {copy}._30_.Q);" in listing
    assert listing.count("$display") == 6
    assert "_09_" not in listing


def test_flop_listing_without_flip_flops_fails():
    print("a netlist of gates alone")
    with pytest.raises(logic.LogicError, match="no flip-flop"):
        logic.flop_listing("  sky130_fd_sc_hd__clkinv_1 _08_ (.A(en), .Y(pd));\n", "netlist.v")
