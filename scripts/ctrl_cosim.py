#!/usr/bin/env python3
"""Event-driven pbp_ctrl for whole-filter transients"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "sky130_fd_sc_hd__"

# Liberty corner of each process corner, picked in the deck by supply
CORNERS = [
    ("ss", "ss_n40C_1v60", "vdd < 1.71"),
    ("ff", "ff_100C_1v95", "vdd > 1.89"),
    ("tt", "tt_025C_1v80", None),
]

# Vector order of the wrapper, most significant bit first
INPUTS = ["en", "clk"]
OUTPUTS = ["pd", "rst", "rst_b", "clk_en", "clk_gated"]
INVERTED = {"pd", "rst"}

# Bench edges are 10 ns from 0 to 100 %, 6 ns from 20 to 80 %, beyond every table's last index.
PIN_TRANSITION_NS = 6.0

# A slow input edge can give a fast inverter a negative delay, which XSPICE can't take.
MIN_DELAY_NS = 0.001


class CosimError(Exception):
    pass


def read_netlist(path):
    """Instances of the synthesised netlist as (cell, {pin: net})."""
    if not path.is_file():
        raise CosimError(f"{path} not found; run scripts/synth_ctrl.py first")
    text = path.read_text()
    instances = []
    for cell, body in re.findall(r"\b(sky130_fd_sc_hd__\w+)\s+\S+\s*\((.*?)\);", text, re.S):
        pins = dict(re.findall(r"\.(\w+)\(\s*([\w\[\]]+)\s*\)", body))
        if not pins:
            raise CosimError(f"{path.name}: instance of {cell} has no pins")
        instances.append((cell[len(PREFIX):], pins))
    if not instances:
        raise CosimError(f"{path.name}: no kit cell instances")
    return instances


class Timing:
    """Liberty figures of one corner, in ns, pF and kOhm."""

    def __init__(self, library, instances):
        self.library = library
        self.instances = instances

    def fanout_pf(self, net):
        total = 0.0
        for cell, pins in self.instances:
            for pin, connected in pins.items():
                group = self.library.one("cell", PREFIX + cell).one("pin", pin)
                if connected == net and group.attributes.get("direction") == "input":
                    total += liberty.capacitance(self.library, PREFIX + cell, pin)
        return total

    def table(self, cell, pin, related, timing_type, kind):
        return liberty.table(liberty.arc(self.library, PREFIX + cell, pin, related, timing_type), kind)

    def delay(self, cell, pin, related, timing_type, edge, transition, load=None):
        """Delay and output transition of one arc, at a load or at the table's smallest."""
        delay = self.table(cell, pin, related, timing_type, f"cell_{edge}")
        slew = self.table(cell, pin, related, timing_type, f"{edge}_transition")
        if load is None:
            return delay.smallest_load(transition), slew.smallest_load(transition)
        return interpolate(delay, transition, load), interpolate(slew, transition, load)

    def resistance(self, cell, pin, related, timing_type, transition):
        """Output resistance from the delay's load slope, rise and fall averaged, as an RC's 0.69 RC."""
        slopes = []
        for edge in ("rise", "fall"):
            try:
                slopes.append(self.table(cell, pin, related, timing_type, f"cell_{edge}").load_slope(transition))
            except liberty.LibertyError:
                continue
        if not slopes:
            raise CosimError(f"{cell} {related} to {pin} has no delay table")
        return sum(slopes) / len(slopes) / math.log(2)


def interpolate(table, transition, load):
    row = table.at_transition(transition)
    loads = table.loads
    if load <= loads[0]:
        return row[0]
    for index in range(1, len(loads)):
        if load <= loads[index] or index == len(loads) - 1:
            weight = (load - loads[index - 1]) / (loads[index] - loads[index - 1])
            return row[index - 1] + weight * (row[index] - row[index - 1])


def corner_figures(timing):
    """Every value that the subcircuit needs at one corner, each with its source."""
    figures = {}
    pin = PIN_TRANSITION_NS

    # input pins
    for name in INPUTS:
        figures[f"c_{name}"] = (timing.fanout_pf(name) * 1e-12, f"{name} fan-out, sum of input pin capacitance")

    # clock gate as the flip-flops see it
    clock_load = timing.fanout_pf("clk_gated")
    gate_rise, clock_slew = timing.delay("and2_0", "X", "B", None, "rise", pin, clock_load)

    # each output's own stage at its smallest load
    stages = {
        "pd": [("clkinv_1", "Y", "A", None, "rise", pin, "A to Y"),
               ("clkinv_1", "Y", "A", None, "fall", pin, "A to Y")],
        "clk_gated": [("and2_0", "X", "B", None, "rise", pin, "B to X"),
                      ("and2_0", "X", "B", None, "fall", pin, "B to X")],
        "clk_en": [("dfrtp_1", "Q", "CLK", "rising_edge", "rise", clock_slew, "CLK to Q after and2_0"),
                   ("dfrtp_1", "Q", "RESET_B", "clear", "fall", pin, "RESET_B to Q")],
        "rst": [("dfstp_1", "Q", "SET_B", "preset", "rise", pin, "SET_B to Q"),
                ("dfstp_1", "Q", "CLK", "rising_edge", "fall", clock_slew, "CLK to Q after and2_0")],
    }
    drivers = {"pd": ("clkinv_1", "Y", "A", None, pin), "clk_gated": ("and2_0", "X", "B", None, pin),
               "clk_en": ("dfrtp_1", "Q", "CLK", "rising_edge", clock_slew),
               "rst": ("dfstp_1", "Q", "CLK", "rising_edge", clock_slew)}
    for name, arcs in stages.items():
        for cell, out, related, timing_type, edge, transition, label in arcs:
            delay, slew = timing.delay(cell, out, related, timing_type, edge, transition)
            source = f"{cell} {label} cell_{edge}"
            if "after and2_0" in label:
                delay += gate_rise
                source += f" + and2_0 B to X at {clock_load * 1e3:.1f} fF"
            figures[f"{name}_{edge}_delay"] = (max(delay, MIN_DELAY_NS) * 1e-9, source)
            figures[f"{name}_{edge}_edge"] = (slew / 0.6 * 1e-9, f"{cell} {edge}_transition, 20-80 % to full swing")
        figures[f"r_{name}"] = (timing.resistance(*drivers[name]) * 1e3,
                                f"{drivers[name][0]} delay slope over the four largest loads / ln 2")
        figures[f"c_{name}"] = (timing.fanout_pf(name) * 1e-12, f"{name} internal fan-out pin capacitance")

    # rst_b follows rst through an inverter loaded by the rest of rst's fan-out
    rst_load = timing.fanout_pf("rst")
    for edge, cause in (("rise", "fall"), ("fall", "rise")):
        rst_delay, rst_slew = timing.delay("dfstp_1", "Q", *(("CLK", "rising_edge") if cause == "fall" else ("SET_B", "preset")),
                                           cause, clock_slew if cause == "fall" else pin, rst_load)
        if cause == "fall":
            rst_delay += gate_rise
        delay, slew = timing.delay("clkinv_1", "Y", "A", None, edge, rst_slew)
        figures[f"rst_b_{edge}_delay"] = (max(rst_delay + delay, MIN_DELAY_NS) * 1e-9,
                                          f"rst {cause} at {rst_load * 1e3:.1f} fF + clkinv_1 A to Y cell_{edge}")
        figures[f"rst_b_{edge}_edge"] = (slew / 0.6 * 1e-9, f"clkinv_1 {edge}_transition, 20-80 % to full swing")
    figures["r_rst_b"] = (timing.resistance("clkinv_1", "Y", "A", None, rst_slew) * 1e3,
                          "clkinv_1 delay slope over the four largest loads / ln 2")
    figures["c_rst_b"] = (timing.fanout_pf("rst_b") * 1e-12, "rst_b internal fan-out pin capacitance")
    return figures


def spice_number(value):
    for scale, suffix in ((1e3, "k"), (1, ""), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale:
            return f"{value / scale:.4g}{suffix}"
    return f"{value / 1e-15:.4g}f"


def select(values):
    """A parameter expression that picks the corner's value by supply."""
    expression = spice_number(values["tt"])
    for corner, _, condition in CORNERS[:-1][::-1]:
        expression = f"{condition} ? {spice_number(values[corner])} : ({expression})"
    return "{" + expression + "}"


def write_events(path, figures, libraries):
    names = list(figures["tt"])
    lines = [
        "* pbp_ctrl event-driven, generated by scripts/ctrl_cosim.py, do not edit",
        "* The synthesised netlist runs in Icarus through d_cosim. Every delay, edge, output",
        "* resistance and pin capacitance below is read from the kit's Liberty at the corner",
        "* that the supply selects: " + ", ".join(f"{library} ({condition or 'otherwise'})" for _, library, condition in CORNERS) + ".",
        "* Bridge levels follow vdd. vss must be the ground node, because the output",
        "* bridges drive against it.",
        ".subckt pbp_ctrl_events clk en pd rst rst_b clk_en clk_gated vdd vss",
        "",
        "* Liberty figures",
    ]
    for name in names:
        values = {corner: figures[corner][name][0] for corner in figures}
        if not any(values.values()):
            continue
        lines.append(f".param {name}={select(values)}  $ {figures['tt'][name][1]}")

    lines += [
        "",
        "* load the inputs with their pins",
        *(f"c_{name} {name} vss {{c_{name}}}" for name in INPUTS if figures["tt"][f"c_{name}"][0]),
        "",
        "* sense the inputs at half the supply",
        "* The threshold is the Liberty's input_threshold_pct (50 %). The gate delays sit in the",
        "* output stages, so the input bridge adds only 1 ps.",
        f"a_inputs [{' '.join(INPUTS)}] [{' '.join(name + '_d' for name in INPUTS)}] ctrl_inputs",
        ".model ctrl_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "",
        "* run the synthesised netlist",
        "* d_cosim adds only 1 ps, and the flip-flops of the kit's functional models 1 ps more.",
        f"a_logic [{' '.join(name + '_d' for name in INPUTS)}] [{' '.join(name + '_q' for name in OUTPUTS)}] ctrl_logic",
        '.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/pbp_ctrl.vvp"] delay=1p',
        "",
        "* delay each output by its own arcs",
        "* pd and rst leave the wrapper inverted, because d_cosim holds every output at 0",
        "* through the operating point; inverted back here they start in the power-down state.",
    ]
    for name in OUTPUTS:
        kind = "d_inverter" if name in INVERTED else "d_buffer"
        lines.append(f"a_{name}_delay {name}_q {name}_late delay_{name}")
        lines.append(f".model delay_{name} {kind} rise_delay={{{name}_rise_delay}} fall_delay={{{name}_fall_delay}}")
    lines += ["", "* drive each pin through the cell's output resistance"]
    for name in OUTPUTS:
        lines.append(f"a_{name}_out [{name}_late] [{name}_v] out_{name}")
        lines.append(f".model out_{name} dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
                     f" t_rise={{{name}_rise_edge}} t_fall={{{name}_fall_edge}}")
        lines.append(f"r_{name} {name}_v {name} {{r_{name}}}")
        if figures["tt"][f"c_{name}"][0]:
            lines.append(f"c_{name} {name} vss {{c_{name}}}")
    lines += [".ends pbp_ctrl_events", ""]
    path.write_text("\n".join(lines))


def write_top(path):
    path.write_text("\n".join([
        "* pbp_ctrl for whole-filter transients, generated by scripts/ctrl_cosim.py, do not edit",
        ".include pbp_ctrl_events.spice",
        ".subckt pbp_ctrl clk en pd rst rst_b clk_en clk_gated vdd vss",
        "xevents clk en pd rst rst_b clk_en clk_gated vdd vss pbp_ctrl_events",
        ".ends pbp_ctrl",
        "",
    ]))


def write_wrapper(path):
    inverted = {name: f"~{name}" if name in INVERTED else name for name in OUTPUTS}
    path.write_text("\n".join([
        "// pbp_ctrl under d_cosim, generated by scripts/ctrl_cosim.py, do not edit",
        "`timescale 1ns / 1ps",
        "",
        "module pbp_ctrl_cosim (",
        f"    input  logic [{len(INPUTS) - 1}:0] inputs,",
        f"    output logic [{len(OUTPUTS) - 1}:0] outputs",
        ");",
        f"    logic {', '.join(OUTPUTS)};",
        "",
        "    pbp_ctrl core (",
        *(f"        .{name}(inputs[{len(INPUTS) - 1 - index}])," for index, name in enumerate(INPUTS)),
        *(f"        .{name}({name}){',' if index < len(OUTPUTS) - 1 else ''}" for index, name in enumerate(OUTPUTS)),
        "    );",
        "",
        "    // pd and rst go out inverted",
        f"    assign outputs = {{{', '.join(inverted[name] for name in OUTPUTS)}}};",
        "",
        "endmodule",
        "",
    ]))


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd"
    out_dir = ROOT / "build/ctrl"
    netlist = out_dir / "pbp_ctrl.v"
    wrapper = out_dir / "pbp_ctrl_cosim.sv"
    vvp = out_dir / "pbp_ctrl.vvp"

    try:
        # read the netlist and the Liberty of its cells
        instances = read_netlist(netlist)
        cells = sorted({PREFIX + cell for cell, _ in instances})
        figures = {}
        for corner, name, _ in CORNERS:
            print(f"reading {name} for {len(cells)} cells", flush=True)
            library = liberty.read(kit / f"lib/sky130_fd_sc_hd__{name}.lib", cells)
            figures[corner] = corner_figures(Timing(library, instances))
    except (CosimError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, (value, _) in figures["tt"].items():
        print(f"  {name:20s} " + "  ".join(f"{corner} {spice_number(figures[corner][name][0]):>8s}" for corner, _, _ in CORNERS))

    # compile the wrapper and netlist for Icarus
    write_wrapper(wrapper)
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.001", "-s", "pbp_ctrl_cosim", "-o", str(vvp),
               str(wrapper), str(netlist), str(kit / "verilog/primitives.v"), str(kit / "verilog/sky130_fd_sc_hd.v")]
    print(f"compiling {vvp.relative_to(ROOT)} with iverilog", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        print("error: iverilog not found", file=sys.stderr)
        return 1
    if result.returncode != 0 or not vvp.is_file():
        print(result.stdout + result.stderr, file=sys.stderr)
        print("error: iverilog failed", file=sys.stderr)
        return 1

    # write the subcircuits
    write_events(out_dir / "pbp_ctrl_events.spice", figures, CORNERS)
    write_top(out_dir / "pbp_ctrl_cosim.spice")
    print("wrote build/ctrl/pbp_ctrl_events.spice and build/ctrl/pbp_ctrl_cosim.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
