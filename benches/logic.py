#!/usr/bin/env python3
"""Control logic bench and reset test of pbp_ctrl"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RTL = os.path.join(ROOT, "rtl", "pbp_ctrl.sv")
MODEL = os.path.join(ROOT, "model", "pbp_filter_model.sv")
NETLIST = os.path.join(ROOT, "build", "ctrl", "pbp_ctrl.v")
BENCH = os.path.join(ROOT, "benches", "logic", "pbp_ctrl_tb.sv")
PRINTED_FAILURES = 200
RESET_TEST = os.path.join(ROOT, "benches", "logic", "reset_tb.sv")
KIT_VERILOG = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")

OUTPUTS = ("pd", "rst", "rst_b", "clk_en", "clk_gated", "bank1", "bank1_b", "bank2", "bank2_b", "bank3", "bank3_b")
INSTANCES = (("show_flops", "dut"), ("show_flops_en_high", "dut_en_high"))
FLIP_FLOP = re.compile(r"\b(sky130_fd_sc_hd__(?:df|edf|sdf|dl)\w*)\s+(\\\S+|\w+)\s*\(")


class LogicError(Exception):
    pass


# output parsing

def figure(text, name):
    """The one non-negative integer printed as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if not values:
        raise LogicError(f"no '{name} = N' line; the simulation ended early")
    if len(values) > 1:
        raise LogicError(f"'{name}' is printed {len(values)} times")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"'{name} = {value}' is not a count")
    return int(value)


def failure_lines(text):
    return len(re.findall(r"^FAIL ", text, re.MULTILINE))


def read_bench(text):
    """Failures, checks, full wakes, code changes and tone checks of the Verilator bench."""
    failures = figure(text, "bench_failures")
    names = ("checks", "full_wakes", "code_changes", "tone_checks", "release_changes", "walk_steps")
    counts = [figure(text, name) for name in names]
    if 0 in counts:
        raise LogicError("the bench made {} checks over {} full wakes, {} code changes, {} tone checks, "
                         "{} changes around the release and {} walk steps".format(*counts))
    # The bench prints its first PRINTED_FAILURES failures and counts the rest.
    printed = min(failures, PRINTED_FAILURES)
    if failure_lines(text) != printed:
        raise LogicError(f"bench_failures = {failures}, but {failure_lines(text)} FAIL lines")
    if (failures > PRINTED_FAILURES) != ("further failures are counted" in text):
        raise LogicError(f"bench_failures = {failures}, and the note on unprinted failures is "
                         f"{'missing' if failures > PRINTED_FAILURES else 'out of place'}")
    return (failures, *counts)


def section(text, title):
    """Lines under a 'title:' line, up to the next such line."""
    match = re.search(rf"^{re.escape(title)}:\s*$(.*?)(?=^[^\n]*:\s*$|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise LogicError(f"no '{title}:' section")
    return match.group(1)


def read_flops(text, title):
    states = re.findall(r"^flop (\S+) \S+ Q = (\S+)\s*$", section(text, title), re.MULTILINE)
    if not states:
        raise LogicError(f"no flip-flop under '{title}:'")
    for name, state in states:
        if state not in ("0", "1", "x", "z"):
            raise LogicError(f"flip-flop {name} reads '{state}'")
    return dict(states)


def count_unknowns(text, title):
    """Outputs that read x or z under a section title, each of OUTPUTS printed once."""
    states = re.findall(r"^output (\w+) = (.*)$", section(text, title), re.MULTILINE)
    names = [name for name, _ in states]
    for name in OUTPUTS:
        if names.count(name) != 1:
            raise LogicError(f"output {name} is printed {names.count(name)} times under '{title}:'")
    unknown = []
    for name, state in states:
        state = state.strip().lower()
        if state not in ("0", "1", "x", "z"):
            raise LogicError(f"output {name} reads '{state}'")
        if state in ("x", "z"):
            unknown.append(name)
    return unknown


def read_reset(text):
    """Unknown outputs with en low and with en high from time 0, sequence failures and checks,
    and flip-flop count of the reset test."""
    start = read_flops(text, "flip-flops at time 0")
    known = [name for name, state in start.items() if state not in ("x", "z")]
    if known:
        raise LogicError(f"flip-flops {', '.join(known)} are known at time 0, so the test proves nothing")
    counts = []
    for title, name in (("outputs with en low", "reset_unknowns"),
                        ("outputs with en high from time 0", "en_high_unknowns")):
        unknown = count_unknowns(text, title)
        printed = figure(text, name)
        if printed != len(unknown):
            raise LogicError(f"{name} = {printed}, but {len(unknown)} outputs read x or z under '{title}:'")
        counts.append(len(unknown))
    failures = figure(text, "sequence_failures")
    checks = figure(text, "sequence_checks")
    if checks == 0:
        raise LogicError("the reset test made no sequence check")
    if failure_lines(text) != failures:
        raise LogicError(f"sequence_failures = {failures}, but {failure_lines(text)} FAIL lines")
    return counts[0], counts[1], failures, checks, len(start)


def flop_listing(netlist_text, source):
    """Icarus tasks that print the Q of every flip-flop instance of the netlist, one per copy."""
    flops = FLIP_FLOP.findall(netlist_text)
    if not flops:
        raise LogicError(f"{source}: no flip-flop instance")
    lines = [f"// Generated by benches/logic.py from {source}"]
    for task, instance in INSTANCES:
        lines += [f"task {task};", "    begin"]
        for cell, name in flops:
            path = f"{instance}.{name} .Q" if name.startswith("\\") else f"{instance}.{name}.Q"
            label = name.replace("\\", "\\\\").replace('"', '\\"')
            lines.append(f'        $display("flop {label} {cell} Q = %b", {path});')
        lines += ["    end", "endtask"]
    return "\n".join(lines) + "\n", len(flops)


# simulation

def run(command, folder, log_name):
    """Run one tool into a log in folder; its text, or LogicError if it fails."""
    log_path = os.path.join(folder, log_name)
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} not found") from None
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise LogicError(f"{os.path.basename(command[0])} exited with {result.returncode}, see {log_path}\n{tail}")
    return result.stdout


def need(path):
    if not os.path.isfile(path):
        raise LogicError(f"{path} not found")
    return path


def run_bench(folder, model):
    objects = os.path.join(folder, "verilator")
    print(f"building {os.path.relpath(BENCH, ROOT)} with verilator", flush=True)
    run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-ZERODLY", "--timescale", "1ns/1ps",
         "--top-module", "pbp_ctrl_tb", "--Mdir", objects, "-o", "pbp_ctrl_tb",
         need(BENCH), need(RTL), need(model)], folder, "verilator_build.log")
    print("running pbp_ctrl_tb", flush=True)
    text = run([os.path.join(objects, "pbp_ctrl_tb")], folder, "pbp_ctrl_tb.log")
    failures, checks, wakes, changes, tones, releases, steps = read_bench(text)
    print(f"  {failures} failures in {checks} checks, {wakes} full wakes, {changes} code changes, {tones} tone checks, "
          f"{releases} changes around the release, {steps} walk steps")
    return failures


def run_reset(folder, kit):
    with open(need(NETLIST)) as handle:
        listing, count = flop_listing(handle.read(), os.path.relpath(NETLIST, ROOT))
    with open(os.path.join(folder, "reset_flops.vh"), "w") as handle:
        handle.write(listing)
    vvp = os.path.join(folder, "reset_tb.vvp")
    print(f"compiling {os.path.relpath(RESET_TEST, ROOT)} on {os.path.relpath(NETLIST, ROOT)} "
          f"({count} flip-flops) with iverilog", flush=True)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", folder, "-s", "reset_tb", "-o", vvp,
         need(RESET_TEST), NETLIST, need(os.path.join(kit, "primitives.v")),
         need(os.path.join(kit, "sky130_fd_sc_hd.v"))], folder, "reset_build.log")
    print("running reset_tb", flush=True)
    text = run(["vvp", "-n", vvp], folder, "reset_tb.log")
    unknowns, en_high_unknowns, failures, checks, flops = read_reset(text)
    print(f"  {flops} flip-flops unknown at time 0, {unknowns} outputs x or z after reset, "
          f"{en_high_unknowns} with en high from time 0, {failures} failures in {checks} sequence checks")
    return unknowns, en_high_unknowns, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"),
                        help="work folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--model", default=MODEL, help="filter model source")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)

    # run both simulations
    try:
        bench_failures = run_bench(folder, os.path.abspath(args.model))
        unknowns, en_high_unknowns, sequence_failures = run_reset(folder, os.path.join(pdk_root, KIT_VERILOG))
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # The gate-level sequence failures of the reset test count with the bench's own.
    print(f"failures: {bench_failures} in the RTL bench, {sequence_failures} in the gate-level sequence")
    print(f"bench_failures = {bench_failures + sequence_failures}")
    print(f"reset_unknowns = {unknowns}")

    # print the en-high case apart
    # With en high while vdd ramps, the count, rst and the code register stay unknown. en must be
    # low during the ramp, so these outputs are not part of reset_unknowns.
    print(f"en_high_unknowns = {en_high_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
