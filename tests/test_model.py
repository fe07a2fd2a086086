"""Model bench: parameter file, capacitor parts, OTA DC figures, fits, windows, codes, noise and the model."""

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
from capplan import codes  # noqa: E402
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
    unit = unit_capacitance(4, "nom")
    for biquad, caps in read_capacitors(CAPS).parts.items():
        for cap, parts in caps.items():
            if cap in bench.BANKED[biquad]:
                for part, count in enumerate(parts):
                    params[bench.part_name(cap, biquad, part)] = count * unit
            else:
                params[bench.part_name(cap, biquad)] = parts[0] * unit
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
    del params["ci1_b2"]
    with pytest.raises(bench.ModelError, match="ci1_b2"):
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
    defaults = {m.group(1): int(m.group(2)) for m in re.finditer(r'value\["(c\w+)"\] = (\d+) \* UNIT_F;', text)}
    defaults.update({m.group(1): 0 for m in re.finditer(r'value\["(c\w+)"\] = 0\.0;', text)})
    unit = unit_capacitance(4, "nom")
    planned = {name: round(value / unit) for name, value in nominal().items() if re.fullmatch(r"c[a-z]\d\w*", name)}
    assert defaults == planned
    assert defaults["ca1_b3"] == 48 and defaults["ci1_b2"] == 1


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


@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_ideal_model_matches_the_planned_response(tmp_path, code):
    path = tmp_path / "ideal.txt"
    bench.write_parameters(nominal(), path)
    counts = read_capacitors(CAPS).counts_at(code)
    for frequency in (0.441 * codes.centre_hz(code), codes.centre_hz(code), 2.206 * codes.centre_hz(code)):
        planned = 20 * math.log10(abs(response(counts, frequency)))
        measured = bench.run_model(str(path), frequency, 0.1, str(tmp_path), code=code)
        assert measured == pytest.approx(planned, abs=0.05)


def test_code_reaches_the_banks(tmp_path):
    path = tmp_path / "ideal.txt"
    bench.write_parameters(nominal(), path)
    top = codes.centre_hz(3)
    assert bench.run_model(str(path), top, 0.1, str(tmp_path), code=3) == pytest.approx(0.0, abs=0.2)
    assert bench.run_model(str(path), top, 0.1, str(tmp_path), code=0) < -25.0


@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_code_figures_match_the_planner(tmp_path, code):
    path = tmp_path / "ideal.txt"
    bench.write_parameters(nominal(), path)
    figures = bench.code_figures(str(path), str(tmp_path), code)
    planned = codes.figures(read_capacitors(CAPS).counts_at(code), code)
    assert figures["gain_db"] == pytest.approx(planned["gain_db"], abs=0.01)
    assert figures["rejection_low_db"] == pytest.approx(planned["rejection_low_db"], abs=0.05)
    assert figures["rejection_high_db"] == pytest.approx(planned["rejection_high_db"], abs=0.05)
    assert figures["centre_error_pct"] == pytest.approx(planned["centre_error_pct"], abs=0.01)
    low, high = codes.band_hz(code)
    assert figures["edge_low_hz"] == pytest.approx(low, rel=0.01)
    assert figures["edge_high_hz"] == pytest.approx(high, rel=0.01)


def test_swapped_banks_move_the_centre(tmp_path):
    params = nominal()
    params["ca1_b1"], params["ca1_b3"] = params["ca1_b3"], params["ca1_b1"]
    path = tmp_path / "swapped.txt"
    bench.write_parameters(params, path)
    assert bench.code_figures(str(path), str(tmp_path), 2)["centre_error_pct"] > 3.0
    assert bench.code_figures(str(path), str(tmp_path), 3)["centre_error_pct"] < 0.2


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


def test_corner_parameters_need_the_signoff_environment(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.ModelError, match="SIGNOFF_HEADER"):
        bench.corner_parameters(str(tmp_path))


# codes and the centre of the passband

def test_capacitors_follow_the_engaged_banks():
    params = nominal()
    unit = unit_capacitance(4, "nom")
    assert bench.capacitors_of(params, 0)[1]["CA"] == pytest.approx(160 * unit)
    assert bench.capacitors_of(params, 1)[1]["CA"] == pytest.approx(112 * unit)
    assert bench.capacitors_of(params, 2)[2]["CB"] == pytest.approx(159 * unit)
    assert bench.capacitors_of(params, 3)[1]["CI"] == pytest.approx(18 * unit)
    assert bench.capacitors_of(params, 1)[1]["CI"] == pytest.approx(19 * unit)
    assert bench.capacitors_of(params, 3)[2]["CF"] == pytest.approx(116 * unit)


def bell(centre, half_width, peak_db=0.3):
    # a response whose -3.0103 dB points below the peak lie at centre / half_width and centre * half_width
    def gain_at(f):
        x = math.log(f / centre) / math.log(half_width)
        return peak_db - 10 * math.log10(1 + x ** 4)
    return gain_at


def test_crossing_finds_known_edges_on_both_sides():
    gain_at = bell(1500.0, 1.12)
    target = 0.3 - bench.EDGE_DB
    assert bench.crossing_hz(gain_at, target, 1500.0, 600.0) == pytest.approx(1500.0 / 1.12, rel=1e-6)
    assert bench.crossing_hz(gain_at, target, 1500.0, 3300.0) == pytest.approx(1500.0 * 1.12, rel=1e-6)


def test_crossing_without_a_bracket_or_steps_fails():
    gain_at = bell(1500.0, 1.12)
    with pytest.raises(bench.ModelError, match="no -3 dB edge"):
        bench.crossing_hz(gain_at, 0.3 - bench.EDGE_DB, 1500.0, 1510.0)
    with pytest.raises(bench.ModelError, match="no -3 dB edge"):
        bench.crossing_hz(gain_at, 0.3 - bench.EDGE_DB, 600.0, 1500.0)
    with pytest.raises(bench.ModelError, match="did not close"):
        bench.crossing_hz(gain_at, 0.3 - bench.EDGE_DB, 1500.0, 600.0, steps=2)


def test_centre_error_of_known_edges():
    assert bench.centre_error_pct(1200.0, 1541.3, 1360.0) == pytest.approx(0.0, abs=0.01)
    assert bench.centre_error_pct(1212.0, 1556.7, 1360.0) == pytest.approx(1.0, abs=0.01)
    assert bench.centre_error_pct(1188.0, 1525.9, 1360.0) == pytest.approx(1.0, abs=0.01)
    with pytest.raises(bench.ModelError):
        bench.centre_error_pct(1541.3, 1200.0, 1360.0)


# capacitor parts

def test_parts_deck_drives_every_part_alone():
    text = open(CAPS).read()
    deck, labels = bench.parts_deck(text, "header.spice", "cells.spice")
    assert len(labels) == 6 + 7 + 6 + 6
    assert "1_ci_2" in labels and "1_ci_1" not in labels and "2_cb_3" in labels
    line = next(line for line in deck.splitlines() if line.startswith("x_1_ca_3 "))
    nets = line.split()[1:-1]
    assert nets[-7 + 2] == "n_1_ca_3" and nets.count("0") == len(nets) - 1
    line = next(line for line in deck.splitlines() if line.startswith("x_2_cq_0 "))
    assert line.split()[1:-1][9] == "n_2_cq_0" and len(line.split()[1:-1]) == 16


def printed(values):
    return "\n".join(f"c_{label} = {value}" for label, value in values.items()) + "\n"


def test_parts_read_back_with_absent_banks_at_zero():
    text = open(CAPS).read()
    _, labels = bench.parts_deck(text, "h", "n")
    values = {label: f"{(i + 1) * 1e-14:e}" for i, label in enumerate(labels)}
    params = bench.read_parts(printed(values), labels)
    assert params["ca1_fix"] == pytest.approx(1e-14)
    assert params["ci1_b2"] == pytest.approx(float(values["1_ci_2"]))
    assert params["ci1_b1"] == 0.0 and params["ci1_b3"] == 0.0
    assert params["cb2_b3"] == pytest.approx(float(values["2_cb_3"]))
    assert params["cb2_b3"] != params["cb2_b2"]


def test_parts_printed_wrong_fail():
    text = open(CAPS).read()
    _, labels = bench.parts_deck(text, "h", "n")
    values = {label: "1.0e-12" for label in labels}
    with pytest.raises(bench.ModelError, match="found 0"):
        bench.read_parts(printed({k: v for k, v in values.items() if k != "2_ca_1"}), labels)
    with pytest.raises(bench.ModelError, match="found 2"):
        bench.read_parts(printed(values) + "c_1_cf_0 = 1.0e-12\n", labels)
    with pytest.raises(bench.ModelError, match="measures"):
        bench.read_parts(printed(dict(values, **{"1_cq_0": "3.0e-17"})), labels)
    with pytest.raises(bench.ModelError, match="cannot read"):
        bench.read_parts(printed(dict(values, **{"1_cq_0": "2.0e-13pF"})), labels)


def test_arrays_with_unknown_ports_fail():
    text = open(CAPS).read()
    with pytest.raises(bench.ModelError, match="cf_b1"):
        bench.parts_deck(text.replace("cb_b3 ci_b2", "cb_b3 ci_b2 cf_b1"), "h", "n")
    with pytest.raises(bench.ModelError, match="ci_b2"):
        bench.parts_deck(text.replace("cb_b2 cb_b3\n", "cb_b2 cb_b3 ci_b2\n"), "h", "n")
    with pytest.raises(bench.ModelError, match="must begin"):
        bench.parts_deck(text.replace("pbp_caps2 a_vg a_out", "pbp_caps2 a_out a_vg"), "h", "n")
    with pytest.raises(Exception, match="pbp_caps2"):
        bench.parts_deck(text.replace(".subckt pbp_caps2", "* .subckt pbp_caps2"), "h", "n")


# windows shared with the transistor runs

def test_release_offset_puts_the_model_release_nearest():
    assert bench.release_offset(0.19e-3, FS) == 9
    assert bench.release_offset(0.2e-3, FS) == 9
    assert bench.release_offset(0.216e-3, FS) == 10
    with pytest.raises(bench.ModelError):
        bench.release_offset(0.0, FS)


def test_window_holds_whole_periods_before_the_stop():
    times = np.arange(1, 501) / FS
    mask = bench.window_mask(times, times[-1], [1000.0], 2)
    assert np.count_nonzero(mask) == 100 and times[mask][-1] == times[-1]
    earlier = bench.window_mask(times, times[-1], [1000.0, 3000.0], 1, skip=1)
    assert np.count_nonzero(earlier) == 50 and times[earlier][-1] == pytest.approx(times[-1] - 1e-3)
    with pytest.raises(bench.ModelError, match="outside"):
        bench.window_mask(times, times[-1], [100.0], 2)
    with pytest.raises(bench.ModelError, match="outside"):
        bench.window_mask(times, times[-1] + 1e-3, [1000.0], 1)


def test_two_tone_gains_in_both_orders():
    t_in = (np.arange(2000) + 0.5) / FS
    t_out = t_in + 0.5 / FS
    vin = 0.9 + 0.1 * np.sin(2 * np.pi * 600 * t_in) + 0.1 * np.sin(2 * np.pi * 3000 * t_in)
    vout = (0.9 + 0.002 * np.sin(2 * np.pi * 600 * t_out + 1) + 0.001 * np.sin(2 * np.pi * 3000 * t_out)
            + 0.05 * np.sin(2 * np.pi * 1200 * t_out))
    gains = bench.window_gains(t_out, vout, t_in, vin, [600.0, 3000.0], t_out[-1], 1)
    assert gains == pytest.approx([-33.979, -40.0], abs=1e-3)
    gains = bench.window_gains(t_out, vout, t_in, vin, [3000.0, 600.0], t_out[-1], 1)
    assert gains == pytest.approx([-40.0, -33.979], abs=1e-3)


def test_settling_change_of_a_growing_tone_fails():
    times = (np.arange(3000) + 1) / FS
    steady = 0.9 + 0.1 * np.sin(2 * np.pi * 1360 * times)
    assert abs(bench.window_change_db(times, steady, [1360.0], times[-1], 0.1)) < 1e-6
    growing = 0.9 + 0.1 * (1 + 30 * times) * np.sin(2 * np.pi * 1360 * times)
    change = 20 * math.log10((1 + 30 * (times[-1] - 0.5 / 1360)) / (1 + 30 * (times[-1] - 1.5 / 1360)))
    assert bench.window_change_db(times, growing, [1360.0], times[-1], 1.0) == pytest.approx(change, rel=0.05)
    with pytest.raises(bench.ModelError, match="not settled"):
        bench.window_change_db(times, growing, [1360.0], times[-1], 0.01)
    other = 0.9 + 0.1 * np.sin(2 * np.pi * 600 * times) + 0.01 * (1 + 30 * times) * np.sin(2 * np.pi * 3000 * times)
    with pytest.raises(bench.ModelError, match="not settled"):
        bench.window_change_db(times, other, [600.0, 3000.0], times[-1], 0.01)


def test_windowed_model_run_matches_its_long_run(tmp_path):
    path = tmp_path / "ideal.txt"
    bench.write_parameters(nominal(), path)
    (gain,), change = bench.windowed_run(str(path), str(tmp_path), [1360.0], 0.1, 0.19e-3, 20e-3, 2, 0.1)
    assert gain == pytest.approx(bench.run_model(str(path), 1360.0, 0.1, str(tmp_path)), abs=0.002)
    assert abs(change) < 0.01
    (short,), _ = bench.windowed_run(str(path), str(tmp_path), [1360.0], 0.1, 0.19e-3, 8.95e-3, 2, 0.1)
    assert 0.005 < gain - short < 0.03
    with pytest.raises(bench.ModelError, match="not settled"):
        bench.windowed_run(str(path), str(tmp_path), [1360.0], 0.1, 0.19e-3, 3e-3, 2, 0.1)
