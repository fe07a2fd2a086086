# Place and route of pbp_ctrl

pbp_ctrl is placed and routed as a small sky130hd macro by the stock OpenROAD-flow-scripts flow in `$FLOW_HOME`. The flow does not synthesise the design again. It takes `build/ctrl/pbp_ctrl.v`, the Yosys netlist that `scripts/synth_ctrl.py` writes and that the whole-filter benches run in Icarus (SYNTH_NETLIST_FILES in `flow/pbp_ctrl/config.mk`). The routed design is then timed again at the kit's slow and fast Liberty corners, one corner per OpenROAD session, with the parasitics that the flow extracts from the routed design.

## Running the flow

Build the netlist first (`make ctrl`, or `make build`), then run:

    make flow

This runs `python3 scripts/run_flow.py`, which is also the `flow` bench of `signoff/potbandpass.toml`. The script deletes `build/flow`, runs the whole flow there on two threads (NUM_CORES=2), reads the detailed router's log and times the routed design. It prints three figures:

| Figure | Meaning |
|---|---|
| setup_slack_ns | Worst max-delay slack (setup, recovery, clock gating and the bound on en) over both corners |
| hold_slack_ns | Worst min-delay slack (hold) over both corners |
| route_violations | Violations left after the detailed router's last iteration (`5_2_route.log`) |

The script exits non-zero and prints the reason if the flow fails or runs past 20 minutes, if a result or log is missing, if a driver has no parasitics, or if a figure can't be read. The flow's results, logs and reports are under `build/flow/{results,logs,reports}/sky130hd/pbp_ctrl/base`, and the timing logs of the two corners are `build/flow/timing/slow.log` and `fast.log`.

## Constraints

The constraints are in `flow/pbp_ctrl/pbp_ctrl.sdc`, which both the flow and the timing sessions read.

| Item | Setting |
|---|---|
| clk | 20 us period (50 kHz), propagated after the clock tree is built |
| Clock uncertainty | 0.25 ns for setup, 0.05 ns for hold |
| clk_gated | Generated clock on the output port, combinational from clk (a forwarded clock, so it has no output delay) |
| Input drive | sky130_fd_sc_hd__buf_2 on clk and en |
| Output load | 20 fF on every output |
| rst, rst_b, clk_en, bank1 to bank3_b | Output delay of 4 us (20% of the period) for setup and 0 for hold, against clk |
| en | Input delay 0 against clk, every path from en at most 5 ns with clock latency ignored, and no hold check |
| fsel | Every path false |
| Derate | 5% on cells and nets, early 0.95 and late 1.05 |

en comes from the chip's always-on domain and has no timing relation to clk. It feeds the first stage of the enable synchroniser, clears or sets every flip-flop, gates the clock in the AND gate and drives pd through an inverter. The zero input delay only gives its paths a start. The 5 ns bound holds the spread of en over all of its loads to a small part of one period, so the clears release together and pd follows en promptly. Hold and removal checks from en are false paths. At the first clock edge after en rises, only the first stages of the enable and code synchronisers can change state, and their second stages resolve any metastability. Every other flip-flop keeps its value at that edge, because clk_en is still low and the synchronised code is still the cleared 0.

fsel is asynchronous too and feeds only the first stage of its own two-flop synchroniser, so the constraints declare every path from fsel false. The bank enables decode the code register and move only under reset, so they take the output delay of rst and are timed with it. A run of the flow with these constraints gave the figures below, with the bank outputs at more than 15.99 µs of setup slack.

The 4 us output budget is generous because rst and clk_en only need to settle well within a 20 us period. The setup figure therefore reports the bound on en, not a register path.

## Die and flow settings

| Item | Value |
|---|---|
| Die | 50 um × 50 um |
| Core | (5.06, 5.44) to (44.62, 43.52) um, 14 rows of unithd |
| Utilisation | 29% for the synthesised cells (434 um²), 45% with the flow's buffers, clock tree and tap cells (684 um²) |
| Power grid | The platform's own: met1 rails, met4 and met5 straps, VDD and VSS pins on met5 |
| Signal pins | Placed by the flow on met2 and met3 |
| Timing corners | slow (sky130_fd_sc_hd__ss_n40C_1v60) and fast (sky130_fd_sc_hd__ff_n40C_1v95), set by CORNERS, SLOW_LIB_FILES and FAST_LIB_FILES |
| HOLD_SLACK_MARGIN | 0.1 ns |
| CTS_ARGS | The flow's default arguments plus -dont_use_dummy_load |

The kit has no Liberty at 1.62 V or 1.98 V, nor inside 0 to 70 C. At the nearest voltages (1.60 V and 1.95 V), the -40 C libraries gave less setup and less hold slack than the 100 C ones on this design, so they are used for both repair and timing.

With the stock clock tree arguments, the tree builder adds a dummy load whose output is unconnected. The final report's image step then stops with GUI-0111 and never exits, so dummy loads are turned off.

The flow keeps every instance of the synthesised netlist and its cell choice. It adds a sky130_fd_sc_hd__clkdlybuf4s15_1 buffer at en, fsel1, fsel0 and each of the eleven outputs (14 in all), a buf_4 on en from placement, six clkbuf_8 cells in the clock tree after the AND gate, tap cells and fill. The whole-filter benches run the netlist without these buffers and this tree. In the routed design they add about 1.1 ns of clock latency at the slow corner, which is negligible against a 20 us period.

## Results

The figures below come from `python3 scripts/run_flow.py` on the netlist of 12 flip-flops with the committed constraints, run with OpenROAD 26Q2.

| Corner | Setup slack (ns) | Limiting path | Hold slack (ns) | Limiting path |
|---|---|---|---|---|
| slow (ss_n40C_1v60) | 2.493 | en through the AND gate and clock tree to the clk_gated buffer, against the 5 ns bound | 0.644 | the second stages of the code and enable synchronisers |
| fast (ff_n40C_1v95) | 4.190 | the same | 0.157 | the same |

| Figure | Value |
|---|---|
| setup_slack_ns | 2.4930 (slow) |
| hold_slack_ns | 0.1574 (fast) |
| route_violations | 0 |

The detailed router found 3 violations after its first iteration and none after its second, and the antenna check found no violation. The flow took 62 s of wall time and 73 s of CPU time on two threads, and the whole script 64 s.

## Limits of this check

- The parasitics are those of the flow's OpenRCX rules, which are single-corner. Both corners are timed with the same SPEF, not with maximum and minimum RC.
- The flow's `make lvs` fails as installed and is not run. The flow's KLayout DRC is not run either.
- The signoff timing check of a kind block configuration (port budgets from the mean clock arrival, clock slews, exception comments) is not run on this design. The constraints use plain `-clock clk` port delays.
