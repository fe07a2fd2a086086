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
             +-----------+   pd, rst, rst_b   +------------------------------------------+
  en ------->|  pbp_ctrl |------------------->|                                          |
  clk ------>| (kit cells)|--clk_gated,clk_en->| pbp_clkgen --> p1, p1d, p2, p2d (+ inv.) |
             +-----------+                    +------------------------------------------+
                                                      |phases            |phases
  iref ----> pbp_bias --> vbn vbcn vbp vbcp --+       v                  v
                                              +--> pbp_biquad1 --mid--> pbp_biquad2 --> out
  in -------------------------------------------->  (low pole)          (high pole)
  vcm -------------------------------------------> every integrator's non-inverting input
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

## Results

Every figure below comes from the schematic (xschem leaf netlists with junction areas, estimated
wire loads and the transistor-level kit cells of the synthesised control logic), simulated in
ngspice 45 by the sign-off run of `.ci/run` on a clean clone (`signoff run
signoff/potbandpass.toml`, 2026-12-24), whose verdict was SIGNOFF OPEN. No figure comes from
an extracted layout or from a model yet. Noise is an estimate from .noise combined with the
crossing-point kT/C measure, because ngspice has no periodic noise analysis.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain at 1.36 kHz, 100 mV peak (dB) | -1 to +1 | -0.14 | +0.01 | -3.48, missed | gain |
| Gain over 8 mismatch samples at tt (dB) | -1 to +1 | 6 of 8 within -0.39 to +0.21, samples 3 and 6 at -1.63 and -3.15, missed | | | gain |
| Input-referred noise, 1.2 to 1.54 kHz (uV rms, estimate) | at most 60 | 47.2 | 41.8 | 54.6 | noise |
| Active supply current (uA) | at most 12 | 9.04 | | | supply |
| Power-down current (nA) | at most 100 | | | 1.66 | powerdown |
| Bias nodes within 2% after en (us) | at most 200 | 9.9 | 9.9 | 9.8 | wake |
| Output within 10 mV after en (ms) | at most 4 | 0.027 | 0.027 | 0.027 | wake |
| Worst OTA phase margin (deg) | at least 60 | 71.9 | 73.2 | 71.4 | stability |
| THD at 300 mV peak (dB, stretch) | at most -55 | -40.6, missed | | | thd |
| Rejection at 600 Hz and 3 kHz, model agreement | | not built | | | |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff,
1.98 V, 70 C, low R and C). The records of the corner and mismatch runs, failures included, are
in doc/corners.md and doc/mismatch.md. Two mismatch samples miss because the filter restarts during
the run, as doc/failures.md describes. The miss at ff_hot has not been analysed yet. Items that are not met or not built yet are listed in
signoff/pending, which CI prints.

## Getting started

You need the machine's design tools on PATH (ngspice 45, xschem, Yosys, and `signoff`), the SKY130
kit under $PDK_ROOT, and Python 3 with numpy (and pytest for the tests).

```
make typ     # builds the netlists and runs the whole filter at tt, printing gain_db
make test    # unit tests, then signoff run on every configuration in signoff/
```

`make corners` and `make mismatch` repeat the benches at ss_cold and ff_hot and over eight
fixed-seed mismatch samples, and record what they print in doc/. `make capplan TOTAL=40p` reruns
the capacitor planner and rewrites the generated include cells/pbp_caps.spice.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on this machine, which the
project needs but does not contain. `signoff run signoff/potbandpass.toml` runs every bench at
every corner and compares the configuration's locked limits with ../shared/lock. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

## Documents

| Document | Contents |
|---|---|
| doc/capplan.md | Capacitor planner: method, unit capacitor, planned arrays and predicted noise |
| doc/ota_bias.md | OTA and bias generator |
| doc/ctrl_clkgen.md | Control logic and clock generator |
| doc/design_review.rst | Findings of the design review and the run that covers each |
| doc/failures.md | Design failures met while building, with cause and fix |
| doc/runtime.md | CPU time of the whole-filter transients |
