# potbandpass

potbandpass is a fourth-order switched-capacitor bandpass filter macro for the SKY130 1.8 V
devices. It passes 1.2 to 1.54 kHz with its centre at 1.36 kHz, runs from a 50 kHz clock and draws
about 9 uA. One enable pin powers it down to nanoamperes and wakes it into a defined state, which
suits the always-on vibration channel of a sensor chip. A two-bit code, fsel, moves the centre to
1.36 kHz × 2^(k/2) (1.36, 1.92, 2.72 or 3.85 kHz) with the same relative bandwidth.

The filter is a Butterworth bandpass of two cascaded Fleischer-Laker biquads, each with two
stray-insensitive two-phase integrators. Four identical folded-cascode OTAs, transmission-gate
switches and arrays of cap_mim_m3_1 units make up the signal path. The capacitor levels are
assigned with the crossing-point noise measure of Goette, Kaelin, Guggenbühl and Moschytz, "An
Approximate Noise Computation for General Integrator-Based SC Filters", section 2.2.

## Block diagram

```
             +------------+   pd, rst, rst_b    +------------------------------------------+
  en ------->|  pbp_ctrl  |-------------------->|                                          |
  fsel ----->|            |-- bank1..3 (+inv.) to both biquads                            |
  clk ------>| (logic)    |--clk_gated,clk_en-->| pbp_clkgen --> p1, p1d, p2, p2d (+ inv.) |
             +------------+                     +------------------------------------------+
                                                      |phases            |phases
  iref ----> pbp_bias --> vbn vbcn vbp vbcp --+       v                  v
                                              +--> pbp_biquad1 --mid--> pbp_biquad2 --> out
  in -------------------------------------------->  (low pole)          (high pole)
  vcm ------------------------------------------->   every integrator's + input

  drawn and simulated extracted: pbp_biquad1, pbp_biquad2, pbp_clkgen, pbp_bias
  synthesised, event-driven in the whole-filter benches: pbp_ctrl
```

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | Enable, active high, asynchronous to clk, low while vdd ramps |
| fsel1, fsel0 | input | Centre-frequency code k, asynchronous to clk, may change at any time |
| clk | input | 50 kHz clock, may run while en is low |
| iref | input | 100 nA reference current into the pin |
| vcm | input | Common-mode voltage, vdd/2 |
| in | input | Signal around vcm, 100 mV peak nominal |
| out | output | Filter output, valid at the end of phase 2 (the rising clk edge) |

pbp_ctrl is synthesised onto sky130_fd_sc_hd cells. In the whole-filter transients that gate
the filter's figures, its synthesised netlist runs event-driven in Icarus through ngspice's
d_cosim, with bridges at its own pins whose levels, delays and edges come from the kit's Liberty.
Its kit cells run at transistor level in the power-down bench and in the ctrl_sequence bench,
which compares both at every corner. doc/ctrl_clkgen.md explains why.

The code sets thermometer banks of the integrating capacitors of both biquads and one unit of
the input capacitor of biquad 1 (doc/capplan.md). pbp_ctrl synchronises fsel, loads it into a
code register only while the integrators are shorted, and shorts them again for a new code, so
the output settles after a code change as it does after en rises (doc/ctrl_clkgen.md).

Both biquads, the clock generator and the bias generator are drawn in Magic (`make layout`,
doc/layout.md). `make merged` extracts each of them and merges its parallel devices, and every
whole-filter bench simulates those extracted netlists. The top level (pbp_filter) is a SPICE
netlist that joins the leaves, with estimated wire loads on its own nets, and pbp_ctrl runs
event-driven. The macro's top assembly is not drawn yet.

## Results

The figures below were printed by the sign-off runs of `.ci/run` on a clean clone of commit
b623eb3 on 2026-12-25, and doc/datasheet.md is generated from their records. They are
simulations in ngspice 45. Every whole-filter bench (gain, THD, wake-up, supply, power-down,
agreement, tune, retune) and the stability bench simulate both biquads, the clock generator and
the bias generator extracted from their layouts, the biquads and the bias generator with their
parallel devices merged. The top level is the SPICE netlist with estimated wire loads on its own
nets, and pbp_ctrl runs event-driven. The noise bench takes the capacitor arrays and one OTA as
schematics and the bias generator extracted. The rejection and centre rows come from the
real-number model, with its parameters from block simulations at the same corner. Noise is an
estimate from .noise combined with the crossing-point kT/C measure, because ngspice has no
periodic noise analysis, and it leaves out the OTAs' white noise folded by the sampling. That run
ended in SIGNOFF PASS for biquad1, biquad2, clkgen and bias, SIGNOFF OPEN for top, and SIGNOFF
FAIL for the whole filter on the tune_agreement row at ss_cold and on one planted fault. The row
is now listed as missed in signoff/pending, and the fault's patch was mended (doc/failures.md,
Whole filter with every leaf drawn). The repeated run of commit 89e073e printed the same figures
and ended in SIGNOFF OPEN for the whole filter, with only the listed items open and all six
planted faults caught.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Gain at 1.36 kHz, 100 mV peak (dB) | -1 to +1 | +0.037 | +0.330 | +0.041 | extracted leaves | gain |
| Gain over 8 mismatch samples at tt (dB) | -1 to +1 | -0.008 to +0.187 | | | extracted leaves | gain |
| Rejection at 600 Hz below the centre (dB) | at least 25 | 34.56 | 34.56 | 34.56 | model | model |
| Rejection at 3 kHz below the centre (dB) | at least 25 | 33.81 | 33.81 | 33.81 | model | model |
| Model against transistors at 1.36 kHz (dB) | at most 0.5 | 0.017 | 0.310 | 0.022 | model, extracted leaves | agreement |
| Model against transistors at 600 Hz and 3 kHz (dB) | at most 0.25 | 0.066, 0.002 | | | model, extracted leaves | agreement |
| Input-referred noise, 1.2 to 1.54 kHz (uV rms, estimate) | at most 60 | 47.2 | 41.8 | 54.6 | schematic arrays and OTA | noise |
| Active supply current (uA) | at most 12 | 9.25 | | | extracted leaves | supply |
| Power-down current (nA) | at most 100 | | | 3.01 | extracted leaves, kit cells of pbp_ctrl | powerdown |
| Bias nodes within 2% after en (us) | at most 200 | 13.8 | 13.9 | 13.6 | extracted leaves | wake |
| Output within 10 mV after en (ms) | at most 4 | 0.027 | 0.027 | 0.027 | extracted leaves | wake |
| Worst OTA phase margin, codes 0 and 3 (deg) | at least 60 | 75.5 | 76.0 | 76.4 | extracted leaves | stability |
| Output within 10 mV after fsel changes from 3 to 0 (ms) | at most 4 | 0.077 | 0.077 | 0.077 | extracted leaves | retune |
| THD at 300 mV peak (dB, stretch) | at most -55 | -40.35, missed | | | extracted leaves | thd |
| Biquad 1 alone, gain less its plan (dB) | -0.5 to +0.5 | -0.056 | -0.052 | -0.086 | extracted | biquad1 |
| Biquad 2 alone, gain less its plan (dB) | -0.5 to +0.5 | +0.030 | +0.403 | +0.047 | extracted | biquad2 |
| Clock generator, least non-overlap (ns) | at least 50 | 161.7 | 254.3 | 115.5 | extracted | clkgen |
| Bias generator, settling after pd falls (us) | at most 200 | 11.88 | 11.77 | 11.58 | extracted | bias |

| Code | Centre, passband (kHz) | Corner | Gain at f_k (dB) | Model against transistors (dB) | Rejection at 0.441 f_k, 2.206 f_k (dB) | Centre error (%) | Noise (uV, estimate) | Noise limit (uV) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.36, 1.20 to 1.54 | tt | +0.037 | 0.017 | 34.57, 33.81 | 0.070 | 47.2 | 60 |
| 0 | | ss_cold | +0.330 | 0.310 | 34.57, 33.81 | 0.070 | 41.8 | 60 |
| 0 | | ff_hot | +0.041 | 0.022 | 34.57, 33.81 | 0.071 | 54.6 | 60 |
| 1 | 1.92, 1.70 to 2.18 | tt | -0.050 | 0.023 | 34.63, 33.73 | 0.001 | 56.4 | 71.4 |
| 1 | | ss_cold | +0.312 | 0.386 | 34.63, 33.73 | 0.001 | 50.0 | 71.4 |
| 1 | | ff_hot | -0.047 | 0.028 | 34.63, 33.73 | 0.002 | 65.3 | 71.4 |
| 2 | 2.72, 2.40 to 3.08 | tt | +0.178 | 0.219 | 34.33, 33.33 | 0.137 | 67.5 | 84.9 |
| 2 | | ss_cold | +0.582 | 0.623, missed | 34.33, 33.33 | 0.137 | 59.7 | 84.9 |
| 2 | | ff_hot | +0.211 | 0.253 | 34.33, 33.33 | 0.138 | 78.2 | 84.9 |
| 3 | 3.85, 3.39 to 4.36 | tt | +0.183 | 0.170 | 34.83, 33.23 | 0.088 | 81.1 | 100.9 |
| 3 | | ss_cold | +0.740 | 0.727, missed | 34.83, 33.23 | 0.088 | 71.7 | 100.9 |
| 3 | | ff_hot | +0.205 | 0.193 | 34.83, 33.23 | 0.089 | 94.1 | 100.9 |

| Control logic | Limit | Figure | Bench |
|---|---|---|---|
| Failed checks of the RTL bench around the model | 0 | 0 | logic |
| Unknown outputs after reset, gate level in Icarus | 0 | 0 | logic |
| Starts that never pass through rst with en high from power-up | 0 | 128 of 16,384, known miss | logic |
| Phase pulses and bank enables of the kit cells unlike the event-driven netlist | 0 | 0 at every corner | ctrl_sequence |
| Worst setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 2.493 | flow |
| Worst hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.157 | flow |
| Violations after detailed routing | 0 | 0 | flow |

The leaves' rows come from their own configurations (doc/layout.md), whose DRC (Magic and the
kit's KLayout deck) found no error and whose LVS matched. In every gain and tune run the reset of
the integrators fell once and never rose again, and in the retune runs it rose once after the
code change and fell once (doc/runtime.md). The gain at f_k grows at ss_cold with the code,
because the drawn biquad 2 loads its OTAs with its wiring. The model-against-transistors row
misses there at codes 2 and 3 and stands in signoff/pending with its cause. The THD row is a
stretch row and misses, as the plan expects at 300 mV (the internal integrators are scaled to
+10 dB). With en high while vdd ramps, 128 of the starting states skip the reset, so en must be
low during the ramp. That row is a known miss and stands in signoff/pending. Every planted fault
was caught in the repeated run.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff,
1.98 V, 70 C, low R and C). `make crossings` runs each block's shortest bench at the four
crossings of those ranges and the whole filter at the worst of them (doc/corners.md, Cross
corners), where the gain read +0.015 dB before the banks and the drawn leaves. Items that are
not met or not done are listed in signoff/pending, which CI prints. A 10 ms whole-filter
transient at tt with every leaf extracted took 424 s of CPU among other jobs (doc/runtime.md),
above the 300 s budget, and that CI run took 39.0 minutes on 8 cores.

## Getting started

You need the machine's design tools on PATH (ngspice 45 with its XSPICE code models, xschem,
Yosys, Icarus Verilog, Verilator, Magic, netgen, KLayout, OpenROAD and `signoff`), the SKY130 kit
under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME, and Python 3 with numpy (pytest for the
tests, matplotlib for the datasheet's curves).

```
make typ     # builds the netlists and runs the whole filter at tt, printing gain_db
make test    # unit tests, then signoff run on every configuration in signoff/
```

`make corners` and `make mismatch` repeat the benches at every corner and over eight fixed-seed
mismatch samples, and `make crossings` runs the block benches at the cross corners. Each records
what it prints in doc/. `make layout` draws every drawn cell into build/layout and runs Magic's antenna check on it. `make capplan TOTAL=40p`
reruns the capacitor planner and rewrites the generated include cells/pbp_caps.spice.

`make model` runs the real-number model in Verilator at tt, with its parameters from that corner's
block simulations, and writes the frequency response of every code to build/model/response_code0.csv
to response_code3.csv (code 0 also to build/model/response.csv). `make logic` runs the RTL bench
of pbp_ctrl and its reset test, and `make flow` places and routes pbp_ctrl with the stock
OpenROAD flow. `make datasheet` writes doc/datasheet.md and its curves from the records
of the last `signoff run` of the whole filter and the four drawn leaves (build/signoff/).

## Sign-off

The project is judged by `signoff`, the sign-off command installed on this machine, which the
project needs but does not contain. `signoff run signoff/potbandpass.toml` runs every bench at every
corner and compares the configuration's locked limits with ../shared/lock, and `signoff run
signoff/biquad1.toml`, `biquad2.toml`, `clkgen.toml` and `bias.toml` check each drawn leaf (DRC,
LVS, extraction and its own row). `signoff/top.toml` holds the row of the drawn macro, open until
the top assembly is drawn. `make test` starts the leaves' configurations beside the whole
filter's and prints their logs when it ends. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

## Documents

| Document | Contents |
|---|---|
| doc/capplan.md | Capacitor planner: method, unit capacitor, planned arrays and predicted noise |
| doc/ota_bias.md | OTA and bias generator |
| doc/ctrl_clkgen.md | Control logic and clock generator |
| doc/layout.md | Layout of the drawn leaves: floorplans, matching, couplings and their own rows |
| doc/corners.md, doc/mismatch.md | Corner, cross-corner and mismatch runs, as printed |
| doc/datasheet.md | Datasheet, generated by scripts/datasheet.py from the sign-off run |
| doc/model.md | Real-number model: charge equations, parameters, noise and figures |
| doc/flow.md | Place and route of pbp_ctrl: constraints, die and slack |
| doc/design_review.rst | Findings of the design review and the run that covers each |
| doc/failures.md | Design failures met while building, with cause and fix |
| doc/runtime.md | CPU time of the whole-filter transients |
