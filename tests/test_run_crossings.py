"""Cross-corner record tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import run_crossings  # noqa: E402
from run_crossings import Row, Run  # noqa: E402

PHASE = Row("pm", "stability", "pm_deg", "Phase margin", "deg", min=60.0)
SETTLE = Row("settle", "bias_design", "bias_settle_us", "Bias settling", "us", max=50.0)
RESET = Row("reset", "clkgen_check", "reset_periods", "Reset periods", min=7.9, max=8.1, ranked=False)


def run(bench, crossing, values, code=0):
    return Run(bench, crossing, ["signoff", "sim"], code, "", values, {})


# reading signoff's output

def test_values_known_answer():
    values = run_crossings.read_values(CASES / "crossings_values.csv")
    assert values == {"stability": [82.6694, 72.4579, 71.8957], "cross_ota_ugbw": [344.0]}


@pytest.mark.parametrize("name", ["crossings_values_garbled.csv", "crossings_values_short.csv",
                                  "crossings_values_header.csv", "no_such_file.csv"])
def test_values_garbled_or_missing_fails(name):
    with pytest.raises(ValueError):
        run_crossings.read_values(CASES / name)


def test_values_empty_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(ValueError):
        run_crossings.read_values(path)


def test_statuses_known_answer():
    statuses = run_crossings.read_statuses((CASES / "crossings_sim.txt").read_text())
    assert statuses == {"stability": "met on the schematic", "cross_ota_ugbw": "missed on the schematic",
                        "cross_bias_current": "measured on the schematic"}


# margins and the worst value

def test_margin_known_answer():
    assert run_crossings.margin(PHASE, 72.0) == pytest.approx(0.2)
    assert run_crossings.margin(SETTLE, 11.0) == pytest.approx(0.78)
    assert run_crossings.margin(PHASE, 48.0) == pytest.approx(-0.2)
    assert run_crossings.margin(SETTLE, 100.0) == pytest.approx(-1.0)
    assert run_crossings.margin(RESET, 8.0) == pytest.approx(0.1 / 8.1)


@pytest.mark.parametrize("values", [[82.7, 71.9, 72.5], [71.9, 72.5, 82.7], [82.7, 72.5, 71.9]])
def test_worst_of_a_min_row_is_lowest(values):
    assert run_crossings.worst(PHASE, values) == 71.9


@pytest.mark.parametrize("values", [[11.0, 22.0], [22.0, 11.0]])
def test_worst_of_a_max_row_is_highest(values):
    assert run_crossings.worst(SETTLE, values) == 22.0


def test_worst_without_values_fails():
    with pytest.raises(ValueError):
        run_crossings.worst(PHASE, [])


# the crossing for the whole filter

def results(first, second):
    return {"one": {"stability": run("stability", "one", {"pm": first})},
            "two": {"stability": run("stability", "two", {"pm": second})}}


@pytest.mark.parametrize("first, second, expected", [([82.0, 66.0], [75.0, 70.0], "one"),
                                                     ([75.0, 70.0], [82.0, 66.0], "two")])
def test_worst_crossing_in_both_orders(first, second, expected):
    name, scores = run_crossings.worst_crossing(results(first, second), [PHASE])
    assert name == expected
    assert scores[expected] == pytest.approx(0.1)


def test_worst_crossing_takes_nearest_row_across_blocks():
    found = {"one": {"stability": run("stability", "one", {"pm": [70.0]}),
                     "bias_design": run("bias_design", "one", {"settle": [45.0]})},
             "two": {"stability": run("stability", "two", {"pm": [66.0]}),
                     "bias_design": run("bias_design", "two", {"settle": [11.0]})}}
    name, scores = run_crossings.worst_crossing(found, [PHASE, SETTLE])
    assert name == "one"
    assert scores["one"] == pytest.approx(0.1)


def test_failed_run_is_worst():
    found = results([61.0], [90.0])
    found["two"]["stability"] = run("stability", "two", {}, code=1)
    name, scores = run_crossings.worst_crossing(found, [PHASE])
    assert name == "two"
    assert scores["two"] == -math.inf


def test_unranked_rows_do_not_pick():
    found = {"one": {"stability": run("stability", "one", {"pm": [80.0]}),
                     "clkgen_check": run("clkgen_check", "one", {"reset": [8.0]})},
             "two": {"stability": run("stability", "two", {"pm": [70.0]}),
                     "clkgen_check": run("clkgen_check", "two", {"reset": [8.0]})}}
    assert run_crossings.worst_crossing(found, [PHASE, RESET])[0] == "two"


def test_passing_run_without_value_fails():
    found = results([70.0], [80.0])
    found["one"]["stability"] = run("stability", "one", {})
    with pytest.raises(ValueError):
        run_crossings.worst_crossing(found, [PHASE])


# the record

def test_cell_marks_a_miss():
    missed = Run("stability", "one", [], 1, "", {"pm": [55.0]}, {"pm": "missed on the schematic"})
    met = Run("stability", "one", [], 0, "", {"pm": [65.0]}, {"pm": "met on the schematic"})
    assert run_crossings.cell(missed, PHASE) == "55 (missed)"
    assert run_crossings.cell(met, PHASE) == "65"
    assert run_crossings.cell(run("stability", "one", {}, code=1), PHASE) == "failed, no value"
    assert run_crossings.cell(None, PHASE) == "not run"


def test_replace_section_keeps_the_rest():
    text = (CASES / "crossings_corners.md").read_text()
    new = "## Cross corners\n\nNew record.\n"
    out = run_crossings.replace_section(text, new)
    assert "An old record" not in out
    assert "New record." in out
    assert out.index("Figures of the corner sweep.") < out.index("New record.") < out.index("## Later section")
    assert "Text that must stay." in out
    assert out.count("## Cross corners") == 1


def test_replace_section_appends_when_absent():
    out = run_crossings.replace_section("# Corner runs\n\nText.\n", "## Cross corners\n\nNew record.\n")
    assert out.endswith("## Cross corners\n\nNew record.\n")
    assert out.startswith("# Corner runs\n\nText.\n")


def test_misses_lists_missed_rows_and_crashes():
    text = (CASES / "crossings_sim.txt").read_text()
    missed = Run("stability", "one", [], 1, text, {"cross_ota_ugbw": [290.5]}, {})
    assert run_crossings.misses(missed) == ["row cross_ota_ugbw, missed on the schematic: 290.5 kHz "
                                            "(at least 300) at ss_cold_hv"]
    crashed = Run("clkgen_check", "one", [], 1, "clkgen_check one: ngspice failed\n\n", {}, {})
    assert run_crossings.misses(crashed) == ["clkgen_check one: ngspice failed"]
    assert run_crossings.misses(Run("stability", "one", [], 0, "row pm, met: 70", {}, {})) == []


def test_limit_words():
    assert run_crossings.limit_words(PHASE) == "at least 60"
    assert run_crossings.limit_words(SETTLE) == "at most 50"
    assert run_crossings.limit_words(RESET) == "7.9 to 8.1"
    assert run_crossings.limit_words(Row("x", "b", "f", "about")) == "none"


# reading back an earlier run

def place_run(root, printed, values="crossings_values.csv"):
    out = root / "build/crossings/runs/stability.ss_cold_hv"
    (out / "spec").mkdir(parents=True)
    (out / "printed.json").write_text((CASES / printed).read_text())
    if values:
        (out / "spec" / "values.csv").write_text((CASES / values).read_text())
    return root / "build/crossings"


def test_load_last_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(run_crossings, "ROOT", tmp_path)
    folder = place_run(tmp_path, "crossings_printed.json")
    found = run_crossings.load_last(folder, "stability", "ss_cold_hv")
    assert found.code == 1
    assert found.values["stability"] == [82.6694, 72.4579, 71.8957]
    assert found.statuses["cross_ota_ugbw"] == "missed on the schematic"
    assert found.stamp == "2026-12-24 05:01 UTC"


@pytest.mark.parametrize("printed", ["crossings_printed_garbled.json", "crossings_printed_other.json"])
def test_load_last_garbled_or_other_run_fails(tmp_path, monkeypatch, printed):
    monkeypatch.setattr(run_crossings, "ROOT", tmp_path)
    folder = place_run(tmp_path, printed)
    with pytest.raises(ValueError):
        run_crossings.load_last(folder, "stability", "ss_cold_hv")


def test_load_last_failed_run_with_garbled_values_stays_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(run_crossings, "ROOT", tmp_path)
    folder = place_run(tmp_path, "crossings_printed.json", "crossings_values_garbled.csv")
    found = run_crossings.load_last(folder, "stability", "ss_cold_hv")
    assert found.values == {}
    assert found.code == 1
    assert "not a number" in found.text


def test_load_last_without_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_crossings, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        run_crossings.load_last(tmp_path / "build/crossings", "stability", "ss_cold_hv")


def test_passing_run_without_values_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_crossings, "ROOT", tmp_path)
    out = tmp_path / "build/crossings/runs/stability.ss_cold_hv"
    out.mkdir(parents=True)
    with pytest.raises(ValueError):
        run_crossings.load(out.relative_to(tmp_path), "stability", "ss_cold_hv", [], 0, "", "")
