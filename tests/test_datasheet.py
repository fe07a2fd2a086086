"""Datasheet figures: worst values, margins, sources and failing records"""

import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import datasheet  # noqa: E402
import noise as noise_bench  # noqa: E402
from capplan import capfile  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/datasheet_small.toml"
BLOCK = "tests/cases/datasheet_block.toml"
PENDING = CASES / "datasheet_pending"

# run folders as signoff lays them out, built from the flat case files
RUN_FILES = {
    "values.csv": "datasheet_values.csv",
    "gain/tt/cells.spice": "datasheet_cells_extracted.spice",
    "gain/ss_cold/cells.spice": "datasheet_cells_extracted.spice",
    "gain/ff_hot/cells.spice": "datasheet_cells_extracted.spice",
    "thd/tt/cells.spice": "datasheet_cells_extracted.spice",
    "model/tt/response.csv": "datasheet_response.csv",
    "wake/tt/wake.txt": "datasheet_wake.txt",
    **{f"{bench}/{corner}/cells.spice": "datasheet_cells_schematic.spice"
       for bench in ("noise", "stability") for corner in ("tt", "ss_cold", "ff_hot")},
    **{f"noise/{corner}/spectrum.csv": f"datasheet_spectrum_{corner}.csv" for corner in ("tt", "ss_cold", "ff_hot")},
}
BLOCK_FILES = {
    "values.csv": "datasheet_block_values.csv",
    "block/tt/cells.spice": "datasheet_cells_extracted.spice",
    "block/ff_hot/cells.spice": "datasheet_cells_extracted.spice",
}


def values(*pairs):
    return [datasheet.Value(number, where, where, "schematic") for number, where in pairs]


def small():
    return datasheet.load_configuration(ROOT / CONFIG)


def build_run(folder, files):
    for name, case in files.items():
        (folder / "spec" / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / "spec" / name)
    return folder


@pytest.fixture
def run(tmp_path):
    return build_run(tmp_path / "run", RUN_FILES)


@pytest.fixture
def block_run(tmp_path):
    return build_run(tmp_path / "block_run", BLOCK_FILES)


def run_with(tmp_path, values_file):
    """The case run with another values.csv."""
    folder = build_run(tmp_path / "other_run", RUN_FILES)
    shutil.copy(values_file, folder / "spec" / "values.csv")
    return folder


# worst value and margin

@pytest.mark.parametrize("order", [1, -1])
def test_max_row_takes_the_largest(order):
    row = datasheet.Row("noise", "noise", "noise.noise_uv", "uV", max=60.0)
    chosen, margin = datasheet.worst(row, values((47.18, "tt"), (54.6, "ff_hot"))[::order])
    print(f"max row: worst {chosen.number} at {chosen.where}, margin {margin:g}")
    assert chosen.where == "ff_hot"
    assert margin == pytest.approx(5.4)


@pytest.mark.parametrize("order", [1, -1])
def test_min_row_takes_the_smallest(order):
    row = datasheet.Row("stability", "pm", "stability.pm_deg", "deg", min=60.0)
    chosen, margin = datasheet.worst(row, values((71.9, "tt"), (71.4, "ff_hot"))[::order])
    assert chosen.where == "ff_hot"
    assert margin == pytest.approx(11.4)


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_row_takes_the_nearer_limit(order):
    row = datasheet.Row("gain", "gain", "gain.gain_db", "dB", min=-1.0, max=1.0)
    chosen, margin = datasheet.worst(row, values((0.6, "tt"), (-0.7, "ss_cold"))[::order])
    assert chosen.where == "ss_cold"
    assert margin == pytest.approx(0.3)


def test_missed_limit_gives_a_negative_margin():
    row = datasheet.Row("thd", "thd", "thd.thd_db", "dB", max=-55.0)
    chosen, margin = datasheet.worst(row, values((-40.8, "tt")))
    assert margin == pytest.approx(-14.2)


# source labels

def test_source_labels():
    assert datasheet.source_label("biquad1", "layout", ["pbp_biquad1"]) == "extracted"
    assert datasheet.source_label("gain", "schematic", ["pbp_biquad1"]) == "extracted pbp_biquad1, other blocks schematic"
    assert datasheet.source_label("noise", "schematic", []) == "schematic"
    assert datasheet.source_label("model", "schematic", []) == "model"
    assert datasheet.source_label("agreement", "schematic", ["pbp_biquad1"]).startswith("model against extracted")
    with pytest.raises(datasheet.DatasheetError, match="bench mystery"):
        datasheet.source_label("mystery", "configured", [])


def test_source_comes_from_the_run_folders(run):
    assert datasheet.extracted_cells(run, "gain") == ["pbp_biquad1"]
    assert datasheet.extracted_cells(run, "noise") == []
    with pytest.raises(datasheet.DatasheetError, match="no run folder"):
        datasheet.extracted_cells(run, "supply")


# the case run

def test_case_run_gives_every_row(run):
    figures, _ = datasheet.collect(small(), run, "A", datasheet.read_pending(PENDING))
    found = {result.row.name: result for result in figures}
    print({name: (result.status, result.source) for name, result in found.items()})
    assert found["gain"].worst.where == "ff_hot" and found["gain"].margin == pytest.approx(0.7)
    assert found["gain"].source == "extracted pbp_biquad1, other blocks schematic"
    assert found["noise"].source == "schematic" and found["noise"].status == "met"
    assert found["rejection"].status == "open" and "model bench" in found["rejection"].reason
    assert found["thd"].status.startswith("missed (stretch")


def test_missing_row_fails(tmp_path):
    run = run_with(tmp_path, CASES / "datasheet_values_missing_row.csv")
    with pytest.raises(datasheet.DatasheetError, match="stability"):
        datasheet.collect(small(), run, "A", datasheet.read_pending(PENDING))


def test_row_short_of_a_corner_fails(tmp_path):
    run = run_with(tmp_path, CASES / "datasheet_values_short_corner.csv")
    with pytest.raises(datasheet.DatasheetError, match="gain has no value at ff_hot"):
        datasheet.collect(small(), run, "A", datasheet.read_pending(PENDING))


def test_mismatch_samples_are_counted():
    configuration = small()
    row = datasheet.Row("gain_mismatch", "gain", "gain.gain_db", "dB", min=-1.0, max=1.0, samples=3)
    two = values((0.01, "tt sample 1"), (0.02, "tt sample 2"))
    for value in two:
        value.corner = "tt"
    assert datasheet.coverage_gap(row, two, configuration) == "2 of 3 mismatch samples"
    assert datasheet.coverage_gap(row, two + [datasheet.Value(0.0, "tt sample 3", "tt", "schematic")], configuration) == ""


def test_garbled_number_fails():
    with pytest.raises(datasheet.DatasheetError, match="47.1.8"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv", small())


def test_unknown_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="ss_hot"):
        datasheet.read_values(CASES / "datasheet_values_unknown_corner.csv", small())


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values file"):
        datasheet.read_values(tmp_path / "values.csv", small())


def test_places_of_samples_and_conditions_are_read():
    corners = small().corners
    assert datasheet.parse_where("tt sample 10001", corners) == "tt"
    assert datasheet.parse_where("ff_hot vdd=1.62 sample 3", corners) == "ff_hot"
    assert datasheet.parse_where("tt, mean of 8 samples", corners) == "tt"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where("tt at dawn", corners)


# plot records

def test_response_reads_and_garbled_fails(tmp_path):
    response = datasheet.read_response(CASES / "datasheet_response.csv")
    assert response["frequency_hz"][0] == pytest.approx(300.0)
    garbled = tmp_path / "response.csv"
    garbled.write_text("frequency_hz,gain_db\n300,-40\n400,nan\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_response(garbled)
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_response(tmp_path / "absent.csv")


def test_wake_time_starts_at_the_rise_of_en():
    data = datasheet.read_wake(CASES / "datasheet_wake.txt")
    assert data["time"][0] == pytest.approx(-50e-6, abs=1e-7)
    assert data["v(xdut.vbcp)"][-1] < 1.0


def test_noise_spectrum_integrates_to_the_figure():
    capacitors = capfile.read_capacitors(str(ROOT / "cells" / "pbp_caps.spice")).capacitors("nom")
    frequency = np.linspace(1000.0, 2000.0, 101)
    density = np.full_like(frequency, (120e-9) ** 2)
    total, ktc, amplifiers = noise_bench.estimate(capacitors, 27.0, frequency, density)
    grid, ktc_density, ota_density, total_density = noise_bench.spectrum(capacitors, 27.0, frequency, density, points=3401)
    band = (grid >= 1200.0) & (grid <= 1540.0)
    integrated = np.sqrt(np.trapezoid(total_density[band] ** 2, grid[band]))
    print(f"spectrum {integrated * 1e6:.3f} uV against the figure {total * 1e6:.3f} uV")
    assert integrated == pytest.approx(total, rel=2e-3)
    assert np.sqrt(np.trapezoid(ktc_density[band] ** 2, grid[band])) == pytest.approx(ktc, rel=2e-3)
    assert np.all(total_density > ktc_density) and np.all(total_density > ota_density)


# the whole generator

def arguments(tmp_path, run, block_run):
    return ["--config", CONFIG, "--run", str(run), "--leaf", BLOCK, str(block_run),
            "--pending", str(PENDING), "--out", str(tmp_path / "datasheet.md")]


def test_missing_spectrum_writes_no_datasheet(tmp_path, run, block_run):
    os.remove(run / "spec" / "noise" / "ff_hot" / "spectrum.csv")
    (tmp_path / "biquad1_layout.png").write_bytes(b"")
    assert datasheet.main(arguments(tmp_path, run, block_run)) == 1
    assert not (tmp_path / "datasheet.md").exists()


def test_case_datasheet_is_written(tmp_path, run, block_run):
    (tmp_path / "biquad1_layout.png").write_bytes(b"")
    assert datasheet.main(arguments(tmp_path, run, block_run)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by scripts/datasheet.py")
    assert "| Input-referred noise (estimate) | at most 60 | uV | 54.6 (3 values, 41.84 to 54.6) | ff_hot | +5.4 |" in text
    assert "open: the model bench is not run in this case" in text
    assert "| model | the model is not built in this case |" in text
    for name in datasheet.PLOT_FILES.values():
        assert 0 < (tmp_path / name).stat().st_size < 60_000


# run records

def test_report_gives_the_verdict(run):
    (run / "report.json").write_text('{"name": "datasheet_small", "verdict": "OPEN", "inputs": {}}\n')
    record = datasheet.run_record(run, small())
    assert record["verdict"] == "OPEN" and "report.json" in record["date"]


def test_garbled_report_fails(run):
    (run / "report.json").write_text('{"name": "datasheet_small", "verd')
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        datasheet.run_record(run, small())
    (run / "report.json").write_text('{"name": "biquad1", "verdict": "PASS"}\n')
    with pytest.raises(datasheet.DatasheetError, match="not of datasheet_small"):
        datasheet.run_record(run, small())


# every code's table

def test_code_of_reads_the_code():
    assert datasheet.code_of("tt") == 0
    assert datasheet.code_of("ff_hot fsel=3.0") == 3
    assert datasheet.code_of("ss_cold fsel=1") == 1


def test_code_table_takes_each_code_and_corner_its_own_value():
    value = datasheet.Value
    values = {
        "gain": [value(0.01, "tt", "tt", "layout"), value(0.2, "tt sample 3", "tt", "layout")],
        "tune_gain": [value(-0.3, "tt fsel=1.0", "tt", "layout"), value(0.4, "tt fsel=3.0", "tt", "layout"),
                      value(0.5, "ff_hot fsel=3.0", "ff_hot", "layout")],
        "tune_noise_3": [value(94.07, "ff_hot fsel=3.0", "ff_hot", "schematic")],
        "noise": [value(54.6, "ff_hot", "ff_hot", "schematic")],
    }
    lines = datasheet.code_table(values, ["tt", "ff_hot"])
    rows = {tuple(cell.strip() for cell in line.split("|")[1:5]): line for line in lines[2:]}
    assert "| 0.01 |" in rows[("0", "1.36", "1.20 to 1.54", "tt")]
    assert "| -0.3 |" in rows[("1", "1.92", "1.70 to 2.18", "tt")]
    assert "| 0.4 |" in rows[("3", "3.85", "3.39 to 4.36", "tt")]
    assert "| 0.5 |" in rows[("3", "3.85", "3.39 to 4.36", "ff_hot")]
    assert rows[("3", "3.85", "3.39 to 4.36", "ff_hot")].rstrip().endswith("| 94.07 |")
    assert rows[("0", "1.36", "1.20 to 1.54", "ff_hot")].rstrip().endswith("| 54.6 |")
    assert ("2", "2.72", "2.40 to 3.08", "tt") not in rows
