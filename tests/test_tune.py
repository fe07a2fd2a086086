"""Tune bench: deck template, run length and the judgement of a whole-filter record."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import tune  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.8
PERIOD = 20e-6


def template():
    with open(tune.TEMPLATE) as handle:
        return handle.read()


# deck

def test_deck_takes_the_code_tones_and_length():
    deck = tune.tune_deck(template(), 3, 3846.66, 3.287e-3)
    assert ".param fsel=3\n" in deck
    assert ".param freq=3846.66\n" in deck
    assert ".param amp=0.1\n" in deck and ".param amp2=0\n" in deck
    assert "tran 1u 0.003287\n" in deck
    assert "wrdata tune.txt v(in)" in deck
    two = tune.tune_deck(template(), 0, 600.0, 12e-3, 0.1, second=(3000.0, 0.1), record="band.txt")
    assert ".param freq2=3000\n" in two and ".param amp2=0.1\n" in two and "wrdata band.txt " in two


def test_deck_template_must_hold_each_setting_once():
    with pytest.raises(tune.TuneError, match="fsel"):
        tune.tune_deck(template().replace(".param fsel=0\n", ""), 1, 1923.3, 5e-3)
    with pytest.raises(tune.TuneError, match="tran"):
        tune.tune_deck(template() + "tran 1u 2m\n", 1, 1923.3, 5e-3)


def test_run_shrinks_with_the_envelope():
    assert tune.stop_s(0) == pytest.approx(8.95e-3)
    assert tune.stop_s(2) == pytest.approx(0.19e-3 + 4.38e-3)
    assert tune.stop_s(3) == pytest.approx(0.19e-3 + 8.76e-3 / 2 ** 1.5)


# record judgement

def write_record(path, frequency, gain, release=0.19e-3, stop=6e-3, restart=None, growth=0.0):
    """A filter record whose output is valid only in phase 2 and sits at vcm in phase 1."""
    rows = []
    for n in range(int(round(stop / PERIOD))):
        t0 = n * PERIOD
        valid = t0 + PERIOD - 0.2e-6
        level = 0.9 + 0.1 * gain * (1 + growth * valid) * math.sin(2 * math.pi * frequency * valid + 0.4)
        for t, clk, out in ((t0, 0.0, level), (t0 + 10e-9, VDD, 0.9), (t0 + PERIOD / 2, VDD, 0.9),
                            (t0 + PERIOD / 2 + 10e-9, 0.0, level), (t0 + PERIOD - 1e-6, 0.0, level)):
            rst = VDD if t < release or (restart is not None and t >= restart) else 0.0
            rows.append((t, 0.9 + 0.1 * math.sin(2 * math.pi * frequency * t), out, clk, rst))
    # The first phase-1 point of each cycle holds the level of the cycle before.
    data = np.array(rows)
    data[5::5, 2] = data[4:-1:5, 2]
    np.savetxt(path, data, header="time v(in) v(out) v(clk) v(xdut.rst)", comments="")
    return path


def test_record_gain_of_a_known_filter(tmp_path):
    path = write_record(tmp_path / "half.txt", 1923.3, 0.5)
    release, stop, (gain,), change = tune.record_gains(str(path), VDD, [1923.3], 2)
    assert gain == pytest.approx(-6.0206, abs=0.01)
    assert release == pytest.approx(0.19e-3, abs=6e-6)
    assert stop == pytest.approx(6e-3 - 1e-6, abs=1e-9)
    assert abs(change) < 0.01
    path = write_record(tmp_path / "double.txt", 1923.3, 2.0)
    assert tune.record_gains(str(path), VDD, [1923.3], 2)[2][0] == pytest.approx(6.0206, abs=0.01)


def test_record_samples_before_the_rising_edge(tmp_path):
    # Sampled before the falling edge, in phase 1, the output would read vcm and give no gain.
    path = write_record(tmp_path / "half.txt", 1360.0, 0.5)
    data = np.loadtxt(path, skiprows=1)
    data[:, 3] = VDD - data[:, 3]
    np.savetxt(tmp_path / "inverted.txt", data, header="time v(in) v(out) v(clk) v(xdut.rst)", comments="")
    assert tune.record_gains(str(path), VDD, [1360.0], 2)[2][0] == pytest.approx(-6.0206, abs=0.01)
    try:
        gain = tune.record_gains(str(tmp_path / "inverted.txt"), VDD, [1360.0], 2)[2][0]
    except Exception as error:
        assert "component" in str(error) or "settled" in str(error)
    else:
        assert gain < -60.0


def test_record_that_restarts_fails(tmp_path):
    path = write_record(tmp_path / "restart.txt", 1360.0, 1.0, restart=3e-3)
    with pytest.raises(measure.MeasureError, match="rises again"):
        tune.record_gains(str(path), VDD, [1360.0], 2)


def test_record_still_moving_fails(tmp_path):
    path = write_record(tmp_path / "growing.txt", 1360.0, 1.0, growth=200.0)
    with pytest.raises(Exception, match="not settled"):
        tune.record_gains(str(path), VDD, [1360.0], 2)


@pytest.mark.parametrize("case", ["garbled_wave.txt", "no_header_wave.txt", "short_row_wave.txt",
                                  "tune_record_no_rst.txt", "tune_record_absent.txt"])
def test_garbled_record_fails(case):
    with pytest.raises(measure.MeasureError):
        tune.record_gains(os.path.join(CASES, case), VDD, [1360.0], 2)


def test_gain_error_in_both_orders():
    assert tune.gain_error_db(0.35, -0.15) == pytest.approx(0.5)
    assert tune.gain_error_db(-0.15, 0.35) == pytest.approx(0.5)
    with pytest.raises(tune.TuneError):
        tune.gain_error_db(float("nan"), 0.0)


def test_bench_stops_on_a_schematic_biquad(monkeypatch, capsys, tmp_path):
    print("tune given a netlist whose biquad 1 is the schematic")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pbp_biquad1 vdd vss in out\nxota vdd vss in out pbp_ota\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    assert tune.main() == 1
    assert "pbp_biquad1" in capsys.readouterr().err
