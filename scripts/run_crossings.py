#!/usr/bin/env python3
"""Cross-corner runs of the block benches and the whole filter."""

import argparse
import concurrent.futures
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/crossings")
SECTION = "Cross corners"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: int
    rc: str
    words: str


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    about: str
    unit: str = ""
    min: float = None
    max: float = None
    ranked: bool = True


# The slow transistors take their slow temperature (0 C) and the fast ones their hot one
# (70 C), as in the corners of the specification, so that only the passives are swapped.
CROSSINGS = [
    Crossing("ss_cold_hv", "ss", 1.98, 0, "high", "slow and cold at high supply"),
    Crossing("ff_hot_lv", "ff", 1.62, 70, "low", "fast and hot at low supply"),
    Crossing("ss_cold_rclow", "ss", 1.62, 0, "low", "slow transistors, low R and C"),
    Crossing("ff_hot_rchigh", "ff", 1.98, 70, "high", "fast transistors, high R and C"),
]

BLOCKS = [
    ("OTA", "stability"),
    ("bias", "bias_design"),
    ("clock generator", "clkgen_check"),
]

# Rows named cross_* hold the budgets of the architecture and are checked here only. The
# stability and gain rows are the specification's and come from the project configuration.
ROWS = [
    Row("stability", "stability", "pm_deg", "Phase margin, each feedback configuration", "deg", min=60.0),
    Row("cross_ota_ugbw", "stability", "ugbw_khz", "Crossover of the slowest integrating loop",
        "kHz", min=300.0),
    Row("cross_bias_settle", "bias_design", "bias_settle_us", "Bias wake-up, every node within 2%",
        "us", max=50.0),
    Row("cross_bias_current", "bias_design", "bias_ua", "Bias supply current", "uA", ranked=False),
    Row("cross_bias_parked", "bias_design", "bias_pd_na", "Bias supply current in power-down", "nA",
        ranked=False),
    Row("cross_clk_nonoverlap", "clkgen_check", "nonoverlap_ns", "Phase non-overlap, both edges",
        "ns", min=50.0),
    Row("cross_clk_width_p1", "clkgen_check", "width_p1_us", "Narrowest p1 at 50%", "us", min=9.5,
        ranked=False),
    Row("cross_clk_width_p2", "clkgen_check", "width_p2_us", "Narrowest p2 at 50%", "us", min=9.5,
        ranked=False),
    Row("cross_clk_lag", "clkgen_check", "p1d_lag_ns", "p1d fall after p1 fall", "ns", min=0.0,
        ranked=False),
    Row("cross_clk_edge", "clkgen_check", "edge_max_ns", "Slowest phase edge, 10 to 90%", "ns",
        ranked=False),
    Row("cross_clk_held", "clkgen_check", "held_ok", "Phases held in power-down (1 is held)",
        min=1.0, ranked=False),
    Row("cross_clk_reset", "clkgen_check", "reset_periods", "Reset periods after clk_en",
        min=7.9, max=8.1, ranked=False),
    Row("gain", "gain", "gain_db", "Gain at 1.36 kHz, 100 mV peak", "dB", min=-1.0, max=1.0),
]

OWN_BENCHES = {"bias_design": "benches/bias_design.sp", "clkgen_check": "benches/clkgen_check.sp"}


# generated configuration

def toml_number(value):
    return repr(float(value)) if isinstance(value, float) else str(value)


def corner_lines(corners):
    lines = []
    for corner in corners:
        lines += ["[[corner]]"] + [f"{key} = {toml_value(value)}" for key, value in corner.items()] + [""]
    return lines


def toml_value(value):
    return f'"{value}"' if isinstance(value, str) else toml_number(value)


def row_lines(benches):
    lines = []
    for row in ROWS:
        if not row.name.startswith("cross_") or row.bench not in benches:
            continue
        lines += ["[[spec]]", f'name = "{row.name}"', f'about = "{row.about}"',
                  f'figure = "{row.bench}.{row.figure}"']
        lines += [f"min = {toml_number(row.min)}"] * (row.min is not None)
        lines += [f"max = {toml_number(row.max)}"] * (row.max is not None)
        lines += [f'unit = "{row.unit}"'] * bool(row.unit)
        lines += ["stretch = true"] * (row.min is None and row.max is None)
        lines.append("")
    return lines


def project_corners(config):
    """The corners of the locked limits that the project configuration includes."""
    settings = tomllib.loads((ROOT / config).read_text())
    limits = tomllib.loads((ROOT / settings["include"]).read_text())
    corners = limits.get("corner", [])
    if not corners:
        raise SystemExit(f"error: {settings['include']} has no corners")
    return corners


def write_configs(config, folder):
    """Write the configurations of the crossings, and the clock deck with its logic.

    Returns {bench: configuration}."""
    folder.mkdir(parents=True, exist_ok=True)
    crossings = [{"name": crossing.name, "process": crossing.process, "vdd": crossing.vdd,
                  "temp": crossing.temp, "res": crossing.rc, "cap": crossing.rc} for crossing in CROSSINGS]
    header = ["# Generated by scripts/run_crossings.py, not committed"]

    # add the crossings to the project configuration
    main = folder / "crossings.toml"
    lines = header + [f'include = "{config}"', 'name = "crossings"', ""] + corner_lines(crossings)
    lines += ["[[bench]]", 'name = "bias_design"', f'deck = "{OWN_BENCHES["bias_design"]}"', ""]
    lines += row_lines(["stability", "bias_design"])
    main.write_text("\n".join(lines))

    # add the synthesised control logic to the clock deck, which leaves it to the caller
    deck = (ROOT / OWN_BENCHES["clkgen_check"]).read_text().splitlines()
    if not deck or not deck[0].strip():
        raise SystemExit(f"error: {OWN_BENCHES['clkgen_check']} has no title line")
    clock_deck = folder / "clkgen_check.sp"
    clock_deck.write_text("\n".join([deck[0], ".include build/ctrl/pbp_ctrl.spice", *deck[1:]]) + "\n")

    # run the clock deck with gear integration, as it was characterised
    # Under the project's KLU and trapezoidal settings a run of this deck at a crossing had not
    # finished after 30 minutes. With gear it takes about 8.
    clock = folder / "crossings_clkgen.toml"
    lines = header + ['kind = "models"', 'kit = "sky130"', 'name = "crossings_clkgen"', "",
                      "[models]", 'no_liberty = "a check of the clock generator and its logic at transistor level"', "",
                      "[library]", 'cells = ["pbp_clkgen"]', 'schematic = "build/netlist/{cell}.spice"', "",
                      "[spice]", 'options = "method=gear"', 'init = ["set num_threads=1"]', ""]
    lines += corner_lines(project_corners(config) + crossings)
    lines += ["[[bench]]", 'name = "clkgen_check"', f'deck = "{clock_deck.relative_to(ROOT).as_posix()}"',
              "minutes = 60", ""]
    lines += row_lines(["clkgen_check"])
    clock.write_text("\n".join(lines))

    main, clock = main.relative_to(ROOT), clock.relative_to(ROOT)
    return {"stability": main, "bias_design": main, "gain": main, "clkgen_check": clock}


# reading a run

def read_values(path):
    """Return {row: [values]} from the values.csv that signoff sim writes."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise ValueError(f"{path}: unexpected header {header}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) < 3 or not fields[0]:
                raise ValueError(f"{path}:{number}: short line {fields}")
            try:
                value = float(fields[2])
            except ValueError:
                raise ValueError(f"{path}:{number}: '{fields[2]}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value {fields[2]}")
            values.setdefault(fields[0], []).append(value)
    return values


def read_statuses(text):
    """Return {row: status} from the lines 'row NAME, STATUS: ...' that signoff sim prints."""
    statuses = {}
    for line in text.splitlines():
        match = re.match(r"row (\w+), ([^:]+):", line)
        if match:
            statuses[match.group(1)] = match.group(2).strip()
    return statuses


def worst(row, values):
    """The value of a row that lies nearest its limits, or past them."""
    if not values:
        raise ValueError(f"row {row.name} has no value")
    return min(values, key=lambda value: margin(row, value))


def margin(row, value):
    """Distance of a value inside its limits, relative to the limit; negative outside."""
    distances = []
    if row.min is not None:
        distances.append((value - row.min) / abs(row.min or 1.0))
    if row.max is not None:
        distances.append((row.max - value) / abs(row.max or 1.0))
    if not distances:
        raise ValueError(f"row {row.name} has no limit")
    return min(distances)


def worst_crossing(results, rows):
    """Pick the crossing whose ranked rows come nearest their limits; a failed run is worst.

    results maps a crossing name to {bench: Run}. Ties keep the order of the crossings."""
    scores = {}
    for name, runs in results.items():
        score = math.inf
        for row in rows:
            if not row.ranked or row.bench not in runs:
                continue
            run = runs[row.bench]
            values = run.values.get(row.name)
            if run.code != 0 and not values:
                score = -math.inf
                continue
            if not values:
                raise ValueError(f"{row.bench} at {name} printed no value of row {row.name}")
            score = min(score, margin(row, worst(row, values)))
        scores[name] = score
    if not scores:
        raise ValueError("no crossing was run")
    return min(scores, key=lambda name: scores[name]), scores


# running

@dataclass
class Run:
    bench: str
    crossing: str
    command: list
    code: int
    text: str
    values: dict
    statuses: dict
    stamp: str = ""


def run_folder(folder, bench, crossing):
    return (folder / "runs" / f"{bench}.{crossing}").relative_to(ROOT)


def load(out, bench, crossing, command, code, text, stamp):
    """Gather a run from what signoff printed and the values it wrote."""
    try:
        values = read_values(ROOT / out / "spec" / "values.csv")
    except ValueError as problem:
        if code == 0:
            raise
        values, text = {}, text + f"\n{problem}"
    return Run(bench, crossing, command, code, text, values, read_statuses(text), stamp)


def simulate(config, bench, crossing, folder):
    out = run_folder(folder, bench, crossing)
    # leave out the mismatch rows, which would add eight samples of the whole filter
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "--samples", "0", "-j", "1",
               "--out", str(out)]
    print(f"running: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = result.stdout + result.stderr

    # keep what signoff printed beside its run, for a later record
    printed = {"command": command, "code": result.returncode, "text": text, "stamp": stamp}
    (ROOT / out / "printed.json").write_text(json.dumps(printed, indent=1))

    run = load(out, bench, crossing, command, result.returncode, text, stamp)
    print(f"done: {bench} at {crossing}, exit {run.code}", flush=True)
    return run


def load_last(folder, bench, crossing):
    """Read a run of an earlier invocation back from its folder."""
    out = run_folder(folder, bench, crossing)
    path = ROOT / out / "printed.json"
    if not path.is_file():
        raise ValueError(f"{out} holds no finished run")
    printed = json.loads(path.read_text())
    if set(printed) != {"command", "code", "text", "stamp"}:
        raise ValueError(f"{path}: unexpected keys {sorted(printed)}")
    if printed["command"][3] != bench or printed["command"][5] != crossing:
        raise ValueError(f"{path}: the run is {' '.join(printed['command'])}")
    print(f"read: {bench} at {crossing} from {printed['stamp']}, exit {printed['code']}", flush=True)
    return load(out, bench, crossing, printed["command"], printed["code"], printed["text"], printed["stamp"])


def run_all(configs, folder, benches, crossings, jobs):
    """Run every bench at every crossing, the longest first, and return {crossing: {bench: Run}}."""
    pairs = [(bench, crossing.name) for bench in benches for crossing in crossings]
    pairs.sort(key=lambda pair: pair[0] != "clkgen_check")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda pair: simulate(configs[pair[0]], *pair, folder), pairs))
    results = {crossing.name: {} for crossing in crossings}
    for run in runs:
        results[run.crossing][run.bench] = run
    return results


# record

def cell(run, row):
    if run is None:
        return "not run"
    values = run.values.get(row.name)
    if not values:
        return "failed, no value" if run.code else "no value"
    shown = " / ".join(f"{value:.4g}" for value in values)
    missed = run.statuses.get(row.name, "").startswith("missed")
    return shown + " (missed)" * missed


def limit_words(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}"
    if row.min is not None:
        return f"at least {row.min:g}"
    if row.max is not None:
        return f"at most {row.max:g}"
    return "none"


def misses(run):
    """The verdict lines of the rows that a run missed, or why it failed."""
    lines = [line for line in run.text.splitlines() if re.match(r"row \w+, missed", line)]
    if run.code and not lines:
        text = [line for line in run.text.splitlines() if line.strip()]
        lines = [text[-1] if text else "no output"]
    return lines


def section(results, worst_name, scores, gain_run, command, rows):
    lines = [f"## {SECTION}", ""]
    lines.append(
        "You run `make crossings` to simulate each block's shortest bench once at the crossings of the "
        "specification's supply and temperature ranges, and with the passives against the transistors. It "
        "runs outside CI. The script writes two configurations under build/crossings/ and runs `signoff sim` "
        "on them. crossings.toml includes the project configuration and adds the four corners below, the "
        "bias deck as a bench, and rows for the budgets of the architecture, which are checked here only. "
        "crossings_clkgen.toml runs the clock generator deck, with the synthesised control logic at "
        "transistor level, under gear integration, the setting with which the deck was characterised. "
        "Under the project's KLU and trapezoidal settings a run of that deck at a crossing had not "
        "finished after 30 minutes. The whole filter then runs once, at the worst crossing. The two "
        "crossings of passives against transistors keep the supply and temperature of the process corner "
        "that they cross, because 0 C is the harder temperature for slow transistors and 70 C for fast ones.")
    stamps = sorted(run.stamp for runs in results.values() for run in runs.values())
    when = f"between {stamps[0]} and {stamps[-1]}" if stamps[0] != stamps[-1] else f"at {stamps[0]}"
    lines += ["", f"The block figures below are schematic figures, recorded by `{command}`. The block runs finished "
              f"{when}" + (f", and the whole filter at {gain_run.stamp}" if gain_run else "") + ". The end of "
              "this section keeps each run's command and what signoff printed."]
    lines += ["", "| Corner | Process | Supply | Temperature | R and C | Crossing |", "|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:.2f} V | {crossing.temp} C | "
                     f"{crossing.rc} | {crossing.words} |")

    # tabulate the block figures
    names = [crossing.name for crossing in CROSSINGS if crossing.name in results]
    lines += ["", "| Block | Figure | Limit | " + " | ".join(names) + " |", "|---" * (3 + len(names)) + "|"]
    blocks = dict((bench, block) for block, bench in BLOCKS)
    for row in rows:
        if row.bench not in blocks:
            continue
        figure = f"{row.bench}.{row.figure}" + (f" ({row.unit})" if row.unit else "")
        cells = [cell(results[name].get(row.bench), row) for name in names]
        lines.append(f"| {blocks[row.bench]} | {figure} | {limit_words(row)} | " + " | ".join(cells) + " |")
    lines += ["", "The phase margin lists the integrating, hold and reset configurations in that order. "
              "The limit of the phase margin is the specification's. The other limits are budgets of the "
              "architecture, and a figure without a limit is printed for reference."]

    # list the misses
    runs = [results[name][bench] for name in names for _, bench in BLOCKS if bench in results[name]]
    runs += [gain_run] * bool(gain_run)
    missed = [(run, line) for run in runs for line in misses(run)]
    if missed:
        lines += ["", "These runs failed or missed a row:", ""]
        lines += [f"- {run.bench} at {run.crossing}: {line}" for run, line in missed]
    else:
        lines += ["", "Every run passed and met its rows."]

    # name the crossing of the whole filter
    if worst_name:
        shown = ", ".join(f"{name} {score:+.3f}" for name, score in scores.items())
        lines += ["", f"{worst_name} is the crossing at which a block comes nearest its limit or furthest past it, "
                  "so the whole filter runs there. The measure is the smallest margin of the phase margin, loop "
                  "bandwidth, bias settling and non-overlap rows, relative to each limit, with a failed run "
                  f"counted as minus infinity: {shown}."]
    if gain_run and gain_run.crossing != worst_name:
        lines += ["", f"The whole filter was run at {gain_run.crossing} instead, as the command line asked."]
    if gain_run:
        row = next(row for row in rows if row.bench == "gain")
        lines += ["", f"| Figure | Limit | {gain_run.crossing} |", "|---|---|---|",
                  f"| gain.gain_db (dB) | {limit_words(row)} | {cell(gain_run, row)} |"]
        lines += ["", "The whole filter runs its cells as the project configuration sets them. The last line "
                  "that signoff printed for it names the cells that ran as schematic, and a drawn block that "
                  "it does not name ran from its extracted layout."]
    else:
        lines += ["", "The whole filter was not run in this record."]

    # keep what signoff printed
    lines += ["", "### Printed by each run", ""]
    for run in runs:
        verdict = "exit 0" if run.code == 0 else f"exit {run.code}, failed"
        lines += [f"`{' '.join(run.command)}` ({verdict}, finished {run.stamp})", "", "```"]
        lines += [line for line in run.text.splitlines() if line.strip()][-30:]
        lines += ["```", ""]
    return "\n".join(lines).rstrip() + "\n"


def replace_section(text, new):
    """Replace the section titled SECTION (up to the next heading of its level) or append it."""
    pattern = re.compile(rf"^## {re.escape(SECTION)}\s*$.*?(?=^## |\Z)", re.M | re.S)
    if pattern.search(text):
        return pattern.sub(lambda _: new.rstrip() + "\n\n", text, count=1).rstrip() + "\n"
    return text.rstrip() + "\n\n" + new


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True, help="document whose cross-corner section is replaced")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--no-gain", action="store_true", help="run the block benches only")
    parser.add_argument("--gain-at", help="run the whole filter at this crossing instead of the worst")
    parser.add_argument("--reuse", choices=["blocks", "all"],
                        help="read back the last block runs (blocks), or every last run (all), instead of simulating")
    args = parser.parse_args()

    folder = ROOT / WORK
    configs = write_configs(args.config, folder)
    for config in sorted(set(configs.values())):
        print(f"wrote {config}", flush=True)
        check = subprocess.run(["signoff", "validate", str(config)], capture_output=True, text=True, cwd=ROOT)
        if check.returncode:
            print(check.stdout + check.stderr)
            return 1

    # run the block benches at every crossing, or read back the last runs
    benches = [bench for _, bench in BLOCKS]
    if args.reuse:
        try:
            results = {crossing.name: {bench: load_last(folder, bench, crossing.name) for bench in benches}
                       for crossing in CROSSINGS}
        except ValueError as problem:
            print(f"error: {problem}")
            return 1
    else:
        results = run_all(configs, folder, benches, CROSSINGS, args.jobs)

    # pick the worst crossing and run the whole filter there
    worst_name, scores = worst_crossing(results, ROWS)
    print("margins:", ", ".join(f"{name} {score:+.3f}" for name, score in scores.items()), flush=True)
    gain_run = None
    if not args.no_gain:
        where = args.gain_at or worst_name
        if where not in [crossing.name for crossing in CROSSINGS]:
            raise SystemExit(f"error: no crossing {where}")
        try:
            if args.reuse == "all":
                gain_run = load_last(folder, "gain", where)
            else:
                gain_run = simulate(configs["gain"], "gain", where, folder)
        except ValueError as problem:
            print(f"error: {problem}")
            return 1

    # record every run in the document
    plain = not (args.no_gain or args.gain_at or args.reuse)
    command = "make crossings" if plain else " ".join(["python3", *sys.argv])
    path = ROOT / args.out
    path.write_text(replace_section(path.read_text(), section(results, worst_name, scores, gain_run, command, ROWS)))
    print(f"wrote the {SECTION} section of {args.out}", flush=True)

    runs = [run for runs in results.values() for run in runs.values()] + [gain_run] * bool(gain_run)
    failed = [f"{run.bench} at {run.crossing}" for run in runs if run.code != 0]
    if failed:
        print("failed or missed:", ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
