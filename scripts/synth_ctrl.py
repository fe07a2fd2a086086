#!/usr/bin/env python3
"""pbp_ctrl synthesis onto sky130_fd_sc_hd"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import verilog_to_spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MAX_FLIP_FLOPS = 12

# The whole-filter netlists, the cosim subcircuit and the benches use this order.
PINS = ["clk", "en", "fsel1", "fsel0", "pd", "rst", "rst_b", "clk_en", "clk_gated",
        "bank1", "bank1_b", "bank2", "bank2_b", "bank3", "bank3_b", "vdd", "vss"]

# Keep out power-management, probe and tie cells. The lpflow cells belong to
# switched power domains, and a tie cell would leave one of its outputs floating.
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe_*", "sky130_fd_sc_hd__conb_*"]


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd"
    liberty = kit / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    cells = kit / "spice/sky130_fd_sc_hd.spice"
    for path in (liberty, cells):
        if not path.is_file():
            print(f"error: {path} not found", file=sys.stderr)
            return 1

    source = ROOT / "rtl/pbp_ctrl.sv"
    out_dir = ROOT / "build/ctrl"
    out_dir.mkdir(parents=True, exist_ok=True)
    verilog = out_dir / "pbp_ctrl.v"
    spice = out_dir / "pbp_ctrl.spice"
    log = out_dir / "yosys.log"

    # run yosys
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {source}",
        "synth -top pbp_ctrl -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        "opt_clean -purge",
        "check -assert",
        f"tee -o {out_dir / 'stat.txt'} stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr {verilog}",
    ])
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    print(f"synthesising {source.relative_to(ROOT)} with yosys", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["yosys", "-p", script], stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        print(f"error: yosys failed, see {log}", file=sys.stderr)
        return 1

    # check the flip-flop count
    text = verilog.read_text()
    flip_flops = re.findall(r"sky130_fd_sc_hd__(?:df|edf|sdf|dl)\w*\s", text)
    print(f"  {len(flip_flops)} flip-flops")
    if len(flip_flops) > MAX_FLIP_FLOPS:
        print(f"error: {len(flip_flops)} flip-flops, at most {MAX_FLIP_FLOPS} allowed", file=sys.stderr)
        return 1

    # write the SPICE netlist
    try:
        used = verilog_to_spice.write_spice(verilog, cells, spice)
    except verilog_to_spice.NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell, count in sorted(used.items()):
        print(f"  {count:3d} {cell}")

    # check the pin order
    pins = verilog_to_spice.subckt_pins(spice, "pbp_ctrl")
    if pins != PINS:
        spice.unlink()
        print(f"error: pbp_ctrl pins are '{' '.join(pins)}', expected '{' '.join(PINS)}'", file=sys.stderr)
        return 1
    print(f"  pins {' '.join(pins)}")
    print(f"wrote {verilog.relative_to(ROOT)} and {spice.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
