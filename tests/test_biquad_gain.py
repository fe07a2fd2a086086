"""Gain error of each biquad against signals with known answers."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import biquad_gain  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CAPS = os.path.join(ROOT, "cells", "pbp_caps.spice")
VDD = 1.8
FREQ = 1360.0


def uneven_time(stop, points, seed=3):
    # Use an uneven grid, as ngspice writes one.
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * stop / t[-1]


def write_record(path, gain_db, release=0.2e-3, again=None, rate=0.0, stop=4e-3):
    t = uneven_time(stop, 40000)
    vin = 0.9 + 0.1 * np.sin(2 * math.pi * FREQ * t)
    amplitude = 0.1 * 10 ** (gain_db / 20) * np.exp(rate * (t - t[-1]))
    vout = 0.9 - amplitude * np.sin(2 * math.pi * FREQ * t + 0.4)
    rst = np.where(t < release, VDD, 0.0)
    if again is not None:
        rst = np.where(t >= again, VDD, rst)
    write_columns(path, t, vin, vout, rst)


def clock(t, period=20e-6):
    return np.where((t % period) < period / 2, VDD, 0.0)


def write_columns(path, t, vin, vout, rst):
    with open(path, "w") as handle:
        handle.write("time v(in) v(out) v(rst) v(clk_gated)\n")
        for row in zip(t, vin, vout, rst, clock(t)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run(capsys, path, *extra, cell="pbp_biquad1"):
    code = biquad_gain.main([str(path), "--cell", cell, "--caps", CAPS, *extra])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    run.err = captured.err
    return code, figures


def test_plan_of_the_committed_counts():
    # The plan gives biquad 1 about +6.95 dB and biquad 2 about -6.91 dB at the centre, so the
    # cascade is near 0 dB; a wrong transfer or a unit ratio off by two moves either by decibels.
    assert biquad_gain.planned_gain_db(CAPS, FREQ, "pbp_biquad1") == pytest.approx(6.953, abs=0.005)
    assert biquad_gain.planned_gain_db(CAPS, FREQ, "pbp_biquad2") == pytest.approx(-6.909, abs=0.005)


def test_plans_of_a_small_case():
    # CA 4, CB 3, CF 2, CC 1, CI 1, CQ 2 in biquad 2 of the small case, worked by hand
    small = os.path.join(CASES, "caps_small.spice")
    assert biquad_gain.planned_gain_db(small, FREQ, "pbp_biquad2") == pytest.approx(-9.551, abs=0.005)
    assert abs(biquad_gain.planned_gain_db(small, FREQ, "pbp_biquad1")
               - biquad_gain.planned_gain_db(CAPS, FREQ, "pbp_biquad1")) > 0.01


def test_unknown_cell_fails(tmp_path, capsys):
    path = tmp_path / "biquad2.txt"
    write_record(path, 0.0)
    with pytest.raises(ValueError):
        biquad_gain.planned_gain_db(CAPS, FREQ, "pbp_biquad3")
    with pytest.raises(SystemExit):
        biquad_gain.main([str(path), "--caps", CAPS])
    with pytest.raises(SystemExit):
        biquad_gain.main([str(path), "--cell", "pbp_biquad3", "--caps", CAPS])
    assert "gain_error_db" not in capsys.readouterr().out


@pytest.mark.parametrize("cell", ["pbp_biquad1", "pbp_biquad2"])
@pytest.mark.parametrize("offset", [0.3, -0.3, 6.0206])
def test_error_is_gain_less_plan(tmp_path, capsys, offset, cell):
    planned = biquad_gain.planned_gain_db(CAPS, FREQ, cell)
    path = tmp_path / "biquad.txt"
    write_record(path, planned + offset)
    code, figures = run(capsys, path, cell=cell)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(planned + offset, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(offset, abs=0.01)
    assert figures["release_ms"] == pytest.approx(0.2, abs=0.001)


def test_record_of_one_biquad_against_the_other_plan(tmp_path, capsys):
    # A record of biquad 1 judged as biquad 2, or the other way round, misses by about 13.9 dB.
    for cell, other in (("pbp_biquad1", "pbp_biquad2"), ("pbp_biquad2", "pbp_biquad1")):
        path = tmp_path / f"{cell}.txt"
        write_record(path, biquad_gain.planned_gain_db(CAPS, FREQ, cell))
        code, figures = run(capsys, path, cell=other)
        assert code == 0
        assert figures["gain_error_db"] == pytest.approx(
            biquad_gain.planned_gain_db(CAPS, FREQ, cell) - biquad_gain.planned_gain_db(CAPS, FREQ, other), abs=0.01)
        assert abs(figures["gain_error_db"]) > 13.8


def test_swapped_pins_fail_the_bar(tmp_path, capsys):
    # in and out exchanged read as a loss of about 14 dB against the plan
    planned = biquad_gain.planned_gain_db(CAPS, FREQ)
    path = tmp_path / "biquad1.txt"
    t = uneven_time(4e-3, 40000)
    small = 0.9 + 0.1 * np.sin(2 * math.pi * FREQ * t)
    large = 0.9 + 0.1 * 10 ** (planned / 20) * np.sin(2 * math.pi * FREQ * t)
    write_columns(path, t, large, small, np.where(t < 0.2e-3, VDD, 0.0))
    code, figures = run(capsys, path)
    assert code == 0
    assert figures["gain_error_db"] == pytest.approx(-2 * planned, abs=0.02)


@pytest.mark.parametrize("rate", [20.0, -20.0])
def test_unsettled_output_fails(tmp_path, capsys, rate):
    # 20 per second moves the amplitude by 0.13 dB over one period
    path = tmp_path / "biquad1.txt"
    write_record(path, 7.0, rate=rate)
    code, figures = run(capsys, path)
    assert code == 1
    assert "not settled" in run.err
    assert not figures


def test_slow_drift_under_the_limit_passes(tmp_path, capsys):
    # 4 per second is 0.025 dB a period, under the 0.05 dB limit
    path = tmp_path / "biquad1.txt"
    write_record(path, 7.0, rate=4.0)
    code, figures = run(capsys, path)
    assert code == 0
    assert figures["last_period_change_db"] == pytest.approx(20 * math.log10(math.exp(4.0 / FREQ)), abs=0.005)


def test_restart_fails(tmp_path, capsys):
    path = tmp_path / "biquad1.txt"
    write_record(path, 7.0, again=2.0e-3)
    code, figures = run(capsys, path)
    assert code == 1
    assert "gain_error_db" not in figures


def test_missing_record_fails(tmp_path, capsys):
    code, figures = run(capsys, tmp_path / "none.txt")
    assert code == 1
    assert not figures


@pytest.mark.parametrize("case", ["garbled_wave.txt", "no_header_wave.txt", "short_row_wave.txt"])
def test_garbled_record_fails(capsys, case):
    code, figures = run(capsys, os.path.join(CASES, case))
    assert code == 1
    assert not figures


@pytest.mark.parametrize("case", ["caps_garbled_text.spice", "caps_garbled_truncated.spice",
                                  "caps_garbled_missing_subckt.spice"])
def test_garbled_capacitor_file_fails(tmp_path, capsys, case):
    path = tmp_path / "biquad1.txt"
    write_record(path, 7.0)
    code = biquad_gain.main([str(path), "--cell", "pbp_biquad1", "--caps", os.path.join(CASES, case)])
    assert code == 1
    assert "gain_error_db" not in capsys.readouterr().out


def test_dips_in_phase_one_do_not_count(tmp_path, capsys):
    # The output sags towards vcm while it charges the next stage in phase 1 (clk high); only
    # its value at the end of phase 2 counts.
    planned = biquad_gain.planned_gain_db(CAPS, FREQ)
    t = uneven_time(4e-3, 40000)
    vin = 0.9 + 0.1 * np.sin(2 * math.pi * FREQ * t)
    held = 0.1 * 10 ** ((planned + 0.2) / 20) * np.sin(2 * math.pi * FREQ * t)
    vout = 0.9 + np.where(clock(t) > VDD / 2, 0.7, 1.0) * held
    path = tmp_path / "biquad1.txt"
    write_columns(path, t, vin, vout, np.where(t < 0.2e-3, VDD, 0.0))
    code, figures = run(capsys, path)
    assert code == 0
    assert figures["gain_error_db"] == pytest.approx(0.2, abs=0.01)
