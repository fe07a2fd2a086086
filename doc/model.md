# Real-number model

`model/pbp_filter_model.sv` models potbandpass as the charge equations of its four integrators. Each integrator is updated once a phase from its capacitors, with the OTA's finite DC gain, input offset and output range, so the model reads like the difference equations of the capacitor planner. The integrating capacitors CA and CB of both biquads and CI of biquad 1 are each a fixed part and three banks, and the bank inputs choose the centre frequency as the circuit's bank enables do. The model takes its parameters from block simulations at the corner being judged, and it runs in Verilator 5.046. The rejection and centre rows of the specification are judged on it, and the tune and agreement benches compare it with the transistors.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | Gated clock (clk_gated of pbp_ctrl), phase 1 while high and phase 2 while low |
| clk_en | input | The phases run only while it is high |
| pd | input | Power-down, every OTA output parked at 0 V |
| rst | input | Every integrating capacitor shorted, so each OTA output sits at vcm plus its offset |
| bank1, bank2, bank3 | input | Bank n engaged while high, as the bank enables of pbp_ctrl (bank n is engaged while the code is at most 3 - n) |
| vin | input, real | Absolute input voltage in V |
| vout | output, real | Absolute output voltage in V, valid at the end of phase 2 |

pd takes precedence over rst. After pd falls with rst low, the integrators keep the parked 0 V until they are reset or the phases move them. The banks must only change while rst is high, because the circuit switches them only while every integrating capacitor is shorted. The model does not check this rule itself. A guard that did could not see a bank that changes at the same clock edge as rst falls, because the model may read the banks before rst in that time step, so the logic bench checks the rule at every bank edge instead (see Control logic and clock generator). A bank change takes effect from the next update. The model has no `timescale` and uses no delays, so you can compile it beside the logic with `--timescale 1ns/1ps`.

## Charge equations

Voltages are taken relative to vcm. With OTA gain A and input offset u, the summing node of an integrator whose output is v sits at s = u - v/A. At the rising clk edge, integrator A of each biquad takes CF from the held output of B:

    vA' = (CA (vA - sA) + (CA + CF) u - CF vB + qA) / (CA (1 + 1/A) + CF/A)

At the falling clk edge, integrator B takes the charges that CC, CI and CQ sampled in phase 1, from the new vA and from the input:

    vB' = (CB (vB - sB) + CC vA + CI x + Csum u + qB) / (CB + CQ + Csum/A),  Csum = CB + CC + CI + CQ

x is vin - vcm for biquad 1. For biquad 2, x is the output of biquad 1 held from the previous phase 2, which gives the z^-1 between the sections that the planner has. q is the kT/C charge of the switched capacitors (zero without noise). Every new output is clipped to the OTA's measured output range. With A infinite and u zero the equations become those of `capplan/design.py`, (1 + kQ) vB(n) = vB(n-1) + kC vA(n) + kI x(n) and vA(n) = vA(n-1) - kF vB(n-1).

The banked capacitors are the sum of their fixed part and the engaged banks:

    CA = CA_fix + b1 CA_b1 + b2 CA_b2 + b3 CA_b3

and the same for CB of both biquads and for CI of biquad 1, where bn is 1 while bank n is engaged. A disengaged bank holds no charge in the circuit, because its top plate is shorted to the OTA output, so it drops out of the equations.

What the model leaves out: OTA settling within a phase (the slowest loop crosses above 300 kHz, so a 10 µs phase settles completely), switch resistance, the series resistance of the bank switches, charge injection, the bottom-plate parasitics (the integrators are stray-insensitive), and mismatch between the four OTAs, which share one set of figures.

## Parameters

The model reads its parameters at time 0 from the file named by `+params=FILE`, one `name value` line each, with `#` starting a comment. An unknown, repeated or missing name, an unparsable line or a value out of range stops the simulation with `$fatal`. A fixed part must be positive and a bank must not be negative. Without `+params` the model uses built-in values at tt, from the committed capacitor counts and the OTA bench at tt, so that another testbench can instantiate it alone.

| Name | Unit | Source in the model bench |
|---|---|---|
| vdd | V | SIGNOFF_VDD |
| vcm | V | vdd/2, as the benches drive it |
| temperature_c | C | SIGNOFF_TEMP |
| clock_hz | Hz | 50 kHz, the clock of the specification |
| ca1_fix, ca1_b1, ca1_b2, ca1_b3 | F | Fixed part and banks 1 to 3 of CA in pbp_caps1 |
| cb1_fix, cb1_b1, cb1_b2, cb1_b3 | F | The same for CB in pbp_caps1 |
| ci1_fix, ci1_b1, ci1_b2, ci1_b3 | F | The same for CI in pbp_caps1 (only bank 2 holds a unit today) |
| ca2_fix to cb2_b3 | F | The same for CA and CB in pbp_caps2 |
| cf1, cc1, cq1, cf2, cc2, ci2, cq2 | F | The unbanked capacitors |
| ota_gain_db | dB | Open-loop gain at 0.1 Hz of one OTA with its feedback closed through 1 TH (`benches/ota_dc.cir`) |
| ota_offset_v | V | Output of that follower less vcm |
| ota_out_low_v, ota_out_high_v | V | Output range of an inverting gain of -1, where its slope falls to 0.99 (1% gain loss) |
| ota_noise_v_rthz | V/√Hz | OTA input noise from .noise (`benches/ota_noise.cir`), power-averaged over 1.2 to 1.54 kHz |

Every capacitor part is measured at the corner by an AC run at 1 kHz on the arrays that signoff supplies, one part at a time with every other port of its array grounded. A bank drives its own port (`ca_b1` and so on), and a bank that has no port in the array holds no units and reads 0 F. The OTA bench biases the OTA from pbp_bias with 100 nA, with four OTAs on the bias and 1 pF on the output, as in the filter.

## Noise

With `+noise=1` the model injects sampled noise from a splitmix64 generator seeded by `+seed=N` (default off). Each switched capacitor C contributes two charge samples of variance kTC per period, one for each phase, to the update of its integrator. This is the crossing-point measure of Goette, Kaelin, Guggenbühl and Moschytz, "An Approximate Noise Computation for General Integrator-Based SC Filters", section 2.2, a variance of Σj kij · 2kT/Ci per update. Each OTA's input noise is drawn once per update as a white sequence of variance S·fs/2, where S is the .noise density, and enters as a time-varying offset. The noise is taken as slow against the clock, as the planner assumes. The noise of the model is therefore an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

The model bench measures the in-band noise at code 0 from one seeded run with vin at vcm: 20 ms of settling, then 16384 output samples (328 ms) in a Hann-windowed periodogram, summed from 1.2 to 1.54 kHz and divided by the model's gain at 1.36 kHz. Over seeds 1 to 12 at tt the figure ranged from 41.6 to 55.4 µV, with an rms over the seeds of 47.9 µV, against 47.2 µV from the measure. Expect about ±9% from one seed. The noise of codes 1 to 3 is the noise bench's.

## Model bench

`benches/model.py` runs once a corner and code under signoff. The code comes from SIGNOFF_FSEL (0 when unset), and any value but a whole number from 0 to 3 fails the run. The bench measures the parameters in ngspice, writes `model_params.txt`, builds the model once in Verilator into `build/model/` (reused while the sources and the command are unchanged), and runs the model's testbench with the banks of that code.

Each gain comes from a sine of 100 mV peak, sampled at the end of phase 2 after 30 ms of settling over whole periods lasting at least 10 ms. At code k both times are divided by 2^(k/2), because the envelope time constants scale so. The -3 dB edges are found by regula falsi on log frequency between f_k and each rejection point, to 1 ppm. You can run one code by hand:

    signoff sim signoff/potbandpass.toml model --corner ss_cold --at fsel=2

The bench prints these figures at every code, f_k being 1.36 kHz × 2^(k/2):

| Figure | Meaning |
|---|---|
| gain_db | Model gain at f_k |
| rejection_low_db, rejection_high_db | Gain at f_k less the gain at 0.441 f_k or 2.206 f_k, positive when rejected |
| centre_error_pct | Geometric mean of the two -3 dB edges (3.01 dB below the gain at f_k) against f_k, absolute, in percent |

At code 0 it also prints these:

| Figure | Meaning |
|---|---|
| rejection_600_db, rejection_3k_db | Gain at 1.36 kHz less the gain at 600 Hz or 3 kHz |
| noise_uv | In-band input-referred noise of the seeded run, an estimate |
| noise_measure_uv | The crossing-point measure and the OTA term computed from the same parameters, for comparison |

The bench also writes `response.csv` in its run folder, 30 log-spaced points from 300 Hz to 5 kHz scaled by 2^(k/2), for the datasheet. `make model` runs the bench at tt for every code and copies each response to `build/model/response_code<k>.csv`.

## Comparison with the transistors

The tune and agreement benches run the whole filter on transistors and the model at the same corner, and judge both in the same way. The transistor record gives the time at which rst falls, and a record in which rst rises again after it fails. The model is released in phase 2 of the clock cycle nearest that time, its input keeps the time of the transistor run, and it stops at the same time. Both gains are then fitted, with an offset and the first five harmonics, to the valid samples (0.2 µs before each rising clk edge on transistors, the end of phase 2 in the model) of the same whole input periods at the end of the run. Both runs must also pass the same settling test, a change of at most 0.1 dB in each tone between the last two periods. The error figures are the absolute differences of the two gains.

`benches/tune.py` runs code SIGNOFF_FSEL at f_k with 100 mV peak from the deck template `benches/tune.sp`, which drives fsel1 and fsel0 through 1 kΩ. Code 0 runs for 8.95 ms, as the gain bench does, and the 8.76 ms after the release shrinks by 2^(k/2) at code k. Its window is the last two periods of f_k.

| Figure | Meaning |
|---|---|
| gain_db | Transistor gain at f_k |
| model_gain_db | Model gain over the same window |
| gain_error_db | Their absolute difference |
| release_ms | Time at which rst falls in the transistor run |
| last_period_change_db, model_last_period_change_db | Change of the tone between the last two periods on both sides |

`benches/agreement.py` compares at code 0. The gain deck (`benches/gain.sp`, 1.36 kHz, last two periods) gives gain_error_db. A second transistor run, from the same template, carries 600 Hz and 3 kHz at 100 mV peak each for 12 ms and is judged over its last period of 600 Hz (five of 3 kHz). That run is longer than the gain deck, because the filter's own ringing decays against a 600 Hz output 35 dB down. It gives gain_600_error_db and gain_3k_error_db, beside the model and transistor gains at each point. The two transistor runs go at once.

A 3% error in the integrating capacitors moves the gain at 600 Hz and 3 kHz by about 0.77 dB and the gain at 1.36 kHz by about 0.004 dB, so the two new figures test the model where the response is steep.

## Results

These figures are model figures, printed by `signoff sim signoff/potbandpass.toml model` at each corner and code, on the schematic netlists of pbp_ota, pbp_bias, pbp_caps1 and pbp_caps2.

These figures are model figures, printed by `signoff sim signoff/potbandpass.toml model --corner tt,ss_cold,ff_hot -j 2`, which runs code 0 without fsel and codes 0 to 3 with it, on the schematic netlists of pbp_ota, pbp_bias, pbp_caps1 and pbp_caps2.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA DC gain (dB) | 82.14 | 82.15 | 81.46 |
| OTA offset (mV) | -0.023 | -0.013 | -0.037 |
| OTA output range, below and above vcm (mV) | -629 / +567 | -549 / +488 | -700 / +640 |
| OTA input noise, 1.2 to 1.54 kHz (nV/√Hz) | 105.5 | 96.4 | 119.8 |
| Gain at 1.36 kHz (dB) | +0.032 | +0.032 | +0.031 |
| Rejection at 600 Hz (dB, at least 25) | 34.56 | 34.56 | 34.56 |
| Rejection at 3 kHz (dB, at least 25) | 33.81 | 33.81 | 33.81 |
| Input-referred noise, seed 1 (µV rms, estimate) | 45.1 | 40.0 | 52.2 |
| Crossing-point measure and OTA term (µV rms) | 47.2 | 41.9 | 54.6 |

The code figures at tt follow. At ss_cold they are the same to the last digit, and at ff_hot they differ by at most 0.002 dB and 0.002%.

| Code | f_k (Hz) | Gain at f_k (dB) | Rejection at 0.441 f_k (dB, at least 25) | Rejection at 2.206 f_k (dB, at least 25) | Centre error (%, at most 1) |
|---|---|---|---|---|---|
| 0 | 1360.0 | +0.032 | 34.57 | 33.81 | 0.070 |
| 1 | 1923.3 | -0.059 | 34.63 | 33.73 | 0.001 |
| 2 | 2720.0 | -0.027 | 34.33 | 33.33 | 0.137 |
| 3 | 3846.7 | +0.020 | 34.83 | 33.23 | 0.088 |

The rejection barely moves between corners, because the capacitor ratios do not change with the MIM corner and 81 dB of OTA gain costs under 0.02 dB. The whole run of 15 took 6 minutes of CPU, most of it in the OTA's DC sweep.

The comparisons below were printed by `signoff sim` of the tune and agreement benches at the corners named, with `--schematic` where the row says so. Elsewhere biquad 1 is extracted from its drawing. The agreement rows and the first three extracted tune rows come from a drawing in which the bank plates still coupled to the summing nodes and OTA outputs (doc/layout.md). The last rows come from the drawing with the shields between them.

| Run | Transistors (dB) | Model (dB) | Difference (dB) |
|---|---|---|---|
| agreement, tt, 1.36 kHz | -0.047 | +0.020 | 0.067 |
| agreement, tt, 600 Hz | -34.502 | -34.519 | 0.018 |
| agreement, tt, 3 kHz | -33.788 | -33.774 | 0.014 |
| tune, tt, code 1, schematic | -0.103 | -0.074 | 0.029 |
| tune, tt, code 2, schematic | -0.068 | -0.041 | 0.027 |
| tune, tt, code 3, schematic | -0.018 | +0.013 | 0.031 |
| tune, ss_cold, code 3, schematic | +0.242 | +0.013 | 0.230 |
| tune, ff_hot, code 3, schematic | -0.013 | +0.012 | 0.025 |
| tune, tt, code 1, extracted | -0.528 | -0.074 | 0.454 |
| tune, tt, code 2, extracted | -0.800 | -0.041 | 0.759 |
| tune, tt, code 3, extracted | -0.648 | +0.013 | 0.661 |
| tune, tt, code 1, extracted, shielded | -0.161 | -0.074 | 0.087 |
| tune, tt, code 2, extracted, shielded | -0.139 | -0.041 | 0.098 |
| tune, tt, code 3, extracted, shielded | -0.111 | +0.013 | 0.124 |
| tune, ss_cold, code 1, extracted, shielded | -0.044 | -0.074 | 0.030 |
| tune, ss_cold, code 2, extracted, shielded | -0.003 | -0.041 | 0.038 |
| tune, ss_cold, code 3, extracted, shielded | +0.083 | +0.013 | 0.070 |
| tune, ff_hot, code 1, extracted, shielded | | | 0.105 |
| tune, ff_hot, code 2, extracted, shielded | | | 0.119 |
| tune, ff_hot, code 3, extracted, shielded | | | 0.153 |

On the schematic the model follows the transistors within 0.03 dB at tt at every code, and the settling changes of the two sides agree within 0.002 dB, so both are judged on the same residual. At ss_cold the transistors read 0.23 dB above the model at code 3, which the model does not hold because it leaves out the OTA's settling within a phase. With the first drawing of the banks the transistors lost 0.45 to 0.76 dB at codes 1 to 3 that the schematic does not, through the coupling of the bank plates. With the shields the extracted biquad 1 still reads 0.06 to 0.09 dB below the schematic at tt, from wiring that no single pair of nets accounts for, and the largest difference from the model is 0.153 dB (ff_hot, code 3), against the 0.5 dB of the tune_agreement row. Only the difference was kept from the ff_hot runs. The agreement bench was not run again on the shielded drawing before the sign-off run.

## Planted fault

`tests/faults/caps1_ca_banks_swapped.patch` gives bank 1 of CA in pbp_caps1 the 48 units of bank 3 and bank 3 the 28 units of bank 1. The file still reads as a valid array, and codes 0 and 3 keep their capacitors. On a patched copy at tt, `signoff sim signoff/potbandpass.toml model --corner tt --at fsel=1` read a centre error of 3.69% and a gain of -3.30 dB at f_1, and with `--at fsel=2` 4.93% and -3.96 dB, so the tune_centre row fails at both codes. Both rejections stayed above 25 dB (29.51 and 30.77 dB at code 1, 27.90 and 29.75 dB at code 2). The clean design reads 0.001% and 0.137% at those codes.

`tests/faults/caps2_cc_units_lost.patch` deletes eleven of the 22 units of CC in pbp_caps2. On a patched copy at tt the model read a gain of -4.38 dB and a rejection of 22.39 dB at 600 Hz (30.71 dB at 3 kHz), so the rejection_600 row fails.
