"""Model bench: parameter file, OTA DC figures, sinusoid fit, rejection, noise and the model itself."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import model as bench  # noqa: E402
from capplan import noise as measure  # noqa: E402
from capplan import read_capacitors, response, unit_capacitance  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CAPS = os.path.join(ROOT, "cells", "pbp_caps.spice")
MODEL = os.path.join(ROOT, "model", "pbp_filter_model.sv")
FS = 50e3


def nominal(**changes):
    """Parameters at tt from the committed plan, with ideal OTAs unless changed."""
    params = {"vdd": 1.8, "vcm": 0.9, "temperature_c": 27.0, "clock_hz": FS,
              "ota_gain_db": 200.0, "ota_offset_v": 0.0, "ota_out_low_v": 0.2,
              "ota_out_high_v": 1.6, "ota_noise_v_rthz": 0.0}
    for biquad, caps in read_capacitors(CAPS).capacitors("nom").items():
        for cap, value in caps.items():
            params[f"{cap.lower()}{biquad}"] = value
    params.update(changes)
    return params


# parameter file

def test_parameters_read_back(tmp_path):
    params = nominal(ota_offset_v=-1.25e-3, cq2=3.5e-13)
    path = tmp_path / "params.txt"
    bench.write_parameters(params, path)
    back = bench.read_parameters(path)
    assert back["ota_offset_v"] == pytest.approx(-1.25e-3, rel=1e-9, abs=0)
    assert back["cq2"] == pytest.approx(3.5e-13, rel=1e-9, abs=0)
    assert back["cq1"] != back["cq2"]
    assert set(back) == set(bench.PARAMETERS)


def test_writer_refuses_missing_or_unknown_names(tmp_path):
    params = nominal()
    del params["ci1"]
    with pytest.raises(bench.ModelError, match="ci1"):
        bench.write_parameters(params, tmp_path / "a.txt")
    with pytest.raises(bench.ModelError, match="nokit"):
        bench.write_parameters(nominal(nokit=1.0), tmp_path / "b.txt")
    with pytest.raises(bench.ModelError):
        bench.write_parameters(nominal(vcm=float("nan")), tmp_path / "c.txt")


@pytest.mark.parametrize("case, message", [
    ("model_params_unknown.txt", "unknown parameter"),
    ("model_params_missing.txt", "missing"),
    ("model_params_garbled.txt", "expected 'name value'"),
    ("model_params_twice.txt", "twice"),
    ("model_params_overflow.txt", "out of range"),
    ("model_params_absent.txt", "cannot read"),
])
def test_garbled_parameter_file_fails(case, message):
    with pytest.raises(bench.ModelError, match=message):
        bench.read_parameters(os.path.join(CASES, case))


# OTA DC figures

def test_printed_values_read_once():
    text = "Circuit: x\nota_vcm = 9.000000e-01\nota_follower = 8.995000e-01\nota_gain = 1.000000e+04\n"
    values = bench.read_printed(text, ("ota_vcm", "ota_follower", "ota_gain"))
    assert values["ota_follower"] == pytest.approx(0.8995, rel=1e-12, abs=0)
    with pytest.raises(bench.ModelError, match="ota_gain"):
        bench.read_printed(text.replace("ota_gain", "ota_gian"), ("ota_gain",))
    with pytest.raises(bench.ModelError, match="found 2"):
        bench.read_printed(text + "ota_vcm = 1.0\n", ("ota_vcm",))
    with pytest.raises(bench.ModelError):
        bench.read_printed("ota_gain = 1.0e4x\n", ("ota_gain",))


def stage(low_edge, high_edge, vcm=0.9, step=5e-3):
    """A -1 stage whose slope is 1 within its range and falls by 0.1 per 100 mV outside it.

    low_edge and high_edge are the output swings below and above vcm where the slope
    starts to fall; the slope reaches 0.99 1 mV further out.
    """
    source = np.arange(vcm - 0.8, vcm + 0.8 + step / 2, step)
    fine = np.linspace(source[0], source[-1], 160001)
    u = fine - vcm
    slope = np.clip(1 - np.where(u > 0, u - low_edge, -u - high_edge).clip(0) / 0.1, 0, 1)
    output = vcm - np.concatenate(([0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(fine))))
    output += vcm - np.interp(vcm, fine, output)
    return source, np.interp(source, fine, output)


def test_output_range_known_edges():
    source, output = stage(low_edge=0.30, high_edge=0.50)
    low, high = bench.output_range(source, output, 0.9)
    assert low == pytest.approx(0.9 - 0.301, abs=3e-3)
    assert high == pytest.approx(0.9 + 0.501, abs=3e-3)
    source, output = stage(low_edge=0.50, high_edge=0.30)
    low, high = bench.output_range(source, output, 0.9)
    assert low == pytest.approx(0.9 - 0.501, abs=3e-3)
    assert high == pytest.approx(0.9 + 0.301, abs=3e-3)


def test_output_range_fails_without_edges_or_gain():
    source = np.linspace(0.1, 1.7, 321)
    with pytest.raises(bench.ModelError, match="whole sweep"):
        bench.output_range(source, 1.8 - source, 0.9)
    with pytest.raises(bench.ModelError, match="slope"):
        bench.output_range(source, 0.9 - 0.5 * (source - 0.9), 0.9)


def write_sweep(path, source, output):
    with open(path, "w") as handle:
        handle.write(" v-sweep         v(dc_range_out)\n")
        for x, y in zip(source, output):
            handle.write(f" {x:.8e}  {y:.8e} \n")


def test_ota_figures_from_a_known_run(tmp_path):
    source, output = stage(low_edge=0.40, high_edge=0.45)
    path = tmp_path / "ota_dc_sweep.txt"
    write_sweep(path, source, output)
    log = "ota_vcm = 9.000000e-01\nota_follower = 9.005000e-01\nota_gain = 1.000000e+04\n"
    figures = bench.ota_figures(log, str(path))
    assert figures["ota_gain_db"] == pytest.approx(80.0, abs=1e-9)
    assert figures["ota_offset_v"] == pytest.approx(0.5e-3, rel=1e-6, abs=0)
    assert figures["ota_out_low_v"] == pytest.approx(0.499, abs=3e-3)
    assert figures["ota_out_high_v"] == pytest.approx(1.351, abs=3e-3)


def test_garbled_or_absent_sweep_fails(tmp_path):
    with pytest.raises(bench.ModelError, match="cannot read"):
        bench.read_sweep(os.path.join(CASES, "ota_dc_sweep_garbled.txt"))
    with pytest.raises(bench.ModelError, match="no sweep"):
        bench.read_sweep(str(tmp_path / "absent.txt"))
    source, output = stage(0.3, 0.3)
    path = tmp_path / "falling.txt"
    write_sweep(path, source[::-1], output[::-1])
    with pytest.raises(bench.ModelError, match="rise"):
        bench.read_sweep(str(path))


# sinusoid fit and rejection

def test_fit_finds_amplitude_beside_offset_and_other_tone():
    t = (np.arange(515) + 1) / FS
    y = 0.9 + 0.037 * np.cos(2 * np.pi * 1360 * t + 0.7) + 0.02 * np.sin(2 * np.pi * 4080 * t)
    assert bench.fit_sinusoid(t, y, 1360.0) == pytest.approx(0.037, rel=2e-3)
    with pytest.raises(bench.ModelError):
        bench.fit_sinusoid(t[:3], y[:3], 1360.0)


def test_gain_from_samples_known_ratio():
    k = np.arange(500)
    t_out, t_in = (k + 1) / FS, (k + 0.5) / FS
    vin = 0.9 + 0.1 * np.sin(2 * np.pi * 600 * t_in)
    vout = 0.9 + 0.05 * np.sin(2 * np.pi * 600 * t_out + 1.0)
    samples = np.column_stack([t_out, vout, t_in, vin])
    assert bench.gain_from_samples(samples, 600.0) == pytest.approx(-6.0206, abs=1e-3)
    swapped = np.column_stack([t_in, vin, t_out, vout])
    assert bench.gain_from_samples(swapped, 600.0) == pytest.approx(6.0206, abs=1e-3)


def test_rejection_is_positive_when_rejected():
    assert bench.rejection_db(0.2, -30.0) == pytest.approx(30.2)
    assert bench.rejection_db(-30.0, 0.2) == pytest.approx(-30.2)


def test_record_holds_whole_periods():
    assert bench.record_cycles(1360.0, FS) == 515
    assert bench.record_cycles(600.0, FS) == 500
    assert bench.record_cycles(3000.0, FS) == 500


def test_samples_must_be_complete(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("1 2 3 4\n5 6 7 8\n")
    assert bench.read_samples(str(path), 2).shape == (2, 4)
    with pytest.raises(bench.ModelError):
        bench.read_samples(str(path), 3)
    path.write_text("1 2 3 4\n5 6 7\n")
    with pytest.raises(bench.ModelError):
        bench.read_samples(str(path), 2)
    with pytest.raises(bench.ModelError, match="no samples"):
        bench.read_samples(str(tmp_path / "absent.txt"), 2)


# in-band noise

def test_band_power_of_white_noise_and_tones():
    rng = np.random.default_rng(3)
    sigma = 1e-3
    y = sigma * rng.standard_normal(16384)
    expected = sigma**2 * 2 * (1540 - 1200) / FS
    assert bench.band_power(y, FS) == pytest.approx(expected, rel=0.15)
    t = np.arange(16384) / FS
    tone = 0.9 + 2e-3 * np.sin(2 * np.pi * 1360 * t)
    assert bench.band_power(tone, FS) == pytest.approx(2e-6, rel=0.01)
    outside = 2e-3 * np.sin(2 * np.pi * 3000 * t)
    assert bench.band_power(outside, FS) < 1e-6 * 2e-6


def test_band_power_refuses_short_or_broken_records():
    with pytest.raises(bench.ModelError):
        bench.band_power(np.zeros(10), FS)
    with pytest.raises(bench.ModelError):
        bench.band_power(np.full(4096, np.nan), FS)


# model in Verilator

def test_model_defaults_follow_the_committed_plan():
    text = open(MODEL).read()
    unit = re.search(r"UNIT_F = 2\.0e-15 \* ([0-9.]+) \* ([0-9.]+);", text)
    assert float(unit.group(1)) ** 2 * 2.0e-15 == pytest.approx(unit_capacitance(4, "nom"), rel=1e-9)
    defaults = {(m.group(1).upper(), int(m.group(2))): int(m.group(3))
                for m in re.finditer(r'value\["(c[a-z])(\d)"\] = (\d+) \* UNIT_F;', text)}
    counts = read_capacitors(CAPS).counts
    assert defaults == {(cap, b): n for b, caps in counts.items() for cap, n in caps.items()}


@pytest.fixture(scope="module")
def built():
    return bench.build_model()


def run_binary(binary, folder, *arguments):
    return subprocess.run([binary, "+out=samples.txt", "+record=4", "+settle=4", *arguments],
                          cwd=folder, capture_output=True, text=True)


@pytest.mark.parametrize("case", ["model_params_unknown.txt", "model_params_missing.txt",
                                  "model_params_garbled.txt", "model_params_twice.txt",
                                  "model_params_overflow.txt", "model_params_absent.txt"])
def test_model_stops_on_a_garbled_parameter_file(built, tmp_path, case):
    result = run_binary(built, tmp_path, f"+params={os.path.join(os.path.abspath(CASES), case)}")
    assert result.returncode != 0
    assert "pbp_filter_model" in result.stdout + result.stderr


def test_model_runs_alone_on_nominal_values(built, tmp_path):
    result = run_binary(built, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "nominal tt parameters" in result.stdout


def test_ideal_model_matches_the_planned_response(tmp_path):
    path = tmp_path / "ideal.txt"
    params = nominal()
    bench.write_parameters(params, path)
    counts = read_capacitors(CAPS).counts
    for frequency in (600.0, 1360.0, 3000.0):
        planned = 20 * math.log10(abs(response(counts, frequency)))
        assert bench.run_model(str(path), frequency, 0.1, str(tmp_path)) == pytest.approx(planned, abs=0.05)


def test_finite_gain_lowers_the_centre_gain(tmp_path):
    ideal, finite = tmp_path / "ideal.txt", tmp_path / "finite.txt"
    bench.write_parameters(nominal(), ideal)
    bench.write_parameters(nominal(ota_gain_db=40.0), finite)
    loss = (bench.run_model(str(ideal), 1360.0, 0.1, str(tmp_path))
            - bench.run_model(str(finite), 1360.0, 0.1, str(tmp_path)))
    assert 0.5 < loss < 3.0


def test_offset_reaches_the_output_with_its_sign(tmp_path):
    path = tmp_path / "offset.txt"
    bench.write_parameters(nominal(ota_offset_v=5e-3), path)
    samples = bench.simulate(str(path), str(tmp_path), 1360.0, 0.0, 1500, 100)
    assert np.mean(samples[:, 1]) - 0.9 > 2e-3


def model_noise(params, folder, seeds=(1, 2, 3, 4)):
    path = os.path.join(folder, "noise.txt")
    bench.write_parameters(params, path)
    gain = bench.run_model(path, 1360.0, 0.1, folder)
    return math.sqrt(np.mean([bench.run_noise(path, folder, gain, seed=s) ** 2 for s in seeds]))


def test_ktc_injection_gives_the_measure(tmp_path):
    params = nominal()
    expected = measure.ktc_noise(bench.capacitors_of(params), 27.0).input_referred
    assert model_noise(params, str(tmp_path)) == pytest.approx(expected, rel=0.12)


def test_ota_injection_gives_its_noise_gain(tmp_path):
    params = nominal(temperature_c=-273.14, ota_noise_v_rthz=300e-9)
    expected = measure.ota_noise(bench.capacitors_of(params), (300e-9) ** 2).input_referred
    assert model_noise(params, str(tmp_path)) == pytest.approx(expected, rel=0.12)


def test_noise_follows_its_seed(tmp_path):
    path = tmp_path / "params.txt"
    bench.write_parameters(nominal(), path)
    first = bench.run_noise(str(path), str(tmp_path), 0.0, seed=5, record=2048)
    again = bench.run_noise(str(path), str(tmp_path), 0.0, seed=5, record=2048)
    other = bench.run_noise(str(path), str(tmp_path), 0.0, seed=6, record=2048)
    assert first == again
    assert first != other


def test_agreement_entry_needs_the_signoff_environment(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.ModelError, match="SIGNOFF_HEADER"):
        bench.agreement_gain_db(str(tmp_path))
