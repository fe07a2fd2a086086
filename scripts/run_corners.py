#!/usr/bin/env python3
"""Corner and mismatch runs of the benches, recorded in doc/."""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

ALL = ["tt", "ss_cold", "ff_hot"]

# Rows stated at one corner run only there.
BENCH_CORNERS = {
    "gain": ALL,
    "wake": ALL,
    "stability": ALL,
    "noise": ALL,
    "ctrl_sequence": ALL,
    "supply": ["tt"],
    "thd": ["tt"],
    "powerdown": ["ff_hot"],
}


def simulate(config, bench, corners, samples, cores):
    name = bench if not samples else f"{bench}_samples"
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(cores), "--out", f"build/corners/{name}"]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(f"finished: {' '.join(command[3:6])}, exit {result.returncode}", flush=True)
    return command, result.returncode, result.stdout + result.stderr


ROW = re.compile(r"^row (\S+), (.*)$")
KEPT_SECTION = "## Cross corners"


def row_lines(text):
    """The verdict lines that signoff sim prints, one for each row that the run judged."""
    return [(match.group(1), match.group(2)) for match in map(ROW.match, text.splitlines()) if match]


def kept_section(out):
    """The cross-corner section of an earlier record, which another script writes."""
    if not os.path.isfile(out):
        return ""
    text = open(out).read()
    start = text.find(KEPT_SECTION)
    if start < 0:
        return ""
    end = text.find("\n## ", start + len(KEPT_SECTION))
    return text[start:] if end < 0 else text[start:end + 1]


def record(out, title, runs):
    stamp = datetime.date.today().isoformat()
    failures = 0
    kept = kept_section(out)
    with open(out, "w") as handle:
        handle.write(f"# {title}\n\n")
        handle.write("These are simulations of the whole filter and its blocks, written by "
                     f"`{' '.join(sys.argv)}` on {stamp}. Each block below is what `signoff sim` "
                     "printed, failures included, and its last line names the cells that ran as "
                     "schematic and those that ran extracted. It is a record of a design run, not "
                     "a sign-off.\n\n")

        # summarise the judged rows
        handle.write("| Run | Exit | Row | What signoff printed |\n|---|---|---|---|\n")
        for command, code, text in runs:
            rows = row_lines(text) or [("none", "no row line printed")]
            for name, verdict in rows:
                handle.write(f"| {' '.join(command[3:])} | {code} | {name} | {verdict} |\n")
        handle.write("\n")

        for command, code, text in runs:
            verdict = "exit 0" if code == 0 else f"exit {code}, failed"
            failures += code != 0
            handle.write(f"## {' '.join(command[3:])}\n\n`{' '.join(command)}` ({verdict})\n\n")
            lines = [line for line in text.splitlines() if line.strip()]
            handle.write("```\n" + "\n".join(lines[-40:]) + "\n```\n\n")
        if kept:
            handle.write(kept)
    print(f"wrote {out}, {failures} of {len(runs)} runs failed", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--benches", nargs="*", default=list(BENCH_CORNERS))
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples of the benches at tt instead of the corner sweep")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args()
    unknown = [bench for bench in args.benches if bench not in BENCH_CORNERS]
    if unknown:
        parser.error(f"no corners listed for {', '.join(unknown)}")

    # run every bench at its corners, the benches side by side
    if args.samples:
        plan = [(bench, ["tt"], args.samples, args.jobs) for bench in args.benches]
    else:
        plan = [(bench, BENCH_CORNERS[bench], 0, len(BENCH_CORNERS[bench])) for bench in args.benches]
    workers = max(1, args.jobs // 3) if not args.samples else 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda item: simulate(args.config, *item), plan))

    if args.samples:
        title = f"Gain over {args.samples} mismatch samples"
    else:
        title = "Corner runs"
    record(args.out, title, runs)
    return 1 if any(code != 0 for _, code, _ in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
