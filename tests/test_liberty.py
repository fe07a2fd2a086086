"""Liberty tables against known values"""

import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import liberty  # noqa: E402

SMALL = ROOT / "tests/cases/liberty_small.lib"


def test_small_table_interpolates_in_transition():
    print("inverter table, halfway between its two input transitions")
    library = liberty.read(SMALL, ["small_inv"])
    rise = liberty.table(liberty.arc(library, "small_inv", "Y", "A"), "cell_rise")
    assert rise.smallest_load(0.51) == pytest.approx(0.2)
    assert rise.smallest_load(5.0) == pytest.approx(0.3)
    assert rise.load_slope(0.01, points=3) == pytest.approx(10.0)


def test_rise_and_fall_are_not_swapped():
    print("cell_rise and cell_fall of the same arc differ")
    library = liberty.read(SMALL, ["small_inv"])
    timing = liberty.arc(library, "small_inv", "Y", "A")
    assert liberty.table(timing, "cell_fall").load_slope(0.01, points=3) == pytest.approx(5.0)
    assert liberty.capacitance(library, "small_inv", "A") == pytest.approx(0.002)


def test_ragged_table_fails():
    print("a table whose rows do not match its indices")
    library = liberty.read(SMALL, ["small_broken"])
    with pytest.raises(liberty.LibertyError, match="do not match"):
        liberty.table(liberty.arc(library, "small_broken", "Y", "A"), "cell_rise")


def test_missing_cell_and_file_fail(tmp_path):
    print("a cell that is not there, a file that is not there, a file cut short")
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.read(SMALL, ["small_nand"])
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.read(tmp_path / "absent.lib", ["small_inv"])
    cut = tmp_path / "cut.lib"
    cut.write_text(SMALL.read_text()[:900])
    with pytest.raises(liberty.LibertyError):
        liberty.read(cut, ["small_inv"])


def test_kit_flip_flop_known_value():
    print("dfrtp_1 CLK to Q rise at the typical corner's first table entry")
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must be set"
    path = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    library = liberty.read(path, ["sky130_fd_sc_hd__dfrtp_1"])
    timing = liberty.arc(library, "sky130_fd_sc_hd__dfrtp_1", "Q", "CLK", "rising_edge")
    assert liberty.table(timing, "cell_rise").smallest_load(0.01) == pytest.approx(0.2806588)
    assert math.isclose(liberty.capacitance(library, "sky130_fd_sc_hd__dfrtp_1", "RESET_B"), 0.003596)


def chain_timing():
    sys.path.insert(0, str(ROOT / "scripts"))
    import ctrl_cosim
    library = liberty.read(ROOT / "tests/cases/liberty_chain.lib", ["chain_inv"])
    instances = [("inv", {"A": "a", "Y": "inner"}), ("inv", {"A": "inner", "Y": "y"})]
    return ctrl_cosim, ctrl_cosim.Timing(library, instances, ["a"], prefix="chain_")


def test_chain_arrival_known_answer():
    print("two inverters from a pin: the first at its fan-out, the second at the smallest load")
    _, timing = chain_timing()
    rise, rise_slew, path = timing.arrival("y", "rise", final=True)
    assert rise == pytest.approx(0.26 + 0.1188)
    assert rise_slew == pytest.approx(0.03 + 0.094 * 0.17)
    assert path == ["a pin", "inv A to Y cell_fall", "inv A to Y cell_rise"]
    fall, _, _ = timing.arrival("y", "fall", final=True)
    assert fall == pytest.approx(0.32 + 0.0888)


def test_chain_resistance_known_answer():
    print("output resistance from the mean of the rise and fall slopes, 10 and 5 ns/pF")
    _, timing = chain_timing()
    assert timing.fanout_pf("inner") == pytest.approx(0.002)
    assert timing.resistance("y") == pytest.approx(7.5 / math.log(2))


def test_chain_undriven_net_fails():
    print("a net that no cell drives and no pin feeds")
    ctrl_cosim, timing = chain_timing()
    with pytest.raises(ctrl_cosim.CosimError, match="no driver"):
        timing.arrival("floating", "rise")
