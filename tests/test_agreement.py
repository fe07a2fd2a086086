"""Agreement bench: difference of two gains and the record of 600 Hz and 3 kHz."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import agreement  # noqa: E402
import tune  # noqa: E402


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


def two_tone_record(path, gains, stop=12e-3, release=0.19e-3, vdd=1.8, period=20e-6):
    """A filter record of 600 Hz and 3 kHz at 100 mV each, output valid only in phase 2."""
    def tones(t, scale):
        return sum(0.1 * g * math.sin(2 * math.pi * f * t + 0.3 * n)
                   for n, (f, g) in enumerate(zip(agreement.REJECTION_HZ, scale)))

    rows = []
    for n in range(int(round(stop / period))):
        t0 = n * period
        level = 0.9 + tones(t0 + period - 0.2e-6, gains)
        for t, clk, out in ((t0 + 10e-9, vdd, 0.9), (t0 + period / 2, vdd, 0.9),
                            (t0 + period / 2 + 10e-9, 0.0, level), (t0 + period - 1e-6, 0.0, level),
                            (t0 + period, 0.0, level)):
            rows.append((t, 0.9 + tones(t, (1.0, 1.0)), out, clk, vdd if t < release else 0.0))
    np.savetxt(path, np.array(rows), header="time v(in) v(out) v(clk) v(xdut.rst)", comments="")
    return str(path)


def test_band_record_gains_in_both_orders(tmp_path):
    for gains in ((0.02, 0.05), (0.05, 0.02)):
        record = two_tone_record(tmp_path / "band.txt", gains)
        _, _, measured, _ = tune.record_gains(record, 1.8, list(agreement.REJECTION_HZ), agreement.REJECTION_PERIODS)
        assert measured == pytest.approx([20 * math.log10(g) for g in gains], abs=0.02)


def test_band_window_holds_whole_periods_of_both_tones():
    low, high = agreement.REJECTION_HZ
    periods = agreement.REJECTION_PERIODS
    assert (periods * high / low) == pytest.approx(round(periods * high / low), abs=1e-12)
    deck = tune.tune_deck(open(tune.TEMPLATE).read(), 0, low, agreement.REJECTION_STOP_S, 0.1,
                          second=(high, 0.1), record="band.txt")
    assert ".param freq=600\n" in deck and ".param freq2=3000\n" in deck and "tran 1u 0.012\n" in deck


def test_bench_needs_its_corner(monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", "."), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert agreement.main() == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_bench_stops_on_a_schematic_biquad(monkeypatch, capsys, tmp_path):
    print("agreement given a netlist whose biquad 1 is the schematic")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pbp_biquad1 vdd vss in out\nxota vdd vss in out pbp_ota\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    assert agreement.main() == 1
    assert "pbp_biquad1" in capsys.readouterr().err
    assert not (tmp_path / "params").exists()
