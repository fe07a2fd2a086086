"""Bias settling measurement against waveforms with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bias_settle  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
RELEASE = 10e-6
STOP = 60e-6
TAIL = 10e-6


def uneven_time(stop, points, seed=3):
    # Use an uneven grid, as ngspice writes one.
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * stop / t[-1]


def rising(t, final, tau):
    after = np.clip(t - RELEASE, 0, None)
    return final * (1 - np.exp(-after / tau))


def falling(t, final, tau):
    after = np.clip(t - RELEASE, 0, None)
    return final + (VDD - final) * np.exp(-after / tau)


def pd_wave(t, edge=RELEASE):
    return np.where(t < edge, VDD, 0.0)


def case(taus=(2e-6, 3e-6, 2.5e-6, 1.5e-6)):
    t = uneven_time(STOP, 6000)
    nodes = {
        "vbn": rising(t, 0.6, taus[0]),
        "vbcn": rising(t, 0.9, taus[1]),
        "vbp": falling(t, 0.6, taus[2]),
        "vbcp": falling(t, 0.4, taus[3]),
    }
    return t, nodes


def write_wave(path, t, pd, nodes):
    columns = {"time": t, "v(pd)": pd}
    columns.update({f"v({name})": v for name, v in nodes.items()})
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# known answers

def test_rising_node_settles_in_tau_ln50():
    t, nodes = case()
    time, final = bias_settle.node_settle(t, nodes["vbn"], RELEASE, TAIL)
    assert time == pytest.approx(2e-6 * math.log(50), rel=0.01)
    assert final == pytest.approx(0.6, rel=1e-4)


def test_falling_node_band_is_two_percent_of_its_level_not_of_its_step():
    # vbp falls 1.2 V from vdd to 0.6 V, so a band of 12 mV takes tau ln 100
    t, nodes = case()
    time, _ = bias_settle.node_settle(t, nodes["vbp"], RELEASE, TAIL)
    assert time == pytest.approx(2.5e-6 * math.log(100), rel=0.01)


def test_settling_counts_from_the_fall_of_pd():
    t, nodes = case()
    worst, _, _ = bias_settle.settle(t, pd_wave(t), nodes, TAIL)
    late = pd_wave(t, RELEASE + 2e-6)
    shifted, _, _ = bias_settle.settle(t, late, nodes, TAIL)
    assert worst - shifted == pytest.approx(2e-6, rel=0.02)


# the slowest node, in any order

@pytest.mark.parametrize("slow", ["vbn", "vbcn", "vbp", "vbcp"])
def test_the_slowest_node_is_found_wherever_it_lies(slow):
    index = bias_settle.NODES.index(slow)
    taus = [2e-6, 3e-6, 2.5e-6, 1.5e-6]
    taus[index] = 6e-6
    t, nodes = case(tuple(taus))
    for order in (list(nodes), list(reversed(list(nodes)))):
        worst, node, each = bias_settle.settle(t, pd_wave(t), {n: nodes[n] for n in order}, TAIL)
        assert node == slow
        assert worst == max(time for time, _ in each.values())
        assert worst > 6e-6 * math.log(50) * 0.99


# nodes that never settle

def test_a_node_still_moving_at_the_end_fails():
    t, nodes = case()
    nodes["vbcn"] = rising(t, 0.9, 40e-6)
    with pytest.raises(MeasureError, match="vbcn"):
        bias_settle.settle(t, pd_wave(t), nodes, TAIL)


def test_a_slow_ramp_inside_the_band_fails():
    t, nodes = case()
    nodes["vbp"] = nodes["vbp"] - 0.045 * (t / STOP)
    with pytest.raises(MeasureError, match="drifts"):
        bias_settle.settle(t, pd_wave(t), nodes, TAIL)


def test_a_node_ringing_in_the_last_window_fails():
    t, nodes = case()
    nodes["vbn"] = nodes["vbn"] + 0.05 * np.sin(2 * np.pi * t / 3e-6)
    with pytest.raises(MeasureError, match="vbn"):
        bias_settle.settle(t, pd_wave(t), nodes, TAIL)


def test_a_node_left_parked_fails():
    t, nodes = case()
    nodes["vbcp"] = np.full_like(t, VDD)
    with pytest.raises(MeasureError, match="vbcp moves only"):
        bias_settle.settle(t, pd_wave(t), nodes, TAIL)


# power-down edges

def test_a_rising_pd_fails():
    t, nodes = case()
    with pytest.raises(MeasureError, match="starts low"):
        bias_settle.settle(t, VDD - pd_wave(t), nodes, TAIL)


def test_a_pd_that_never_falls_fails():
    t, nodes = case()
    with pytest.raises(MeasureError, match="never released"):
        bias_settle.settle(t, np.full_like(t, VDD), nodes, TAIL)


def test_a_pd_that_rises_again_fails():
    t, nodes = case()
    pd = np.where((t < RELEASE) | (t > 30e-6), VDD, 0.0)
    with pytest.raises(MeasureError, match="must fall once"):
        bias_settle.settle(t, pd, nodes, TAIL)


# the script on files

def test_script_prints_the_worst_node(tmp_path, capsys):
    t, nodes = case()
    path = tmp_path / "bias.txt"
    write_wave(path, t, pd_wave(t), nodes)
    assert bias_settle.main([str(path), "--tail", str(TAIL)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["settle_us"]) == pytest.approx(3.0 * math.log(50), rel=0.01)
    assert float(lines["final_vbcp_v"]) == pytest.approx(0.4, rel=1e-3)


def test_script_fails_on_a_missing_file(tmp_path):
    assert bias_settle.main([str(tmp_path / "absent.txt")]) == 1


def test_script_fails_on_a_garbled_file(tmp_path):
    t, nodes = case()
    path = tmp_path / "bias.txt"
    write_wave(path, t, pd_wave(t), nodes)
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    assert bias_settle.main([str(path)]) == 1


def test_script_fails_on_a_missing_node(tmp_path):
    t, nodes = case()
    del nodes["vbcn"]
    path = tmp_path / "bias.txt"
    write_wave(path, t, pd_wave(t), nodes)
    assert bias_settle.main([str(path)]) == 1


def test_script_fails_on_a_value_that_is_not_finite(tmp_path):
    t, nodes = case()
    nodes["vbn"][3000] = np.nan
    path = tmp_path / "bias.txt"
    write_wave(path, t, pd_wave(t), nodes)
    assert bias_settle.main([str(path)]) == 1


def test_script_fails_on_a_run_shorter_than_its_tail(tmp_path):
    t, nodes = case()
    keep = t < 15e-6
    path = tmp_path / "bias.txt"
    write_wave(path, t[keep], pd_wave(t)[keep], {n: v[keep] for n, v in nodes.items()})
    assert bias_settle.main([str(path), "--tail", "10e-6"]) == 1
