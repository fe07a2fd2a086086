"""Bench figures against signals with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def uneven_time(stop, points, seed=1):
    # Use an uneven grid, as ngspice writes one.
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * stop / t[-1]


def write_wave(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def clock(t, period=20e-6):
    return np.where((t % period) < period / 2, VDD, 0.0)


# gain

PERIOD = 20e-6


def held(t, amplitude, freq=1360, dip=0.0, phase=0.0):
    """A sampled output held over each clock period, pulled toward 0.9 V by dip while clk is high."""
    start = np.floor(t / PERIOD) * PERIOD
    value = amplitude * np.sin(2 * math.pi * freq * start + phase)
    return 0.9 + np.where(clock(t) > VDD / 2, (1 - dip) * value, value)


def sine(t, amplitude, freq=1360):
    return 0.9 + amplitude * np.sin(2 * math.pi * freq * t)


def test_gain_half_amplitude_is_minus_6db():
    t = uneven_time(4e-3, 40000)
    gain, a_in, a_out = measure.gain_db(t, clock(t), sine(t, 0.1), held(t, 0.05, phase=1.0), VDD, 1360, 2)
    assert gain == pytest.approx(-6.0206, abs=0.01)
    assert a_in == pytest.approx(0.1, rel=1e-3)
    assert a_out == pytest.approx(0.05, rel=1e-3)


def test_gain_reads_the_valid_samples_before_the_rising_edge():
    # The held output is halved while clk is high, so the falling edge would read -6 dB.
    t = uneven_time(4e-3, 80000)
    out = held(t, 0.1, dip=0.5)
    assert measure.gain_db(t, clock(t), sine(t, 0.1), out, VDD, 1360, 2)[0] == pytest.approx(0.0, abs=0.01)
    inverted = VDD - clock(t)
    assert measure.gain_db(t, inverted, sine(t, 0.1), out, VDD, 1360, 2)[0] == pytest.approx(-6.02, abs=0.05)


def test_gain_swapped_pins_change_sign():
    t = uneven_time(4e-3, 40000)
    vin, vout = sine(t, 0.1), sine(t, 0.2)
    assert measure.gain_db(t, clock(t), vin, vout, VDD, 1360, 2)[0] == pytest.approx(6.0206, abs=0.01)
    assert measure.gain_db(t, clock(t), vout, vin, VDD, 1360, 2)[0] == pytest.approx(-6.0206, abs=0.01)


def test_gain_ignores_offset_and_other_tone():
    t = uneven_time(4e-3, 40000)
    vout = 0.5 + 0.1 * np.sin(2 * math.pi * 1360 * t) + 0.1 * np.sin(2 * math.pi * 2720 * t)
    assert measure.gain_db(t, clock(t), sine(t, 0.1), vout, VDD, 1360, 2)[0] == pytest.approx(0.0, abs=0.01)


def test_gain_window_longer_than_run_fails():
    t = uneven_time(1e-3, 1000)
    v = sine(t, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(t, clock(t), v, v, VDD, 1360, 3)


def test_gain_without_a_clock_fails():
    t = uneven_time(4e-3, 40000)
    v = sine(t, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(t, np.zeros_like(t), v, v, VDD, 1360, 2)


# restarts and settling

def reset_line(t, release, again=None):
    rst = np.where(t < release, VDD, 0.0)
    if again is not None:
        rst = np.where(t >= again, VDD, rst)
    return rst


def test_release_time_of_a_clean_record():
    t = uneven_time(4e-3, 40000)
    assert measure.released_once(t, reset_line(t, 0.25e-3), VDD) == pytest.approx(0.25e-3, abs=1e-6)


def test_release_fails_when_reset_rises_again():
    t = uneven_time(4e-3, 40000)
    with pytest.raises(measure.MeasureError, match="restarted"):
        measure.released_once(t, reset_line(t, 0.25e-3, again=2.1e-3), VDD)


def test_release_fails_when_reset_never_falls():
    t = uneven_time(4e-3, 40000)
    with pytest.raises(measure.MeasureError):
        measure.released_once(t, np.full_like(t, VDD), VDD)


def test_release_fails_on_an_inverted_reset():
    # A reset held low that rises once is a start, not a release.
    t = uneven_time(4e-3, 40000)
    with pytest.raises(measure.MeasureError):
        measure.released_once(t, VDD - reset_line(t, 0.25e-3), VDD)


def test_settled_record_passes():
    t = uneven_time(4e-3, 40000)
    change = measure.settled_change_db(t, clock(t), held(t, 0.1, dip=0.3), VDD, 1360, 0.1)
    assert change == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("rate", [20.0, -20.0])
def test_growing_or_decaying_envelope_fails(rate):
    # 20 per second changes the amplitude by 0.13 dB over one 1.36 kHz period.
    t = uneven_time(4e-3, 40000)
    vout = 0.9 + 0.1 * np.exp(rate * (t - t[-1])) * np.sin(2 * math.pi * 1360 * t)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled_change_db(t, clock(t), vout, VDD, 1360, 0.1)
    change = measure.settled_change_db(t, clock(t), vout, VDD, 1360, 1.0)
    assert change == pytest.approx(20 * math.log10(math.exp(rate / 1360)), abs=0.01)


def test_collapsed_envelope_fails():
    # A restart one period before the end: the output falls back to vcm and starts again.
    t = uneven_time(4e-3, 40000)
    restart = t[-1] - 1.0 / 1360
    envelope = np.where(t < restart, 1.0, 1 - np.exp(-(t - restart) / 1.45e-3))
    vout = 0.9 + 0.1 * envelope * np.sin(2 * math.pi * 1360 * t)
    with pytest.raises(measure.MeasureError):
        measure.settled_change_db(t, clock(t), vout, VDD, 1360, 0.1)


# distortion

def test_thd_one_percent_third_harmonic_is_minus_40db():
    t = uneven_time(4e-3, 60000)
    w = 2 * math.pi * 1360
    vout = 0.9 + 0.3 * np.sin(w * t) + 0.003 * np.sin(3 * w * t)
    assert measure.thd_db(t, clock(t), vout, VDD, 1360, 2) == pytest.approx(-40.0, abs=0.1)


def test_thd_two_harmonics_add_in_power():
    t = uneven_time(4e-3, 60000)
    w = 2 * math.pi * 1360
    vout = 0.3 * np.sin(w * t) + 0.003 * np.sin(2 * w * t) + 0.003 * np.cos(5 * w * t)
    assert measure.thd_db(t, clock(t), vout, VDD, 1360, 2) == pytest.approx(-40.0 + 10 * math.log10(2), abs=0.1)


def test_thd_of_a_pure_held_tone_is_low():
    # Holding adds images near the clock, not harmonics of the tone.
    t = uneven_time(4e-3, 60000)
    assert measure.thd_db(t, clock(t), held(t, 0.3, dip=0.2), VDD, 1360, 2) < -80


# wake-up

def bias_case(tau_first, tau_second):
    t = uneven_time(400e-6, 20000)
    t_en = 50e-6
    en = np.where(t > t_en, VDD, 0.0)
    after = np.clip(t - t_en, 0, None)
    rising = 0.5 * (1 - np.exp(-after / tau_first))
    falling = VDD - 0.6 * (1 - np.exp(-after / tau_second))
    return t, en, {"vbn": rising, "vbp": falling}


def test_bias_settle_is_tau_ln50_and_takes_the_worst_in_both_orders():
    t, en, nodes = bias_case(10e-6, 20e-6)
    worst, each = measure.bias_settle_us(t, en, nodes, VDD)
    assert each["vbn"] == pytest.approx(10 * math.log(50), rel=0.02)
    assert each["vbp"] == pytest.approx(20 * math.log(50), rel=0.02)
    assert worst == pytest.approx(20 * math.log(50), rel=0.02)
    t, en, nodes = bias_case(20e-6, 10e-6)
    worst, _ = measure.bias_settle_us(t, en, nodes, VDD)
    assert worst == pytest.approx(20 * math.log(50), rel=0.02)


def test_bias_settle_needs_a_rising_enable():
    t, en, nodes = bias_case(10e-6, 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.bias_settle_us(t, VDD - en, nodes, VDD)


def output_case(tau, step, stop=7e-3):
    t = uneven_time(stop, 200000)
    t_en = 53e-6
    en = np.where(t > t_en, VDD, 0.0)
    release = t_en + 0.25e-3
    ringing = step * np.exp(-np.clip(t - release, 0, None) / tau) * np.cos(2 * math.pi * 1360 * t)
    vout = np.where(t > release, 0.9 + ringing, 0.0)
    return t, en, clock(t), vout, t_en, release


def test_output_settle_of_a_decaying_ring():
    tau, step = 1.0e-3, 0.05
    t, en, clk, vout, t_en, release = output_case(tau, step)
    settle, quiescent = measure.out_settle_ms(t, en, clk, vout, VDD)
    # The envelope meets 10 mV at release + tau ln(5); the last sample outside it lies within
    # one ring period before that.
    expected = (release - t_en + tau * math.log(step / 0.010)) * 1e3
    assert expected - 0.75 < settle <= expected + 0.02
    assert quiescent == pytest.approx(0.9, abs=0.002)


def test_output_settle_slower_ring_takes_longer():
    fast = measure.out_settle_ms(*output_case(0.5e-3, 0.05)[:4], VDD)[0]
    slow = measure.out_settle_ms(*output_case(1.0e-3, 0.05)[:4], VDD)[0]
    assert slow > fast + 0.5


def test_output_settle_too_short_a_run_fails():
    t, en, clk, vout, _, _ = output_case(1.5e-3, 0.05, stop=4e-3)
    with pytest.raises(measure.MeasureError):
        measure.out_settle_ms(t, en, clk, vout, VDD)


# supply current

def test_supply_average_over_whole_periods():
    t = uneven_time(1e-3, 100000)
    # 5 uA drawn plus a 20 uA spike in the first tenth of every period: mean 7 uA
    drawn = 5e-6 + np.where((t % 20e-6) < 2e-6, 20e-6, 0.0)
    current = -drawn
    average = -measure.supply_average(t, clock(t), current, VDD, 20, 0.1e-3)
    assert average == pytest.approx(7e-6, rel=0.01)


def test_supply_average_needs_enough_periods():
    t = uneven_time(0.1e-3, 10000)
    with pytest.raises(measure.MeasureError):
        measure.supply_average(t, clock(t), -np.ones_like(t), VDD, 10, 0.0)


# files

def test_load_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, {"time": [0.0, 1e-6, 2e-6], "v(out)": [0.1, 0.2, 0.3]})
    data = measure.load(str(path), ["v(out)"])
    assert list(data["v(out)"]) == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("name", ["garbled_wave.txt", "short_row_wave.txt", "no_header_wave.txt"])
def test_load_garbled_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.load(os.path.join(CASES, name), ["v(out)"])


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(str(tmp_path / "absent.txt"), ["v(out)"])


def test_load_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, {"time": [0.0, 1e-6], "v(in)": [0.1, 0.2]})
    with pytest.raises(measure.MeasureError):
        measure.load(str(path), ["v(out)"])


def test_command_line_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["gain", "gain.txt"]) == 1


def test_command_line_prints_gain(tmp_path, monkeypatch, capsys):
    t = uneven_time(4e-3, 40000)
    vin = 0.9 + 0.1 * np.sin(2 * math.pi * 1360 * t)
    vout = 0.9 + 0.1 * np.sin(2 * math.pi * 1360 * t)
    write_wave(tmp_path / "gain.txt", {"time": t, "v(in)": vin, "v(out)": vout, "v(clk)": clock(t),
                                       "v(xdut.rst)": reset_line(t, 0.25e-3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["gain", "gain.txt"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["gain_db"]) == pytest.approx(0.0, abs=0.01)
    assert float(lines["in_peak_mv"]) == pytest.approx(100.0, rel=1e-3)
    assert float(lines["release_ms"]) == pytest.approx(0.25, abs=0.001)


def test_command_line_fails_a_restarted_gain_run(tmp_path, monkeypatch):
    t = uneven_time(4e-3, 40000)
    vin = 0.9 + 0.1 * np.sin(2 * math.pi * 1360 * t)
    write_wave(tmp_path / "gain.txt", {"time": t, "v(in)": vin, "v(out)": vin, "v(clk)": clock(t),
                                       "v(xdut.rst)": reset_line(t, 0.25e-3, again=3e-3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["gain", "gain.txt"]) == 1


def test_command_line_fails_a_gain_run_without_reset(tmp_path, monkeypatch):
    t = uneven_time(4e-3, 40000)
    vin = 0.9 + 0.1 * np.sin(2 * math.pi * 1360 * t)
    write_wave(tmp_path / "gain.txt", {"time": t, "v(in)": vin, "v(out)": vin, "v(clk)": clock(t)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["gain", "gain.txt"]) == 1


# retune

def retune_case(tau=0.6e-3, residual=0.001, stop=6e-3, change=2.003e-3, rerelease=2.23e-3,
                rst_again=True, tone_after=None):
    """Code 3 passing a 100 mV tone, then code 0 ringing down to a small residual tone."""
    t = uneven_time(stop, 120000)
    freq = 3846.7
    fsel = np.where(t < change, VDD, 0.0)
    rst = np.where(t < 0.2e-3, VDD, 0.0)
    if rst_again:
        rst = np.where((t > change + 0.05e-3) & (t < rerelease), VDD, rst)
    before = 0.1 * np.sin(2 * math.pi * freq * t)
    after = (tone_after if tone_after is not None else residual) * np.sin(2 * math.pi * freq * t)
    ring = 0.06 * np.exp(-np.clip(t - rerelease, 0, None) / tau) * np.cos(2 * math.pi * 1360 * t)
    vout = 0.9 + np.where(t < change, before, np.where(t < rerelease, 0.0, after + ring))
    return t, [fsel, fsel], clock(t), rst, vout


def test_retune_settle_of_a_decaying_ring():
    tau = 0.6e-3
    settle, change, rerelease, final = measure.retune_settle_ms(*retune_case(tau), VDD)
    # the ring of 60 mV meets 10 mV (less the 1 mV residual) tau ln(60/9) after the release
    expected = (2.23e-3 - 2.003e-3 + tau * math.log(60 / 9)) * 1e3
    assert expected - 0.75 < settle <= expected + 0.05
    assert change == pytest.approx(2.003e-3, abs=1e-6)
    assert rerelease == pytest.approx(2.23e-3, abs=1e-6)
    assert final == pytest.approx(0.9, abs=0.002)


def test_retune_slower_ring_takes_longer():
    fast = measure.retune_settle_ms(*retune_case(0.4e-3), VDD)[0]
    slow = measure.retune_settle_ms(*retune_case(0.8e-3), VDD)[0]
    assert slow > fast + 0.5


def test_retune_code_that_never_loads_fails():
    # the tone of code 3 stays on the output, so the output never settles within 10 mV
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.retune_settle_ms(*retune_case(tone_after=0.1), VDD)


def test_retune_without_a_second_reset_fails():
    with pytest.raises(measure.MeasureError, match="rise once after the code changes"):
        measure.retune_settle_ms(*retune_case(rst_again=False), VDD)


def test_retune_fsel_that_never_falls_fails():
    t, fsel, clk, rst, vout = retune_case()
    with pytest.raises(measure.MeasureError, match="every fsel bit"):
        measure.retune_settle_ms(t, [fsel[0], np.full_like(t, VDD)], clk, rst, vout, VDD)


def retune_input(t):
    return 0.9 + 0.1 * np.sin(2 * math.pi * 3846.7 * t)


def write_retune(path, t, fsel, clk, rst, vout):
    write_wave(path, {"time": t, "v(in)": retune_input(t), "v(fsel1)": fsel[0], "v(fsel0)": fsel[1],
                      "v(clk)": clk, "v(out)": vout, "v(xdut.rst)": rst})


def test_retune_command_line(tmp_path, monkeypatch, capsys):
    # a fast ring, so that only the residual tone is left in the last millisecond
    t, fsel, clk, rst, vout = retune_case(tau=0.3e-3)
    write_retune(tmp_path / "retune.txt", t, fsel, clk, rst, vout)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["retune", "retune.txt", "--freq", "3846.7"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["tone_before_change_mv"]) == pytest.approx(100, rel=0.02)
    assert float(lines["rejection_after_change_db"]) == pytest.approx(40.0, abs=0.1)
    assert float(lines["change_ms"]) == pytest.approx(2.003, abs=0.001)
    assert 0.5 < float(lines["settle_ms"]) < 2.0
    write_wave(tmp_path / "retune.txt", {"time": t, "v(in)": retune_input(t), "v(fsel1)": fsel[0],
                                         "v(clk)": clk, "v(out)": vout, "v(xdut.rst)": rst})
    assert measure.main(["retune", "retune.txt"]) == 1


def test_retune_tones_read_the_tone_and_the_rejection():
    t, fsel, clk, rst, vout = retune_case(tau=0.3e-3, residual=0.0011)
    times, samples = measure.valid_samples(t, clk, vout, VDD, 0.2e-6)
    tone, rejection = measure.retune_tones(times, samples, np.interp(times, t, retune_input(t)), 2.003e-3,
                                           3846.7)
    assert tone == pytest.approx(0.1, rel=0.02)
    assert rejection == pytest.approx(-20 * math.log10(0.011), abs=0.1)


# The five records of a dead or stuck filter, each of which must fail the retune bench
def dead_after_change():
    t, fsel, clk, rst, vout = retune_case()
    return t, fsel, clk, rst, np.where(t < 2.003e-3, vout, 0.9)


def never_engaged():
    t, fsel, clk, rst, vout = retune_case()
    return t, fsel, clk, rst, np.full_like(t, 0.9)


def lands_on_code_1():
    # code 1 rejects the tone by 31.1 dB, which leaves 2.8 mV inside the 10 mV band
    return retune_case(residual=0.1 * 10 ** (-31.1 / 20))


def rst_never_rises():
    return retune_case(rst_again=False)


def rst_rises_twice():
    t, fsel, clk, rst, vout = retune_case()
    rst = np.where((t > 3.0e-3) & (t < 3.2e-3), VDD, rst)
    return t, fsel, clk, rst, vout


@pytest.mark.parametrize("record", [dead_after_change, never_engaged, lands_on_code_1, rst_never_rises,
                                    rst_rises_twice])
def test_retune_of_a_dead_or_stuck_filter_fails(record, tmp_path, monkeypatch):
    write_retune(tmp_path / "retune.txt", *record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["retune", "retune.txt", "--freq", "3846.7"]) == 1
