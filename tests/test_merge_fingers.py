"""Tests of the merge of parallel devices"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.29 ps=2.58 w=1 l=2
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.15 ps=1.3 w=1 l=2
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=2 l=2
X4 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X5 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 b a sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X7 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
Cw0 a b 1.5e-16
.ends cell
"""


def devices(lines):
    out = {}
    for line in lines:
        if line.startswith("X"):
            name, nodes, model, params = merge_fingers.parse_device(line)
            out[name] = (nodes, model, params)
    return out


def test_parallel_fingers_sum_with_their_count():
    print("merging three equal fingers, one wider finger and one apart")
    lines, (count, merged, dropped) = merge_fingers.merge(NETLIST.splitlines())
    result = devices(lines)
    nodes, model, params = result["X0"]
    assert params["w"] == pytest.approx(3.0)
    assert params["nf"] == 3
    assert params["ad"] == pytest.approx(0.73)
    assert params["ps"] == pytest.approx(6.46)
    # a finger of other width bins elsewhere, and another drain is another device
    assert result["X3"][2]["w"] == 2 and "nf" not in result["X3"][2]
    assert result["X4"][0] == ["b", "g", "vss", "vss"]
    assert (count, dropped) == (10, 2)
    assert merged == len(result) == 5


def test_mim_units_keep_their_plates_and_mismatch():
    lines, _ = merge_fingers.merge(NETLIST.splitlines())
    result = devices(lines)
    assert result["X5"][0] == ["a", "b"]
    assert result["X5"][2]["m"] == 2 and result["X5"][2]["mf"] == 2
    # the top plate comes first, so a reversed unit stays apart
    assert result["X6"][0] == ["b", "a"] and "m" not in result["X6"][2]
    assert "X8" not in result and "X9" not in result


def test_wiring_capacitance_is_kept():
    lines, _ = merge_fingers.merge(NETLIST.splitlines())
    assert "Cw0 a b 1.5e-16" in lines
    assert lines[-1] == ".ends cell"


def test_command_line_writes_the_merge(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    assert merge_fingers.main([str(source), str(tmp_path / "out" / "cell.spice")]) == 0
    text = (tmp_path / "out" / "cell.spice").read_text()
    assert "nf=3" in text and "m=2 mf=2" in text
    assert "10 devices into 5 instances" in capsys.readouterr().out


@pytest.mark.parametrize("broken", [
    NETLIST.replace("w=1 l=2\nX1", "w=1 l=\nX1"),
    NETLIST.replace("ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2\nX1", "ad=0.29 pd=2.58 w=x l=2\nX1"),
    NETLIST.replace(".ends cell\n", ""),
    NETLIST.replace("X4 b g vss vss", "X4 b g vss"),
    "* empty\n",
])
def test_garbled_netlist_fails(tmp_path, broken):
    source = tmp_path / "cell.spice"
    source.write_text(broken)
    assert merge_fingers.main([str(source), str(tmp_path / "merged.spice")]) == 1
    assert not (tmp_path / "merged.spice").exists()


def test_missing_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "merged.spice")]) == 1
