# potbandpass

potbandpass is a fourth-order switched-capacitor bandpass filter macro for the SKY130 1.8 V
devices. It passes 1.2 to 1.54 kHz with its centre at 1.36 kHz, runs from a 50 kHz clock and draws
about 9 uA. One enable pin powers it down to nanoamperes and wakes it into a defined state, which
suits the always-on vibration channel of a sensor chip.

The filter is a Butterworth bandpass of two cascaded Fleischer-Laker biquads, each with two
stray-insensitive two-phase integrators. Four identical folded-cascode OTAs, transmission-gate
switches and arrays of cap_mim_m3_1 units make up the signal path. The capacitor levels are
assigned with the crossing-point noise measure of Goette, Kaelin, Guggenbühl and Moschytz, "An
Approximate Noise Computation for General Integrator-Based SC Filters", section 2.2.

## Block diagram

```
             +------------+   pd, rst, rst_b    +------------------------------------------+
  en ------->|  pbp_ctrl  |-------------------->|                                          |
  clk ------>| (logic)    |--clk_gated,clk_en-->| pbp_clkgen --> p1, p1d, p2, p2d (+ inv.) |
             +------------+                     +------------------------------------------+
                                                      |phases            |phases
  iref ----> pbp_bias --> vbn vbcn vbp vbcp --+       v                  v
                                              +--> pbp_biquad1 --mid--> pbp_biquad2 --> out
  in -------------------------------------------->  (low pole,          (high pole)
  vcm ------------------------------------------->   drawn)   every integrator's + input
```

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | Enable, active high, asynchronous to clk |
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

Biquad 1 is drawn in Magic (`make layout`, doc/layout.md), and every whole-filter bench
simulates its extracted netlist. Biquad 2 and the other blocks are schematics with estimated
wire loads.

## Results

The figures below come from `make corners` and `make mismatch` (scripts/run_corners.py, recorded
whole in doc/corners.md and doc/mismatch.md) on 2026-12-24. The sign-off run of `.ci/run` on a
clean clone printed the same figures the same day, and its verdict was SIGNOFF OPEN for the whole
filter and SIGNOFF PASS for biquad 1. They are simulations in ngspice 45 of xschem leaf netlists
with junction areas and estimated wire loads, with biquad 1 extracted from its layout in every
whole-filter bench (gain, THD, wake-up, supply and power-down). The stability and noise benches
use the schematic of both biquads. No figure comes from a model yet. Noise is an estimate from
.noise combined with the crossing-point kT/C measure, because ngspice has no periodic noise
analysis.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain at 1.36 kHz, 100 mV peak (dB) | -1 to +1 | +0.007 | +0.109 | +0.010 | gain |
| Gain over 8 mismatch samples at tt (dB) | -1 to +1 | -0.006 to +0.016 | | | gain |
| Input-referred noise, 1.2 to 1.54 kHz (uV rms, estimate) | at most 60 | 47.2 | 41.8 | 54.6 | noise |
| Active supply current (uA) | at most 12 | 9.12 | | | supply |
| Power-down current (nA) | at most 100 | | | 1.69 | powerdown |
| Bias nodes within 2% after en (us) | at most 200 | 11.5 | 11.5 | 13.0 | wake |
| Output within 10 mV after en (ms) | at most 4 | 0.027 | 0.027 | 0.027 | wake |
| Worst OTA phase margin (deg) | at least 60 | 71.9 | 73.2 | 71.4 | stability |
| THD at 300 mV peak (dB, stretch) | at most -55 | -40.8, missed | | | thd |
| Biquad 1 alone, extracted, gain less its plan (dB) | -0.5 to +0.5 | -0.042 | +0.003 | -0.061 | biquad1 |
| Rejection at 600 Hz and 3 kHz, model agreement | | not built | | | |

The biquad 1 row comes from `signoff run signoff/biquad1.toml` (doc/layout.md), whose DRC (Magic
and the kit's KLayout deck) found no error and whose LVS matched. In every whole-filter run the
reset of the integrators fell once, 0.2 ms after en, and never rose again, and the gain changed by
at most 0.012 dB between the last two input periods. The THD row is a stretch row and misses, as
the plan expects at 300 mV (the internal integrators are scaled to +10 dB).

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff,
1.98 V, 70 C, low R and C). `make crossings` runs each block's shortest bench at the four
crossings of those ranges and the whole filter at the worst of them (doc/corners.md, Cross
corners), where the gain reads +0.015 dB. Items that are not met or not built yet are listed in
signoff/pending, which CI prints. A 10 ms whole-filter transient at tt with biquad 1 extracted
took 246 s of CPU (doc/runtime.md, run X).

## Getting started

You need the machine's design tools on PATH (ngspice 45 with its XSPICE code models, xschem,
Yosys, Icarus Verilog, Magic, netgen, KLayout and `signoff`), the SKY130 kit under $PDK_ROOT, and
Python 3 with numpy (and pytest for the tests).

```
make typ     # builds the netlists and runs the whole filter at tt, printing gain_db
make test    # unit tests, then signoff run on every configuration in signoff/
```

`make corners` and `make mismatch` repeat the benches at every corner and over eight fixed-seed
mismatch samples, and `make crossings` runs the block benches at the cross corners. Each records
what it prints in doc/. `make layout` draws biquad 1 into build/layout. `make capplan TOTAL=40p`
reruns the capacitor planner and rewrites the generated include cells/pbp_caps.spice.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on this machine, which the
project needs but does not contain. `signoff run signoff/potbandpass.toml` runs every bench at every
corner and compares the configuration's locked limits with ../shared/lock, and `signoff run
signoff/biquad1.toml` checks the drawn biquad 1 (DRC, LVS, extraction and its own gain row). Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

## Documents

| Document | Contents |
|---|---|
| doc/capplan.md | Capacitor planner: method, unit capacitor, planned arrays and predicted noise |
| doc/ota_bias.md | OTA and bias generator |
| doc/ctrl_clkgen.md | Control logic and clock generator |
| doc/layout.md | Layout of biquad 1: floorplan, matching, DRC, LVS and its extracted gain |
| doc/corners.md, doc/mismatch.md | Corner, cross-corner and mismatch runs, as printed |
| doc/design_review.rst | Findings of the design review and the run that covers each |
| doc/failures.md | Design failures met while building, with cause and fix |
| doc/runtime.md | CPU time of the whole-filter transients |
