#!/usr/bin/env python3
"""potbandpass datasheet"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<changes>(?: [\w.]+=\S+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?")
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.MULTILINE)

# benches whose figures come from no transistor netlist
BENCH_SOURCES = {
    "model": "model",
    "logic": "model",
    "flow": "extracted",
}

WAKE_BIAS = ["v(xdut.vbn)", "v(xdut.vbcn)", "v(xdut.vbp)", "v(xdut.vbcp)"]
WAKE_COLUMNS = ["v(en)", "v(out)"] + WAKE_BIAS
PLOTS = ("response", "noise", "wake")
PLOT_FILES = {"response": "datasheet_response.png", "noise": "datasheet_noise.png", "wake": "datasheet_wake.png"}
LAYOUT_PNG = "biquad1_layout.png"
LEAVES = ("biquad1", "biquad2", "clkgen", "bias")


class DatasheetError(Exception):
    pass


# limits

@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str = ""
    min: float = None
    max: float = None
    corners: tuple = ()
    samples: int = 0
    stretch: bool = False
    statistic: str = "worst"

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limit(self):
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}"
        if self.min is not None:
            return f"at least {self.min:g}"
        return f"at most {self.max:g}"

    def margin(self, value):
        return min(sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None)


@dataclass
class Configuration:
    path: Path
    name: str
    kind: str
    corners: dict
    rows: list
    benches: dict


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_row(entry, where):
    try:
        name, figure = entry["name"], entry["figure"]
    except KeyError as missing:
        raise DatasheetError(f"{where}: a [[spec]] row has no {missing}") from None
    if not re.fullmatch(r"\w+\.\w+", figure):
        raise DatasheetError(f"{where}: row {name} has figure {figure!r}, not BENCH.NAME")
    bars = {key: entry.get(key) for key in ("min", "max")}
    for key, bar in bars.items():
        if bar is not None and (isinstance(bar, bool) or not isinstance(bar, (int, float)) or not math.isfinite(bar)):
            raise DatasheetError(f"{where}: row {name} has {key} = {bar!r}")
    if bars["min"] is None and bars["max"] is None:
        raise DatasheetError(f"{where}: row {name} has neither min nor max")
    return Row(name=name, about=entry.get("about", name), figure=figure, unit=entry.get("unit", ""),
               min=bars["min"], max=bars["max"], corners=tuple(entry.get("corners", ())),
               samples=entry.get("samples", 0), stretch=bool(entry.get("stretch", False)),
               statistic=entry.get("statistic", "worst"))


def load_configuration(path):
    """The rows and corners of a sign-off configuration, read from the limits files that it includes
    and from its own [[spec]] rows."""
    path = Path(path)
    settings = read_toml(path)
    includes = settings.get("include", [])
    includes = [includes] if isinstance(includes, str) else list(includes)
    if not includes:
        raise DatasheetError(f"{path}: includes no limits file")
    corners, rows, kind = {}, [], None
    for include in includes:
        limits_path = ROOT / include
        limits = read_toml(limits_path)
        kind = kind or limits.get("kind")
        for entry in limits.get("corner", []):
            corners[entry["name"]] = entry
        for entry in limits.get("spec", []):
            rows.append(read_row(entry, limits_path))
    # rows of the project's own, in the configuration itself
    for entry in settings.get("spec", []):
        rows.append(read_row(entry, path))
    if not rows:
        raise DatasheetError(f"{path}: its limits files hold no [[spec]] row")
    if len({row.name for row in rows}) != len(rows):
        raise DatasheetError(f"{path}: two rows share a name")
    benches = {entry["name"]: entry for entry in settings.get("bench", [])}
    return Configuration(path, settings.get("name", path.stem), kind or settings.get("kind", ""), corners, rows, benches)


# values of a run

@dataclass
class Value:
    number: float
    where: str
    corner: str
    netlist: str


def parse_where(text, corners):
    """The corner named at the start of a where field of values.csv."""
    match = WHERE.fullmatch(text.strip())
    if not match:
        raise DatasheetError(f"cannot read the place {text!r}")
    if match["corner"] not in corners:
        raise DatasheetError(f"the place {text!r} names no corner of the configuration ({', '.join(corners)})")
    return match["corner"]


def read_values(path, configuration):
    """{row: [Value]} from a values.csv written by signoff."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values file")
    rows = {row.name: row for row in configuration.rows}
    values = {}
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        place = f"{path}:{number}"
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{place}: {len(record)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = record
        if name not in rows:
            raise DatasheetError(f"{place}: row {name!r} is in no limits file of {configuration.path}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: {text!r} is not finite")
        if unit != rows[name].unit:
            raise DatasheetError(f"{place}: unit {unit!r}, but row {name} is in {rows[name].unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{place}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        try:
            corner = parse_where(where, configuration.corners)
        except DatasheetError as error:
            raise DatasheetError(f"{place}: {error}") from None
        values.setdefault(name, []).append(Value(value, where, corner, netlist))
    return values


def worst(row, values):
    """The value with the least margin, and that margin; the first of equals."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    chosen = min(values, key=lambda value: row.margin(value.number))
    return chosen, row.margin(chosen.number)


def coverage_gap(row, values, configuration):
    """What the values of a row lack against its corners and mismatch samples, or ""."""
    typical = [name for name, corner in configuration.corners.items() if corner.get("process") == "tt" and "res" not in corner]
    wanted = list(row.corners) or (typical[:1] if row.samples else list(configuration.corners))
    missing = [corner for corner in wanted if corner not in {value.corner for value in values}]
    if missing:
        return f"no value at {', '.join(missing)}"
    if row.samples and row.statistic == "worst":
        samples = {value.where for value in values if " sample " in value.where}
        if len(samples) < row.samples:
            return f"{len(samples)} of {row.samples} mismatch samples"
    return ""


# sources

def extracted_cells(run, bench):
    """The cells that signoff extracted from their layout in every run folder of a bench."""
    folder = Path(run) / "spec" / bench
    files = sorted(folder.glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"{folder}: no run folder with cells.spice, so the source of its figures is unknown")
    found = {tuple(sorted(EXTRACTED.findall(file.read_text()))) for file in files}
    if len(found) > 1:
        raise DatasheetError(f"{folder}: its runs mix extracted and schematic cells")
    return list(found.pop())


def source_label(bench, netlist, extracted):
    """Model, schematic or extracted, from the bench and the netlist column."""
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if netlist == "layout":
        transistors = "extracted"
    elif extracted and netlist == "schematic":
        transistors = f"extracted {', '.join(extracted)}, other blocks schematic"
    elif extracted:
        transistors = "extracted"
    elif netlist == "schematic":
        transistors = "schematic"
    else:
        raise DatasheetError(f"bench {bench}: netlist {netlist!r} with no extracted cell names no model, schematic or layout")
    return f"model against {transistors}" if bench == "agreement" else transistors


# open items

def read_pending(path):
    """[(key, reason)] of a pending list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no pending list")
    items = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise DatasheetError(f"{path}:{number}: {line.strip()!r} gives no reason")
        items.append((fields[0], fields[1].strip()))
    return items


def row_key_matches(key, configuration, row):
    parts = key.split(":")
    if len(parts) != 3 or parts[1] != "spec":
        return False
    name, _, item = parts
    named = fnmatchcase(configuration.name, name) or configuration.name.startswith(name + "-")
    return named and fnmatchcase(row.name, item.split("/")[0])


def open_reason(pending, configuration, row):
    reasons = [reason for key, reason in pending if row_key_matches(key, configuration, row)]
    return "; ".join(reasons)


# run records

def run_record(run, configuration):
    """What can be told of a run folder: verdict, date and the commit whose files it ran."""
    run = Path(run)
    record = {"folder": str(run), "config": str(configuration.path), "verdict": "", "date": "", "commit": ""}
    report = run / "report.json"
    if not report.is_file():
        values = run / "spec" / "values.csv"
        record["date"] = datetime.date.fromtimestamp(values.stat().st_mtime).isoformat() + " (values.csv)"
        return record
    try:
        data = json.loads(report.read_text())
        record["verdict"] = data["verdict"]
        inputs = data.get("inputs", {})
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report}: cannot read the report ({error})") from None
    if data.get("name") not in (None, configuration.name):
        raise DatasheetError(f"{report}: a run of {data.get('name')}, not of {configuration.name}")
    record["date"] = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat() + " (report.json)"
    record["commit"] = matching_commit(inputs)
    return record


def matching_commit(inputs):
    """HEAD's short hash if every tracked input of the run has HEAD's content, else ""."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        listing = subprocess.run(["git", "ls-tree", "-r", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return ""
    blobs = {}
    for line in listing.splitlines():
        meta, path = line.split("\t", 1)
        blobs[path] = meta.split()[2]
    tracked = [path for path in inputs if path in blobs]
    if not tracked:
        return ""
    for path in tracked:
        content = subprocess.run(["git", "cat-file", "blob", blobs[path]], cwd=ROOT, capture_output=True, check=True).stdout
        if hashlib.sha256(content).hexdigest() != inputs[path]:
            return ""
    return head


# plot records

def read_columns(path, header):
    """Columns of a CSV file with exactly this header, finite numbers and at least two lines."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        records = [record for record in csv.reader(handle) if record]
    if not records or records[0] != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    rows = []
    for number, record in enumerate(records[1:], start=2):
        try:
            numbers = [float(field) for field in record]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in {record}") from None
        if len(numbers) != len(header) or not all(map(math.isfinite, numbers)):
            raise DatasheetError(f"{path}:{number}: needs {len(header)} finite numbers")
        rows.append(numbers)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: the first column does not rise")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_response(path):
    return read_columns(path, ["frequency_hz", "gain_db"])


def read_spectrum(path):
    data = read_columns(path, ["frequency_hz", "ktc_nv_rthz", "ota_nv_rthz", "total_nv_rthz"])
    if np.any(data["total_nv_rthz"] <= 0):
        raise DatasheetError(f"{path}: a total density is not positive")
    return data


def read_wake(path):
    """Wake-up waveforms with time measured from the rise of en."""
    try:
        data = measure.load(str(path), WAKE_COLUMNS)
        start = measure.first_crossing(data["time"], data["v(en)"], float(np.max(data["v(en)"])) / 2, True, "en")
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    data["time"] = data["time"] - start
    return data


def plot_records(run, configuration, values, left_out):
    """Everything that the plots need, read before any file is written."""
    run = Path(run) / "spec"
    records = {}
    if "response" not in left_out:
        gains = sorted(values.get("gain", []), key=lambda value: list(configuration.corners).index(value.corner))
        if not gains:
            raise DatasheetError("the response plot needs the values of row gain")
        records["response"] = (read_response(run / "model" / "tt" / "response.csv"), gains)
    if "noise" not in left_out:
        corners = list(dict.fromkeys(value.corner for value in values.get("noise", [])))
        if not corners:
            raise DatasheetError("the noise plot needs the values of row noise")
        records["noise"] = {corner: read_spectrum(run / "noise" / corner / "spectrum.csv") for corner in corners}
    if "wake" not in left_out:
        records["wake"] = read_wake(run / "wake" / "tt" / "wake.txt")
    return records


# plots

def figure(height=2.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt, plt.figure(figsize=(6.0, height), dpi=100)


def save(plt, chart, path):
    import io

    from PIL import Image, PngImagePlugin

    # quantise to a small palette to keep each picture small in the repository
    chart.tight_layout()
    buffer = io.BytesIO()
    chart.savefig(buffer, format="png", dpi=100)
    plt.close(chart)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", "Generated by scripts/datasheet.py")
    image.save(path, optimize=True, pnginfo=info)


def plot_response(record, path):
    response, gains = record
    plt, chart = figure()
    axes = chart.add_subplot()
    axes.semilogx(response["frequency_hz"], response["gain_db"], color="tab:blue", label="model at tt")
    for value, marker in zip(gains, "os^dv<>"):
        axes.plot(1360.0, value.number, marker, markersize=5, fillstyle="none", label=f"transistors, {value.where}")
    axes.axvspan(1200.0, 1540.0, color="tab:green", alpha=0.08)
    ticks = [300, 600, 1000, 1360, 2000, 3000, 5000]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(max(-60.0, float(np.min(response["gain_db"])) - 3.0), 5.0)
    axes.legend(loc="lower center")
    save(plt, chart, path)


def plot_noise(record, path):
    plt, chart = figure()
    axes = chart.add_subplot()
    for (corner, data), color in zip(record.items(), ("tab:blue", "tab:orange", "tab:red", "tab:purple")):
        axes.plot(data["frequency_hz"], data["total_nv_rthz"], color=color, label=f"total, {corner}")
        axes.plot(data["frequency_hz"], data["ktc_nv_rthz"], color=color, linestyle="--", linewidth=0.8, label=f"kT/C, {corner}")
        axes.plot(data["frequency_hz"], data["ota_nv_rthz"], color=color, linestyle=":", linewidth=0.8, label=f"OTAs, {corner}")
    axes.axvspan(1200.0, 1540.0, color="tab:green", alpha=0.08)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/\u221aHz)")
    axes.legend(ncol=len(record), fontsize=6, loc="upper right")
    save(plt, chart, path)


def plot_wake(data, path):
    plt, chart = figure(3.6)
    bias, output = chart.subplots(2, 1)

    # show the bias nodes over their first 100 us, where they settle, and the output over the whole run
    microseconds = data["time"] * 1e6
    for column in WAKE_BIAS:
        bias.plot(microseconds, data[column], label=column[7:-1])
    bias.set_xlim(max(float(microseconds[0]), -10.0), 100.0)
    bias.set_ylabel("Bias node (V)")
    bias.set_xlabel("Time after en rises (us)")
    bias.legend(ncol=4, loc="center right")
    milliseconds = data["time"] * 1e3
    output.plot(milliseconds, data["v(out)"], color="tab:blue")
    output.set_ylabel("out (V)")
    output.set_xlabel("Time after en rises (ms)")
    output.set_xlim(float(milliseconds[0]), float(milliseconds[-1]))
    save(plt, chart, path)


DRAW = {"response": plot_response, "noise": plot_noise, "wake": plot_wake}


# datasheet

@dataclass
class Figure:
    row: Row
    configuration: Configuration
    values: list
    worst: Value = None
    margin: float = None
    source: str = ""
    status: str = ""
    reason: str = ""
    run: str = ""
    gap: str = ""


def collect(configuration, run, label, pending):
    """A Figure for every row of the configuration, from the values of one run."""
    values = read_values(Path(run) / "spec" / "values.csv", configuration)
    figures = []
    for row in configuration.rows:
        found = values.get(row.name, [])
        reason = open_reason(pending, configuration, row)
        result = Figure(row, configuration, found, reason=reason, run=label)
        if not found and not reason:
            raise DatasheetError(f"row {configuration.name}:{row.name} has no value in {run}/spec/values.csv and is not listed as open")
        result.gap = coverage_gap(row, found, configuration) if found else ""
        if result.gap and not reason:
            raise DatasheetError(f"row {configuration.name}:{row.name} has {result.gap} in {run}/spec/values.csv and is not listed as open")
        if found:
            result.worst, result.margin = worst(row, found)
            netlists = {value.netlist for value in found}
            if len(netlists) > 1:
                raise DatasheetError(f"row {row.name} mixes the netlists {', '.join(sorted(netlists))}")
            extracted = [] if row.bench in BENCH_SOURCES else extracted_cells(run, row.bench)
            result.source = source_label(row.bench, netlists.pop(), extracted)
        if reason:
            result.status = "open"
        elif row.stretch:
            result.status = "met (stretch)" if result.margin >= 0 else "missed (stretch, gates nothing)"
        else:
            result.status = "met" if result.margin >= 0 else "missed"
        figures.append(result)
    return figures, values


def number(value):
    return f"{value:.4g}"


# every code's figures, by row name: code 0 from the rows of the specification, codes 1 to 3
# from the rows of the programmable centre frequency
CODE_COLUMNS = (
    ("Gain at f_k (dB)", {0: "gain"}, "tune_gain"),
    ("Model against transistors (dB)", {0: "model_agreement"}, "tune_agreement"),
    ("Rejection at 0.441 f_k (dB)", {}, "tune_rejection_low"),
    ("Rejection at 2.206 f_k (dB)", {}, "tune_rejection_high"),
    ("Centre error (%)", {}, "tune_centre"),
    ("Noise (uV, estimate)", {0: "noise", 1: "tune_noise_1", 2: "tune_noise_2", 3: "tune_noise_3"}, None),
)
CODES = (0, 1, 2, 3)
FSEL = re.compile(r"\bfsel=(\d+(?:\.0)?)\b")


def code_of(where):
    """The code named in a where field of values.csv, 0 where it names none."""
    match = FSEL.search(where)
    return int(float(match.group(1))) if match else 0


def code_table(values, corners):
    """Markdown rows of every code and corner: centre, passband and the figures of CODE_COLUMNS."""
    lines = ["| Code | Centre (kHz) | Passband (kHz) | Corner | " + " | ".join(name for name, _, _ in CODE_COLUMNS) + " |",
             "|---|---|---|---|" + "---|" * len(CODE_COLUMNS)]
    for code in CODES:
        scale = 2 ** (code / 2)
        for corner in corners:
            cells = []
            for _, fixed, coded in CODE_COLUMNS:
                row = fixed.get(code, coded)
                found = [value for value in values.get(row, []) if value.corner == corner
                         and code_of(value.where) == code and " sample " not in value.where]
                cells.append(number(found[0].number) if len(found) == 1 else ("" if not found else "several"))
            if not any(cells):
                continue
            lines.append(f"| {code} | {1.36 * scale:.2f} | {1.2 * scale:.2f} to {1.54 * scale:.2f} | {corner} | " + " | ".join(cells) + " |")
    return lines


def figure_line(result):
    row = result.row
    about = row.about + " (estimate)" * (row.bench == "noise" and "estimate" not in row.about)
    if result.worst is None:
        cells = [about, row.limit, "not measured", "", "", "", f"open: {result.reason}", result.run]
    else:
        spread = f" ({len(result.values)} values, {number(min(v.number for v in result.values))} to {number(max(v.number for v in result.values))})" if len(result.values) > 1 else ""
        status = f"open{f' ({result.gap})' * bool(result.gap)}: {result.reason}" if result.status == "open" else result.status
        cells = [about, row.limit, number(result.worst.number) + spread, result.worst.where, f"{result.margin + 0.0:+.4g}",
                 result.source, status, result.run]
    cells.insert(2, row.unit)
    return "| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |"


def runs_table(records):
    lines = ["| Run | Configuration | Folder | Verdict | Date | Commit |", "|---|---|---|---|---|---|"]
    for label, record in records.items():
        commit = record["commit"] or "not read, see the folder"
        lines.append(f"| {label} | {record['config']} | {record['folder']} | {record['verdict'] or 'no report.json'} | {record['date']} | {commit} |")
    return "\n".join(lines)


INTRODUCTION = """\
potbandpass is a fourth-order switched-capacitor bandpass filter macro for the SKY130 1.8 V devices.
It passes 1.2 to 1.54 kHz with its centre at 1.36 kHz, runs from a 50 kHz clock and draws a few
microamperes. One enable pin powers it down to leakage and wakes it into a defined state, so you can
gate it from firmware between events.

The filter is a Butterworth bandpass of two cascaded Fleischer-Laker biquads, each with two
stray-insensitive two-phase integrators. Four identical folded-cascode OTAs, transmission-gate switches
and arrays of cap_mim_m3_1 units make up the signal path. The capacitor levels are assigned with the
crossing-point noise measure of Goette, Kaelin, Guggenbühl and Moschytz, "An Approximate Noise
Computation for General Integrator-Based SC Filters", section 2.2. There is no trim, so every figure
below is untrimmed.
"""

PINS = """\
| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | Enable, active high, asynchronous to clk. Must be low while vdd ramps |
| fsel1, fsel0 | input | Centre-frequency code k, asynchronous to clk, may change at any time |
| clk | input | 50 kHz clock, 1.8 V CMOS, may run while en is low |
| iref | input | 100 nA reference current into the pin |
| vcm | input | Common-mode voltage, vdd/2 |
| in | input | Signal around vcm, 100 mV peak nominal, 300 mV peak largest |
| out | output | Filter output, valid at the end of phase 2 (the rising clk edge), for a load of 1 pF |
"""

MODES = """\
| Mode | en | What happens |
|---|---|---|
| Active | high | The phases run and the filter passes 1.2 to 1.54 kHz |
| Power-down | low | The bias is off, every OTA output and integrator is parked and the clock is gated inside the macro |

While en is low, every bias node is pulled to its rail, iref is clamped to vss and every integrating
capacitor is shorted. clk may keep running, because it is gated at the first gate of the control
logic. You need not stop it.

### Wake-up sequence

1. You raise en at any time. The bias starts at once, without waiting for the clock.
2. A two-flop synchroniser enables the phases on the second rising clk edge. If en rises while
   clk is high, the gated clock rises with en, and that edge counts as the first.
3. The integrators stay shorted for 8 further clock periods while the phases run, which flushes
   every switched capacitor.
4. The reset is released at a rising clk edge, at most 11 periods (220 us) after en rises, and the
   filter starts from empty integrators.

When en falls, the macro powers down at once. A runt phase at that moment is harmless.

You must hold en low while vdd ramps up. The control logic has no power-on reset of its own, and
with en high from power-up its flip-flops start in whatever state the ramp leaves. Of the 4,096
starting states at each code, 32 hold rst low with the code register and its synchroniser
already at fsel. The filter then runs at once from integrators that were never emptied, and no
change of the logic can tell that state from normal running.

### Code changes

The code is synchronised by two flip-flops per bit and loaded into a code register only while the
integrators are shorted. When the synchronised code differs from the register while the filter
runs, the integrators are shorted again at the next rising clk edge, the new code is loaded and the
8-period count restarts, so the output settles after a code change as it does after en rises. While
en is low the register holds code 0.
"""


def render(figures, records, open_items, plots, left_out, command, values=None):
    lines = [f"<!-- Generated by scripts/datasheet.py from the records of the sign-off runs listed below ({command}); edit the generator, not this file. -->",
             "# potbandpass datasheet", "", INTRODUCTION, "## Pins", "", PINS, "## Modes", "", MODES]

    # conditions and figures
    corners = next(iter(figures)).configuration.corners
    lines += ["## Characteristics", "",
              "Every figure is a simulation in ngspice of the netlist named in its source column. Extracted means",
              "a netlist extracted from the drawn layout, schematic means the xschem netlists with junction areas",
              "and estimated wire loads, and model means the real-number model or, for the control logic, its",
              "RTL and the kit's cell models. The worst value is the one nearest its limit, and the margin is its",
              "distance to that limit in the row's unit (negative where the limit is missed).", "",
              "| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for name, corner in corners.items():
        passives = corner.get("res", "typical")
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    lines += ["", "| Figure | Limit | Unit | Worst | Where | Margin | Source | Status | Run |", "|---|---|---|---|---|---|---|---|---|"]
    lines += [figure_line(result) for result in figures]
    lines.append("")

    # every code
    lines += ["### Centre-frequency codes", "",
              "fsel = k moves the centre to 1.36 kHz × 2^(k/2) with the same relative bandwidth. The gain and noise",
              "are transistor figures, the rejections and the centre error are the model's, and the agreement compares",
              "both at f_k. The centre also scales with the clock (f_k = f_clk × 2^(k/2) / 36.8), a model figure",
              "that no row holds.", ""]
    lines += code_table(values, corners)
    lines.append("")

    # notes on particular rows
    notes = []
    if any(result.row.bench == "noise" for result in figures):
        notes.append("The noise is an estimate. ngspice has no periodic noise analysis, so the figure is the power sum of "
                     "the OTAs' .noise density and the sampled kT/C noise of the crossing-point measure, with the "
                     "capacitors measured at each corner. The OTAs' noise enters at its in-band .noise density, "
                     "so their white noise that the sampling folds into the band is left out, and the noise of the "
                     "circuit can be higher than this estimate.")
    for result in figures:
        if result.row.stretch:
            notes.append(f"{result.row.about} is the stretch row. It is printed and gates nothing"
                         + (f", and it is {result.status.split(' ')[0]} here." if result.worst else "."))
    opened = [result for result in figures if result.status == "open"]
    if opened:
        notes.append("The rows marked open are listed in signoff/pending and are not met or not measured yet. "
                     "No release is cut while one stands.")
    lines += ["\n\n".join(notes), ""] if notes else []

    # curves
    lines += ["## Curves", ""]
    captions = {
        "response": "Frequency response of the real-number model at tt, with the transistor-level gain at 1.36 kHz of every corner (shaded: the passband).",
        "noise": "Input-referred noise density at each corner: the total, the kT/C measure (dashed) and the OTAs (dotted). Each output density is divided by the gain at 1.36 kHz, as the in-band figure is. It is an estimate, like the figure.",
        "wake": "Wake-up at tt with the input at vcm, from the rise of en: the four bias nodes over their first 100 us and the output over the whole run.",
    }
    for name in PLOTS:
        if name in left_out:
            lines += [f"The {name} plot was left out of this datasheet (--leave-out {name}).", ""]
        else:
            lines += [f"![{name}]({plots[name]})", "", captions[name], ""]
    lines += [f"![pbp_biquad1 layout]({LAYOUT_PNG})", "",
              "Layout of biquad 1 (pbp_biquad1), drawn in Magic: the switches and both OTAs on the left and the common-centroid capacitor array on the right.", ""]

    # runs and open items
    lines += ["## Runs", "", "Each figure names the run that made it. A commit is given where every tracked input file that the run recorded in report.json matches it.", "",
              runs_table(records), ""]
    if open_items:
        lines += ["## Open items", "", "These items of signoff/pending are not done yet.", "",
                  "| Item | Reason |", "|---|---|"]
        lines += [f"| {key} | {reason.replace('|', chr(92) + '|')} |" for key, reason in open_items]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the potbandpass datasheet from the records of the sign-off runs.")
    parser.add_argument("--config", default="signoff/potbandpass.toml")
    parser.add_argument("--run", default="build/signoff/potbandpass")
    parser.add_argument("--leaf", nargs=2, action="append", metavar=("CONFIG", "RUN"),
                        help="configuration and run folder of a drawn leaf, once for each (default: the four leaves)")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--leave-out", action="append", default=[], choices=PLOTS,
                        help="write the datasheet without this plot, and say so in it")
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        # read every record first
        pending = read_pending(args.pending)
        whole = load_configuration(args.config)
        leaves = args.leaf or [(f"signoff/{name}.toml", f"build/signoff/{name}") for name in LEAVES]
        print(f"datasheet: reading {args.run} and {', '.join(run for _, run in leaves)}", flush=True)
        figures, values = collect(whole, args.run, "A", pending)
        records = {"A": run_record(args.run, whole)}
        for label, (config, run) in zip("BCDEFGH", leaves):
            leaf = load_configuration(config)
            more, _ = collect(leaf, run, label, pending)
            figures += more
            records[label] = run_record(run, leaf)
        matched = {key for key, _ in pending if any(row_key_matches(key, result.configuration, result.row) for result in figures)}
        open_items = [(key, reason) for key, reason in pending if key not in matched]
        data = plot_records(args.run, whole, values, args.leave_out)
        if not (out.parent / LAYOUT_PNG).is_file():
            raise DatasheetError(f"{out.parent / LAYOUT_PNG}: no layout picture; make layout-png writes it")

        # draw the plots, then write the datasheet
        plots = {}
        for name, record in data.items():
            plots[name] = PLOT_FILES[name]
            DRAW[name](record, out.parent / PLOT_FILES[name])
            print(f"datasheet: {out.parent / PLOT_FILES[name]} ({(out.parent / PLOT_FILES[name]).stat().st_size // 1024} kB)", flush=True)
        command = " ".join(["python3 scripts/datasheet.py", *(argv if argv is not None else sys.argv[1:])])
        text = render(figures, records, open_items, plots, args.leave_out, command, values)
        partial = out.with_name(out.name + ".partial")
        partial.write_text(text)
        os.replace(partial, out)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {len(figures)} rows written to {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
