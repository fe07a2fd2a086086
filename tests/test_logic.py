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
    print("bench log with two failures in 39286 checks over 9 wakes")
    assert logic.read_bench(case("logic_bench_known.txt")) == (2, 39286, 9)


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


def test_bench_without_checks_fails():
    print("a bench that made no check")
    text = case("logic_bench_known.txt").replace("checks = 39286", "checks = 0")
    with pytest.raises(logic.LogicError, match="0 checks"):
        logic.read_bench(text)


def test_bench_repeated_figure_fails():
    print("bench_failures printed twice")
    text = case("logic_bench_known.txt") + "bench_failures = 0\n"
    with pytest.raises(logic.LogicError, match="printed 2 times"):
        logic.read_bench(text)


def test_reset_clean_known_answer():
    print("reset test with every output known and six flip-flops")
    assert logic.read_reset(case("logic_reset_clean.txt")) == (0, 0, 15, 6)


def test_reset_counts_x_and_z_outputs():
    print("rst reads x and rst_b reads z after reset")
    text = case("logic_reset_unknowns.txt")
    assert logic.count_unknowns(text) == ["rst", "rst_b"]
    assert logic.read_reset(text) == (2, 7, 15, 6)


def test_reset_count_must_match_outputs():
    print("reset_unknowns printed as 0 with two unknown outputs, and as 1 with none")
    with pytest.raises(logic.LogicError, match="2 outputs read x or z"):
        logic.read_reset(case("logic_reset_unknowns.txt").replace("reset_unknowns = 2", "reset_unknowns = 0"))
    with pytest.raises(logic.LogicError, match="0 outputs read x or z"):
        logic.read_reset(case("logic_reset_clean.txt").replace("reset_unknowns = 0", "reset_unknowns = 1"))


def test_reset_garbled_output_fails():
    print("an output that reads '0?'")
    with pytest.raises(logic.LogicError, match="clk_en reads"):
        logic.read_reset(case("logic_reset_garbled.txt"))


def test_reset_missing_output_fails():
    print("clk_gated left out of the listing")
    text = case("logic_reset_clean.txt").replace("output clk_gated = 0\n", "")
    with pytest.raises(logic.LogicError, match="clk_gated is printed 0 times"):
        logic.read_reset(text)


def test_reset_missing_figure_fails():
    print("reset test cut off before reset_unknowns")
    text = case("logic_reset_clean.txt").replace("reset_unknowns = 0\n", "")
    with pytest.raises(logic.LogicError, match="ended early"):
        logic.read_reset(text)


def test_reset_known_flip_flop_at_start_fails():
    print("one flip-flop already 0 at time 0")
    text = case("logic_reset_clean.txt").replace("flop _19_ sky130_fd_sc_hd__dfrtp_1 Q = x",
                                                 "flop _19_ sky130_fd_sc_hd__dfrtp_1 Q = 0")
    with pytest.raises(logic.LogicError, match="_19_ are known at time 0"):
        logic.read_reset(text)


def test_flop_listing_names_every_flip_flop():
    print("two flip-flops and a latch among gates, one with an escaped name")
    netlist = """
  sky130_fd_sc_hd__and2_0 _09_ (.A(en), .B(clk), .X(clk_gated));
  sky130_fd_sc_hd__dfrtp_1 _17_ (.CLK(clk_gated), .D(a), .Q(b), .RESET_B(en));
  sky130_fd_sc_hd__dfstp_1 \\rst_reg (.CLK(clk_gated), .D(c), .Q(rst), .SET_B(en));
  sky130_fd_sc_hd__dlxtp_1 _30_ (.D(d), .GATE(g), .Q(e));
"""
    listing, count = logic.flop_listing(netlist, "netlist.v")
    assert count == 3
    assert "dut._17_.Q" in listing
    assert "dut.\\rst_reg .Q" in listing
    assert "dut._30_.Q" in listing
    assert "_09_" not in listing


def test_flop_listing_without_flip_flops_fails():
    print("a netlist of gates alone")
    with pytest.raises(logic.LogicError, match="no flip-flop"):
        logic.flop_listing("  sky130_fd_sc_hd__clkinv_1 _08_ (.A(en), .Y(pd));\n", "netlist.v")
