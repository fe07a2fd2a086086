#!/usr/bin/env python3
"""pbp_ctrl through the stock OpenROAD flow"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/pbp_ctrl/config.mk"
SDC = ROOT / "flow/pbp_ctrl/pbp_ctrl.sdc"
NETLIST = ROOT / "build/ctrl/pbp_ctrl.v"
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/sky130hd/pbp_ctrl/base"
LOGS = WORK / "logs/sky130hd/pbp_ctrl/base"
TIMING = WORK / "timing"
CORNERS = ["slow", "fast"]
THREADS = 2
FLOW_TIMEOUT_S = 1200
DERATE_LATE = 1.05
DERATE_EARLY = 0.95

STA_SCRIPT = """\
read_liberty $::env(PBP_LIBERTY)
read_db $::env(PBP_RESULTS)/6_final.odb
read_sdc $::env(PBP_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(PBP_RESULTS)/6_final.spef
set_timing_derate -late $::env(PBP_DERATE_LATE)
set_timing_derate -early $::env(PBP_DERATE_EARLY)
report_parasitic_annotation
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.", re.MULTILINE)


def worst_slack(text, side):
    """Slack in ns from the one 'worst slack' line of a side (max for setup, min for hold)."""
    values = [value for found, value in SLACK.findall(text) if found == side]
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise FlowError(f"unreadable worst slack {side}: {values[0]!r}") from None
    if not math.isfinite(slack):
        raise FlowError(f"worst slack {side} is {values[0]}, so no path was timed")
    return slack


def worst_of(slacks):
    """The corner with the least slack and that slack, from {corner: slack}."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def route_violations(text):
    """The detailed router's violation count after its last iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("the detailed route log does not reach the end of routing")
    if not counts[-1].isdigit():
        raise FlowError(f"unreadable violation count: {counts[-1]!r}")
    return int(counts[-1])


def unannotated_drivers(text):
    """The count of drivers that the SPEF left without parasitics."""
    counts = UNANNOTATED.findall(text)
    if len(counts) != 1:
        raise FlowError(f"expected one parasitic annotation summary, found {len(counts)}")
    return int(counts[0])


def flow_variable(name):
    """A variable as the flow sees it with the pbp_ctrl config."""
    result = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
                             f"WORK_HOME={WORK}", f"print-{name}"],
                            capture_output=True, text=True)
    prefix = f"{name}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1 or not lines[0][len(prefix):].strip():
        raise FlowError(f"the flow does not report {name}:\n{result.stderr.strip()}")
    return lines[0][len(prefix):].split()


def read_log(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def run_flow():
    """Run the whole flow afresh into build/flow, and return its wall and CPU seconds."""
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "make.log"
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"]
    print("running:", " ".join(command), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_TIMEOUT_S} s, see {log}") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"the flow failed with exit {result.returncode}, see {log}:\n{tail}")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"the flow finished without {RESULTS / name}")
    return wall, cpu


def time_corner(corner, liberty):
    """Time the routed design at one corner in its own openroad session, and return the log."""
    TIMING.mkdir(parents=True, exist_ok=True)
    script = TIMING / "sta.tcl"
    script.write_text(STA_SCRIPT)
    if len(liberty) != 1:
        raise FlowError(f"expected one Liberty file at the {corner} corner, got {liberty}")
    log = TIMING / f"{corner}.log"
    env = dict(os.environ, PBP_LIBERTY=liberty[0], PBP_RESULTS=str(RESULTS), PBP_SDC=str(SDC),
               PBP_DERATE_LATE=str(DERATE_LATE), PBP_DERATE_EARLY=str(DERATE_EARLY))
    print(f"timing the routed design at {corner}: {Path(liberty[0]).name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                                stdout=handle, stderr=subprocess.STDOUT, env=env)
    text = read_log(log, f"the {corner} timing log")
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise FlowError(f"openroad failed to time the {corner} corner, see {log}")
    return text


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"error: {name} is not set", file=sys.stderr)
            return 1
    if not NETLIST.is_file():
        print(f"error: {NETLIST} is missing (make ctrl builds it)", file=sys.stderr)
        return 1
    try:
        # run the flow
        wall, cpu = run_flow()
        print(f"flow finished in {wall:.0f} s wall, {cpu:.0f} s CPU", flush=True)

        # read the router's count
        violations = route_violations(read_log(LOGS / "5_2_route.log", "the detailed route log"))

        # time each corner alone
        setup, hold = {}, {}
        for corner in CORNERS:
            text = time_corner(corner, flow_variable(f"{corner.upper()}_LIB_FILES"))
            missing = unannotated_drivers(text)
            if missing:
                raise FlowError(f"{missing} drivers have no parasitics at {corner}, see {TIMING / corner}.log")
            setup[corner] = worst_slack(text, "max")
            hold[corner] = worst_slack(text, "min")
            print(f"  {corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns", flush=True)
        setup_corner, setup_slack = worst_of(setup)
        hold_corner, hold_slack = worst_of(hold)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
