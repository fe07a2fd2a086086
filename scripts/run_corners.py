#!/usr/bin/env python3
"""Corner and mismatch runs of the benches, recorded in doc/."""

import argparse
import concurrent.futures
import datetime
import subprocess
import sys

BENCHES = ["gain", "wake", "stability", "noise", "powerdown"]


def simulate(config, bench, corner=None, samples=None):
    command = ["signoff", "sim", config, bench]
    if corner:
        command += ["--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    return command, result.returncode, result.stdout + result.stderr


def record(out, title, runs):
    stamp = datetime.date.today().isoformat()
    failures = 0
    with open(out, "w") as handle:
        handle.write(f"# {title}\n\n")
        handle.write("These are schematic simulations of the whole filter and its blocks, written by "
                     f"`{' '.join(sys.argv)}` on {stamp}. Each block below is what `signoff sim` "
                     "printed, failures included. It is a record of a design run, not a sign-off.\n\n")
        for command, code, text in runs:
            verdict = "exit 0" if code == 0 else f"exit {code}, failed"
            failures += code != 0
            handle.write(f"## {' '.join(command[3:])}\n\n`{' '.join(command)}` ({verdict})\n\n")
            lines = [line for line in text.splitlines() if line.strip()]
            handle.write("```\n" + "\n".join(lines[-40:]) + "\n```\n\n")
    print(f"wrote {out}, {failures} of {len(runs)} runs failed", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", nargs="*", default=["ss_cold", "ff_hot"])
    parser.add_argument("--benches", nargs="*", default=BENCHES)
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples of the gain bench at tt instead of the corner sweep")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    # run the benches in parallel, each bench's corners one after the other
    def bench_runs(bench):
        if args.samples:
            return [simulate(args.config, bench, "tt", args.samples)]
        return [simulate(args.config, bench, corner) for corner in args.corners]

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(bench_runs, args.benches))
    runs = [run for group in results for run in group]

    if args.samples:
        title = f"Gain over {args.samples} mismatch samples"
    else:
        title = "Corner runs"
    record(args.out, title, runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
