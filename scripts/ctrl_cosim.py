#!/usr/bin/env python3
"""Event-driven pbp_ctrl for whole-filter transients"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty  # noqa: E402
import verilog_to_spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "sky130_fd_sc_hd__"

# Liberty corner of each process corner, picked in the deck by supply
CORNERS = [
    ("ss", "ss_n40C_1v60", "vdd < 1.71"),
    ("ff", "ff_100C_1v95", "vdd > 1.89"),
    ("tt", "tt_025C_1v80", None),
]

# Outputs that are high in power-down leave the wrapper inverted, because d_cosim holds
# every output at 0 through the operating point.
INVERTED = {"pd", "rst", "bank1", "bank2", "bank3"}

# Bench edges are 10 ns from 0 to 100 %, 6 ns from 20 to 80 %, beyond every table's last index.
PIN_TRANSITION_NS = 6.0

# A slow input edge can give a fast inverter a negative delay, which XSPICE can't take.
MIN_DELAY_NS = 0.001

ARC_KINDS = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
OPPOSITE = {"rise": "fall", "fall": "rise"}


class CosimError(Exception):
    pass


def read_netlist(path):
    """Ports with their single-bit pins, and instances as (cell, {pin: node}) with assigns merged."""
    if not path.is_file():
        raise CosimError(f"{path} not found; run scripts/synth_ctrl.py first")
    try:
        _, port_pins, aliases, found = verilog_to_spice.parse_module(path.read_text(), path.name)
        pins = [pin for _, bits in port_pins for pin in bits]
        find = verilog_to_spice.resolve_aliases(set(pins), aliases)
    except verilog_to_spice.NetlistError as error:
        raise CosimError(str(error)) from None
    instances = []
    for cell, _, connections in found:
        if not cell.startswith(PREFIX):
            raise CosimError(f"{path.name}: {cell} is not a kit cell")
        instances.append((cell[len(PREFIX):], {pin: find(net) for pin, net in connections.items() if net}))
    return port_pins, instances


class Timing:
    """Liberty figures of one corner along the netlist, in ns, pF and kOhm."""

    def __init__(self, library, instances, inputs, prefix=PREFIX):
        self.library = library
        self.instances = instances
        self.inputs = set(inputs)
        self.prefix = prefix
        self.drivers = {}
        for cell, pins in instances:
            for pin, net in pins.items():
                if self.pin(cell, pin).attributes.get("direction") == "output":
                    if net in self.drivers:
                        raise CosimError(f"net {net} has two drivers")
                    self.drivers[net] = (cell, pin, pins)
        self.cache = {}

    def pin(self, cell, pin):
        return self.library.one("cell", self.prefix + cell).one("pin", pin)

    def fanout_pf(self, net):
        total = 0.0
        for cell, pins in self.instances:
            for pin, connected in pins.items():
                if connected == net and self.pin(cell, pin).attributes.get("direction") == "input":
                    total += liberty.capacitance(self.library, self.prefix + cell, pin)
        return total

    def arcs(self, net):
        """Timing groups of the pin that drives net, each with its related net."""
        if net not in self.drivers:
            raise CosimError(f"net {net} has no driver")
        cell, out, pins = self.drivers[net]
        for timing in self.pin(cell, out).find("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind in ARC_KINDS:
                related = timing.attributes.get("related_pin")
                if related not in pins:
                    raise CosimError(f"{cell} pin {related} is not connected")
                yield cell, out, related, pins[related], kind, timing

    def arrival(self, net, edge, final=False):
        """Latest delay, its output transition and its path to one edge of net.

        An inner net is taken at its own fan-out. An output pin's last stage is taken at the
        table's smallest load, because the subcircuit adds the load as a resistor and a capacitor.
        """
        key = (net, edge, final)
        if key in self.cache:
            return self.cache[key]
        if net in self.inputs:
            return 0.0, PIN_TRANSITION_NS, [f"{net} pin"]
        load = None if final else self.fanout_pf(net)
        best = None
        for cell, out, related, source, kind, timing in self.arcs(net):
            if not timing.find(f"cell_{edge}"):
                continue
            sense = timing.attributes.get("timing_sense")
            if kind == "rising_edge":
                causes = ["rise"]
            elif kind == "falling_edge":
                causes = ["fall"]
            elif sense == "positive_unate":
                causes = [edge]
            elif sense == "negative_unate":
                causes = [OPPOSITE[edge]]
            else:
                causes = ["rise", "fall"]
            for cause in causes:
                before, transition, path = self.arrival(source, cause)
                delay_table = liberty.table(timing, f"cell_{edge}")
                slew_table = liberty.table(timing, f"{edge}_transition")
                if load is None:
                    delay, slew = delay_table.smallest_load(transition), slew_table.smallest_load(transition)
                else:
                    delay, slew = interpolate(delay_table, transition, load), interpolate(slew_table, transition, load)
                total = before + delay
                if best is None or total > best[0]:
                    best = (total, slew, path + [f"{cell} {related} to {out} cell_{edge}"])
        if best is None:
            raise CosimError(f"no arc makes a {edge} on {net}")
        self.cache[key] = best
        return best

    def resistance(self, net):
        """Output resistance from the delay's load slope over every arc of the driver, as an RC's 0.69 RC."""
        slopes = []
        for _, _, _, source, _, timing in self.arcs(net):
            for edge in ("rise", "fall"):
                if timing.find(f"cell_{edge}"):
                    transition = self.arrival(source, "rise")[1]
                    slopes.append(liberty.table(timing, f"cell_{edge}").load_slope(transition))
        if not slopes:
            raise CosimError(f"the driver of {net} has no delay table")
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


def corner_figures(timing, inputs, outputs):
    """Every value that the subcircuit needs at one corner, each with its source."""
    figures = {}

    # input pins
    for name in inputs:
        figures[f"c_{name}"] = (timing.fanout_pf(name) * 1e-12, f"{name} fan-out, sum of input pin capacitance")

    # each output's latest path, its last stage at the smallest load
    for name in outputs:
        for edge in ("rise", "fall"):
            delay, slew, path = timing.arrival(name, edge, final=True)
            figures[f"{name}_{edge}_delay"] = (max(delay, MIN_DELAY_NS) * 1e-9, " + ".join(path))
            figures[f"{name}_{edge}_edge"] = (slew / 0.6 * 1e-9, f"{path[-1].split(' cell_')[0]} {edge}_transition, "
                                              "20-80 % to full swing")
        figures[f"r_{name}"] = (timing.resistance(name) * 1e3, "driver's delay slopes over the four largest loads / ln 2")
        figures[f"c_{name}"] = (timing.fanout_pf(name) * 1e-12, f"{name} internal fan-out pin capacitance")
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


def write_events(path, figures, pins, inputs, outputs):
    names = list(figures["tt"])
    lines = [
        "* pbp_ctrl event-driven, generated by scripts/ctrl_cosim.py, do not edit",
        "* The synthesised netlist runs in Icarus through d_cosim. Every delay, edge, output",
        "* resistance and pin capacitance below is read from the kit's Liberty at the corner",
        "* that the supply selects: " + ", ".join(f"{library} ({condition or 'otherwise'})" for _, library, condition in CORNERS) + ".",
        "* Bridge levels follow vdd. vss must be the ground node, because the output",
        "* bridges drive against it.",
        f".subckt pbp_ctrl_events {' '.join(pins)} vdd vss",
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
        *(f"c_{name} {name} vss {{c_{name}}}" for name in inputs if figures["tt"][f"c_{name}"][0]),
        "",
        "* sense the inputs at half the supply",
        "* The threshold is the Liberty's input_threshold_pct (50 %). The gate delays sit in the",
        "* output stages, so the input bridge adds only 1 ps.",
        f"a_inputs [{' '.join(inputs)}] [{' '.join(name + '_d' for name in inputs)}] ctrl_inputs",
        ".model ctrl_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "",
        "* run the synthesised netlist",
        "* d_cosim adds only 1 ps, and the flip-flops of the kit's functional models 1 ps more.",
        f"a_logic [{' '.join(name + '_d' for name in inputs)}] [{' '.join(name + '_q' for name in outputs)}] ctrl_logic",
        '.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/pbp_ctrl.vvp"] delay=1p',
        "",
        "* delay each output by its own arcs",
        f"* {', '.join(name for name in outputs if name in INVERTED)} leave the wrapper inverted, because d_cosim",
        "* holds every output at 0 through the operating point; inverted back here they start in",
        "* the power-down state.",
    ]
    for name in outputs:
        kind = "d_inverter" if name in INVERTED else "d_buffer"
        lines.append(f"a_{name}_delay {name}_q {name}_late delay_{name}")
        lines.append(f".model delay_{name} {kind} rise_delay={{{name}_rise_delay}} fall_delay={{{name}_fall_delay}}")
    lines += ["", "* drive each pin through the cell's output resistance"]
    for name in outputs:
        lines.append(f"a_{name}_out [{name}_late] [{name}_v] out_{name}")
        lines.append(f".model out_{name} dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
                     f" t_rise={{{name}_rise_edge}} t_fall={{{name}_fall_edge}}")
        lines.append(f"r_{name} {name}_v {name} {{r_{name}}}")
        if figures["tt"][f"c_{name}"][0]:
            lines.append(f"c_{name} {name} vss {{c_{name}}}")
    lines += [".ends pbp_ctrl_events", ""]
    path.write_text("\n".join(lines))


def write_top(path, pins):
    path.write_text("\n".join([
        "* pbp_ctrl for whole-filter transients, generated by scripts/ctrl_cosim.py, do not edit",
        ".include pbp_ctrl_events.spice",
        f".subckt pbp_ctrl {' '.join(pins)} vdd vss",
        f"xevents {' '.join(pins)} vdd vss pbp_ctrl_events",
        ".ends pbp_ctrl",
        "",
    ]))


def write_wrapper(path, port_pins, inputs, outputs):
    def bit(name):
        if name in inputs:
            return f"inputs[{len(inputs) - 1 - inputs.index(name)}]"
        return name

    connections = []
    for port, bits in port_pins:
        if len(bits) > 1 and any(name in outputs for name in bits):
            raise CosimError(f"bus output {port} is not supported")
        expression = bit(bits[0]) if len(bits) == 1 else "{" + ", ".join(bit(name) for name in bits) + "}"
        connections.append(f"        .{port}({expression})")
    inverted = [f"~{name}" if name in INVERTED else name for name in outputs]
    path.write_text("\n".join([
        "// pbp_ctrl under d_cosim, generated by scripts/ctrl_cosim.py, do not edit",
        "`timescale 1ns / 1ps",
        "",
        "module pbp_ctrl_cosim (",
        f"    input  logic [{len(inputs) - 1}:0] inputs,",
        f"    output logic [{len(outputs) - 1}:0] outputs",
        ");",
        f"    logic {', '.join(outputs)};",
        "",
        "    pbp_ctrl core (",
        ",\n".join(connections),
        "    );",
        "",
        "    // invert the outputs that are high in power-down",
        f"    assign outputs = {{{', '.join(inverted)}}};",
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
        # take the pin order of the kit-cell subcircuit
        port_pins, instances = read_netlist(netlist)
        pins = [name for _, bits in port_pins for name in bits]
        spice_pins = verilog_to_spice.subckt_pins(out_dir / "pbp_ctrl.spice", "pbp_ctrl")
        if spice_pins != pins + ["vdd", "vss"]:
            raise CosimError(f"pbp_ctrl.spice has pins '{' '.join(spice_pins)}', the netlist '{' '.join(pins)}'")
        connected = {net for _, connections in instances for net in connections.values()}

        # read the Liberty of the netlist's cells, and tell inputs from outputs by their drivers
        cells = sorted({PREFIX + cell for cell, _ in instances})
        figures = {}
        for corner, name, _ in CORNERS:
            print(f"reading {name} for {len(cells)} cells", flush=True)
            library = liberty.read(kit / f"lib/sky130_fd_sc_hd__{name}.lib", cells)
            drivers = Timing(library, instances, []).drivers
            outputs = [pin for pin in pins if pin in drivers]
            inputs = [pin for pin in pins if pin not in drivers]
            unused = [pin for pin in inputs if pin not in connected]
            if unused:
                raise CosimError(f"input {', '.join(unused)} drives nothing")
            figures[corner] = corner_figures(Timing(library, instances, inputs), inputs, outputs)
    except (CosimError, liberty.LibertyError, verilog_to_spice.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"  inputs {' '.join(inputs)}, outputs {' '.join(outputs)}")
    for name, (value, _) in figures["tt"].items():
        print(f"  {name:20s} " + "  ".join(f"{corner} {spice_number(figures[corner][name][0]):>8s}" for corner, _, _ in CORNERS))

    # compile the wrapper and netlist for Icarus
    try:
        write_wrapper(wrapper, port_pins, inputs, outputs)
    except CosimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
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
    write_events(out_dir / "pbp_ctrl_events.spice", figures, pins, inputs, outputs)
    write_top(out_dir / "pbp_ctrl_cosim.spice", pins)
    print("wrote build/ctrl/pbp_ctrl_events.spice and build/ctrl/pbp_ctrl_cosim.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
