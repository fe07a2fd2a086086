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
INSTANCE = re.compile(r"\b(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.DOTALL)
PIN = re.compile(r"\.(\w+)\s*\(")
SEQUENTIAL = re.compile(r"udp_(?:dff|dlatch)\$")
FLOP_NAME = re.compile(r"sky130_fd_sc_hd__(?:s?e?df|s?dl|lpflow_inputisolatch)\w*")
KIT_MODULE = re.compile(r"^\s*module\s+(\w+)\s*\((.*?)^\s*endmodule", re.MULTILINE | re.DOTALL)
ASYNC_PINS = ("RESET_B", "SET_B")
CODES = 4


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


def read_enumeration(text, flops):
    """Starts, unreset starts and their listing of the en-high enumeration over flops flip-flops."""
    printed = figure(text, "en_high_flops")
    if printed != flops:
        raise LogicError(f"en_high_flops = {printed}, but the netlist has {flops} flip-flops")
    starts = figure(text, "en_high_starts")
    if starts != CODES << flops:
        raise LogicError(f"en_high_starts = {starts}, not {CODES} codes times 2^{flops} states ({CODES << flops})")
    loads = figure(text, "en_high_load_failures")
    if loads:
        raise LogicError(f"{loads} starting states did not read back as loaded, so some flip-flop was not set")
    unknown = figure(text, "en_high_unknown_samples")
    if unknown:
        raise LogicError(f"{unknown} samples of the en-high enumeration read x or z")
    unreset = figure(text, "en_high_unreset_starts")
    listed = re.findall(rf"^unreset code ([0-3]) state ([01]{{{flops}}})\s*$", text, re.MULTILINE)
    if len(listed) != unreset or len(set(listed)) != len(listed):
        raise LogicError(f"en_high_unreset_starts = {unreset}, but {len(set(listed))} distinct starts are listed")
    if len(re.findall(r"^unreset ", text, re.MULTILINE)) != len(listed):
        raise LogicError("an 'unreset' line is garbled")
    return starts, unreset, listed


def read_reset(text):
    """Unknown outputs with en low, sequence failures and checks, flip-flop count, and the en-high
    enumeration's starts and unreset starts."""
    start = read_flops(text, "flip-flops at time 0")
    known = [name for name, state in start.items() if state not in ("x", "z")]
    if known:
        raise LogicError(f"flip-flops {', '.join(known)} are known at time 0, so the test proves nothing")
    unknown = count_unknowns(text, "outputs with en low")
    printed = figure(text, "reset_unknowns")
    if printed != len(unknown):
        raise LogicError(f"reset_unknowns = {printed}, but {len(unknown)} outputs read x or z under 'outputs with en low:'")
    failures = figure(text, "sequence_failures")
    checks = figure(text, "sequence_checks")
    if checks == 0:
        raise LogicError("the reset test made no sequence check")
    if failure_lines(text) != failures:
        raise LogicError(f"sequence_failures = {failures}, but {failure_lines(text)} FAIL lines")
    starts, unreset, _ = read_enumeration(text, len(start))
    return len(unknown), failures, checks, len(start), starts, unreset


def sequential_cells(kit_text):
    """Kit cells whose functional model holds state, directly or through another cell."""
    bodies = {}
    for name, body in KIT_MODULE.findall(kit_text):
        bodies[name] = bodies.get(name, "") + body
    found = {name for name, body in bodies.items() if SEQUENTIAL.search(body)}
    while True:
        more = {name for name, body in bodies.items() if name not in found
                and any(re.search(rf"\b{re.escape(cell)}\b", body) for cell in found)}
        if not more:
            return found
        found |= more


def instance_path(instance, name, member):
    return f"{instance}.{name} .{member}" if name.startswith("\\") else f"{instance}.{name}.{member}"


def flop_listing(netlist_text, source, sequential):
    """Icarus tasks that print the Q of every flip-flop of the netlist in the en-low copy, and
    read and load every one of them in the en-high copy."""
    flops = []
    for cell, name, body in INSTANCE.findall(netlist_text):
        if cell not in sequential:
            continue
        pins = PIN.findall(body)
        if "CLK" not in pins or "D" not in pins or "Q" not in pins:
            raise LogicError(f"{source}: {cell} {name} has no CLK, D and Q pins, so its state cannot be loaded")
        flops.append((cell, name, [pin[:-2] for pin in pins if pin in ASYNC_PINS]))
    if not flops:
        raise LogicError(f"{source}: no flip-flop instance")

    # check the kit's models against the cell names
    named = {name for cell, name, _ in INSTANCE.findall(netlist_text) if FLOP_NAME.fullmatch(cell)}
    listed = {name for _, name, _ in flops}
    if named != listed:
        raise LogicError(f"{source}: flip-flops by cell name but not by kit model: "
                         f"{', '.join(sorted(named - listed)) or 'none'}; by kit model but not by cell name: "
                         f"{', '.join(sorted(listed - named)) or 'none'}")
    count = len(flops)
    lines = [f"// Generated by benches/logic.py from {source}", f"localparam int FLOPS = {count};", ""]

    # print the en-low copy
    lines += ["task show_flops;", "    begin"]
    for cell, name, _ in flops:
        label = name.replace("\\", "\\\\").replace('"', '\\"')
        lines.append(f'        $display("flop {label} {cell} Q = %b", {instance_path("dut", name, "Q")});')
    lines += ["    end", "endtask", ""]

    # name each state bit
    lines += ["task show_flop_order;", "    begin"]
    for bit, (cell, name, _) in enumerate(flops):
        label = name.replace("\\", "\\\\").replace('"', '\\"')
        lines.append(f'        $display("state bit {bit} is flop {label} {cell}");')
    lines += ["    end", "endtask", ""]

    # read the en-high copy
    lines += [f"task read_flops_en_high(output logic [{count - 1}:0] state);", "    begin"]
    for bit, (_, name, _) in enumerate(flops):
        lines.append(f"        state[{bit}] = {instance_path('dut_en_high', name, 'Q')};")
    lines += ["    end", "endtask", ""]

    # load the en-high copy
    # The D and CLK ports share their nets with the rest of the netlist, so a forced D can pull
    # en low. Each cell's inner reset and set net is held inactive until en is back and settled.
    lines += [f"task load_flops_en_high(input logic [{count - 1}:0] state);", "    begin"]
    for _, name, inner in flops:
        lines += [f"        force {instance_path('dut_en_high', name, net)} = 1'b0;" for net in inner]
    for _, name, _ in flops:
        lines.append(f"        force {instance_path('dut_en_high', name, 'CLK')} = 1'b0;")
    for bit, (_, name, _) in enumerate(flops):
        path = instance_path("dut_en_high", name, "D")
        lines.append(f"        if (state[{bit}]) force {path} = 1'b1; else force {path} = 1'b0;")
    lines.append("        #(LOAD_STEP);")
    for _, name, _ in flops:
        lines.append(f"        force {instance_path('dut_en_high', name, 'CLK')} = 1'b1;")
    lines.append("        #(LOAD_STEP);")
    for _, name, _ in flops:
        lines.append(f"        release {instance_path('dut_en_high', name, 'D')};")
        lines.append(f"        release {instance_path('dut_en_high', name, 'CLK')};")
    lines.append("        #(LOAD_STEP);")
    for _, name, inner in flops:
        lines += [f"        release {instance_path('dut_en_high', name, net)};" for net in inner]
    lines += ["        #(LOAD_STEP);", "    end", "endtask"]
    return "\n".join(lines) + "\n", count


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
    kit_models = need(os.path.join(kit, "sky130_fd_sc_hd.v"))
    with open(kit_models) as handle:
        sequential = sequential_cells(handle.read())
    with open(need(NETLIST)) as handle:
        listing, count = flop_listing(handle.read(), os.path.relpath(NETLIST, ROOT), sequential)
    with open(os.path.join(folder, "reset_flops.vh"), "w") as handle:
        handle.write(listing)
    vvp = os.path.join(folder, "reset_tb.vvp")
    print(f"compiling {os.path.relpath(RESET_TEST, ROOT)} on {os.path.relpath(NETLIST, ROOT)} "
          f"({count} flip-flops) with iverilog", flush=True)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", folder, "-s", "reset_tb", "-o", vvp,
         need(RESET_TEST), NETLIST, need(os.path.join(kit, "primitives.v")), kit_models], folder, "reset_build.log")
    print(f"running reset_tb, then every start of the {count} flip-flops at every code with en high", flush=True)
    text = run(["vvp", "-n", vvp], folder, "reset_tb.log")
    unknowns, failures, checks, flops, starts, unreset = read_reset(text)
    if flops != count:
        raise LogicError(f"reset_tb printed {flops} flip-flops, the netlist has {count}")
    print(f"  {flops} flip-flops unknown at time 0, {unknowns} outputs x or z after reset, "
          f"{failures} failures in {checks} sequence checks")
    print(f"  en high from power-up: {unreset} of {starts} starts never pass through rst")
    return unknowns, failures, starts, unreset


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
        unknowns, sequence_failures, starts, unreset = run_reset(folder, os.path.join(pdk_root, KIT_VERILOG))
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # The gate-level sequence failures of the reset test count with the bench's own.
    print(f"failures: {bench_failures} in the RTL bench, {sequence_failures} in the gate-level sequence")
    print(f"bench_failures = {bench_failures + sequence_failures}")
    print(f"reset_unknowns = {unknowns}")

    # print the en-high case apart
    # Starts with rst low and the code already in both the synchroniser and the register run as
    # the filter does after a reset, so the logic can't tell them apart. en must be low while vdd
    # ramps, and the figure is held to 0 only as a rule of use.
    print(f"en_high_starts = {starts}")
    print(f"en_high_unreset_starts = {unreset}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
