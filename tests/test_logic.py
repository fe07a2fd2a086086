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
    print("reset test with every output known with en low, twelve flip-flops, 128 of 16384 en-high starts unreset")
    assert logic.read_reset(case("logic_reset_clean.txt")) == (0, 0, 63, 12, 16384, 128)


def test_reset_counts_x_and_z_outputs():
    print("rst reads x and rst_b reads z after reset")
    text = case("logic_reset_unknowns.txt")
    assert logic.count_unknowns(text, "outputs with en low") == ["rst", "rst_b"]
    assert logic.read_reset(text) == (2, 5, 63, 12, 16384, 128)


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
    print("clk_gated left out of the en-low listing")
    text = case("logic_reset_clean.txt").replace("output clk_gated = 0\n", "", 1)
    with pytest.raises(logic.LogicError, match="clk_gated is printed 0 times"):
        logic.read_reset(text)


def test_reset_missing_section_fails():
    print("the en-low outputs never printed")
    text = case("logic_reset_clean.txt").replace("outputs with en low:", "outputs:")
    with pytest.raises(logic.LogicError, match="no 'outputs with en low:' section"):
        logic.read_reset(text)


def test_reset_missing_figure_fails():
    print("reset test cut off before each of its figures in turn")
    text = case("logic_reset_clean.txt")
    for line in ("reset_unknowns = 0\n", "en_high_flops = 12\n", "en_high_starts = 16384\n",
                 "en_high_load_failures = 0\n", "en_high_unknown_samples = 0\n", "en_high_unreset_starts = 128\n"):
        with pytest.raises(logic.LogicError, match="ended early"):
            logic.read_reset(text.replace(line, ""))


def test_reset_known_flip_flop_at_start_fails():
    print("one flip-flop already 0 at time 0")
    text = case("logic_reset_clean.txt").replace("flop _44_ sky130_fd_sc_hd__dfrtp_1 Q = x",
                                                 "flop _44_ sky130_fd_sc_hd__dfrtp_1 Q = 0", 1)
    with pytest.raises(logic.LogicError, match="_44_ are known at time 0"):
        logic.read_reset(text)


def test_enumeration_known_answer():
    print("128 unreset starts listed, all with rst low and the code in the register and both synchroniser stages")
    starts, unreset, listed = logic.read_enumeration(case("logic_reset_clean.txt"), 12)
    assert (starts, unreset, len(listed)) == (16384, 128, 128)
    for code, state in listed:
        bits = state[::-1]
        code = int(code)
        assert bits[3] == "0"
        for low, high in ((4, 5), (8, 9), (10, 11)):
            assert int(bits[high] + bits[low], 2) == code


def test_enumeration_garbled_figure_fails():
    print("en_high_unreset_starts followed by text, then below zero")
    text = case("logic_reset_clean.txt")
    for garbled in ("en_high_unreset_starts = 128 starts", "en_high_unreset_starts = -128"):
        with pytest.raises(logic.LogicError, match="not a count"):
            logic.read_reset(text.replace("en_high_unreset_starts = 128", garbled))


def test_enumeration_count_must_match_listing():
    print("en_high_unreset_starts printed as 127 and 129 with 128 listed, then one listed start garbled")
    text = case("logic_reset_clean.txt")
    for printed in (127, 129):
        with pytest.raises(logic.LogicError, match="128 distinct starts are listed"):
            logic.read_reset(text.replace("en_high_unreset_starts = 128", f"en_high_unreset_starts = {printed}"))
    first = next(line for line in text.splitlines() if line.startswith("unreset "))
    with pytest.raises(logic.LogicError):
        logic.read_reset(text.replace(first, first.replace("state ", "state x"), 1))


@pytest.mark.parametrize("starts", [16383, 8192, 65536, 0])
def test_enumeration_wrong_total_fails(starts):
    print(f"en_high_starts = {starts} with twelve flip-flops and four codes")
    text = case("logic_reset_clean.txt").replace("en_high_starts = 16384", f"en_high_starts = {starts}")
    with pytest.raises(logic.LogicError, match="not 4 codes times 2\\^12 states \\(16384\\)"):
        logic.read_reset(text)


def test_enumeration_flop_count_must_match():
    print("en_high_flops = 11 against twelve flip-flops listed at time 0")
    text = case("logic_reset_clean.txt").replace("en_high_flops = 12", "en_high_flops = 11")
    with pytest.raises(logic.LogicError, match="en_high_flops = 11, but the netlist has 12"):
        logic.read_reset(text)


def test_enumeration_load_failure_fails():
    print("three starting states that did not read back as loaded")
    text = case("logic_reset_clean.txt").replace("en_high_load_failures = 0", "en_high_load_failures = 3")
    with pytest.raises(logic.LogicError, match="3 starting states did not read back"):
        logic.read_reset(text)


def test_enumeration_unknown_sample_fails():
    print("one sample of the enumeration that read x")
    text = case("logic_reset_clean.txt").replace("en_high_unknown_samples = 0", "en_high_unknown_samples = 1")
    with pytest.raises(logic.LogicError, match="1 samples of the en-high enumeration read x or z"):
        logic.read_reset(text)


NETLIST = """
  sky130_fd_sc_hd__and2_0 _09_ (.A(en), .B(clk), .X(clk_gated));
  sky130_fd_sc_hd__dfrtp_1 _17_ (.CLK(clk_gated), .D(a), .Q(b), .RESET_B(en));
  sky130_fd_sc_hd__dfstp_1 \\rst_reg (.CLK(clk_gated), .D(c), .Q(rst), .SET_B(en));
  sky130_fd_sc_hd__dfxtp_1 _18_ (
    .CLK(clk_gated),
    .D(d),
    .Q(e)
  );
"""
SEQUENTIAL = {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__dfxtp_1",
              "sky130_fd_sc_hd__dlxtp_1"}


def test_flop_listing_names_every_flip_flop():
    print("three flip-flops among gates, one with an escaped name, printed, read and loaded")
    listing, count = logic.flop_listing(NETLIST, "netlist.v", SEQUENTIAL)
    assert count == 3
    assert "localparam int FLOPS = 3;" in listing
    for task in ("task show_flops;", "task show_flop_order;", "task read_flops_en_high(", "task load_flops_en_high("):
        assert task in listing
    assert ", dut._17_.Q);" in listing and ", dut.\\rst_reg .Q);" in listing and ", dut._18_.Q);" in listing
    assert "state[0] = dut_en_high._17_.Q;" in listing
    assert "state[1] = dut_en_high.\\rst_reg .Q;" in listing
    assert "state[2] = dut_en_high._18_.Q;" in listing
    assert listing.count("$display(\"flop ") == 3
    assert "_09_" not in listing


def test_flop_listing_loads_every_flip_flop():
    print("each flip-flop's D forced to its bit and clocked, its own reset or set held off until the end")
    listing, _ = logic.flop_listing(NETLIST, "netlist.v", SEQUENTIAL)
    load = listing[listing.index("task load_flops_en_high("):]
    assert "if (state[1]) force dut_en_high.\\rst_reg .D = 1'b1; else force dut_en_high.\\rst_reg .D = 1'b0;" in load
    for name in ("_17_", "_18_"):
        assert f"force dut_en_high.{name}.CLK = 1'b1;" in load
        assert f"release dut_en_high.{name}.D;" in load
    assert "force dut_en_high._17_.RESET = 1'b0;" in load
    assert "force dut_en_high.\\rst_reg .SET = 1'b0;" in load
    assert "_18_.RESET" not in load and "_18_.SET" not in load
    assert load.index("release dut_en_high._17_.D;") < load.index("release dut_en_high._17_.RESET;")


def test_flop_listing_without_flip_flops_fails():
    print("a netlist of gates alone")
    with pytest.raises(logic.LogicError, match="no flip-flop"):
        logic.flop_listing("  sky130_fd_sc_hd__clkinv_1 _08_ (.A(en), .Y(pd));\n", "netlist.v", SEQUENTIAL)


def test_flop_listing_missed_flip_flop_fails():
    print("a flip-flop that the kit's models do not mark as holding state")
    with pytest.raises(logic.LogicError, match="by cell name but not by kit model: _18_"):
        logic.flop_listing(NETLIST, "netlist.v", SEQUENTIAL - {"sky130_fd_sc_hd__dfxtp_1"})


def test_flop_listing_latch_fails():
    print("a latch, which has no CLK to load it by")
    netlist = NETLIST + "  sky130_fd_sc_hd__dlxtp_1 _30_ (.D(d), .GATE(g), .Q(f));\n"
    with pytest.raises(logic.LogicError, match="_30_ has no CLK"):
        logic.flop_listing(netlist, "netlist.v", SEQUENTIAL)


def test_sequential_cells_from_kit_models():
    print("a flip-flop, a wrapper around it, a latch and a gate in kit-style models")
    kit = """
module sky130_fd_sc_hd__dfrtp_1 (Q, CLK, D, RESET_B);
    sky130_fd_sc_hd__udp_dff$PR `UNIT_DELAY dff0 (buf_Q, D, CLK, RESET);
endmodule
module sky130_fd_sc_hd__dfrtp_2 (Q, CLK, D, RESET_B);
    sky130_fd_sc_hd__dfrtp_1 base (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));
endmodule
module sky130_fd_sc_hd__dlxtp_1 (Q, D, GATE);
    sky130_fd_sc_hd__udp_dlatch$P `UNIT_DELAY dlatch0 (buf_Q, D, GATE);
endmodule
module sky130_fd_sc_hd__inv_1 (Y, A);
    not not0 (Y, A);
endmodule
"""
    assert logic.sequential_cells(kit) == {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtp_2",
                                           "sky130_fd_sc_hd__dlxtp_1"}
