# Real-number model

`model/pbp_filter_model.sv` models potbandpass as the charge equations of its four integrators. Each integrator is updated once a phase from its capacitors, with the OTA's finite DC gain, input offset and output range, so the model reads like the difference equations of the capacitor planner. The model takes its parameters from block simulations at the corner being judged, and it runs in Verilator 5.046. The rejection rows of the specification are judged on it, and the agreement bench compares it with the transistors at 1.36 kHz.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | Gated clock (clk_gated of pbp_ctrl), phase 1 while high and phase 2 while low |
| clk_en | input | The phases run only while it is high |
| pd | input | Power-down, every OTA output parked at 0 V |
| rst | input | Every integrating capacitor shorted, so each OTA output sits at vcm plus its offset |
| vin | input, real | Absolute input voltage in V |
| vout | output, real | Absolute output voltage in V, valid at the end of phase 2 |

pd takes precedence over rst. After pd falls with rst low, the integrators keep the parked 0 V until they are reset or the phases move them. The model has no `timescale` and uses no delays, so you can compile it beside the logic with `--timescale 1ns/1ps`.

## Charge equations

Voltages are taken relative to vcm. With OTA gain A and input offset u, the summing node of an integrator whose output is v sits at s = u - v/A. At the rising clk edge, integrator A of each biquad takes CF from the held output of B:

    vA' = (CA (vA - sA) + (CA + CF) u - CF vB + qA) / (CA (1 + 1/A) + CF/A)

At the falling clk edge, integrator B takes the charges that CC, CI and CQ sampled in phase 1, from the new vA and from the input:

    vB' = (CB (vB - sB) + CC vA + CI x + Csum u + qB) / (CB + CQ + Csum/A),  Csum = CB + CC + CI + CQ

x is vin - vcm for biquad 1. For biquad 2, x is the output of biquad 1 held from the previous phase 2, which gives the z^-1 between the sections that the planner has. q is the kT/C charge of the switched capacitors (zero without noise). Every new output is clipped to the OTA's measured output range. With A infinite and u zero the equations become those of `capplan/design.py`, (1 + kQ) vB(n) = vB(n-1) + kC vA(n) + kI x(n) and vA(n) = vA(n-1) - kF vB(n-1).

What the model leaves out: OTA settling within a phase (the slowest loop crosses above 300 kHz, so a 10 µs phase settles completely), switch resistance, charge injection, the bottom-plate parasitics (the integrators are stray-insensitive), and mismatch between the four OTAs, which share one set of figures.

## Parameters

The model reads its parameters at time 0 from the file named by `+params=FILE`, one `name value` line each, with `#` starting a comment. An unknown, repeated or missing name, an unparsable line or a value out of range stops the simulation with `$fatal`. Without `+params` the model uses built-in values at tt, from the committed capacitor counts and the OTA bench at tt, so that another testbench can instantiate it alone.

| Name | Unit | Source in the model bench |
|---|---|---|
| vdd | V | SIGNOFF_VDD |
| vcm | V | vdd/2, as the benches drive it |
| temperature_c | C | SIGNOFF_TEMP |
| clock_hz | Hz | 50 kHz, the clock of the specification |
| ca1 to cq2 | F | Both arrays (pbp_caps1, pbp_caps2) measured at the corner by an AC run at 1 kHz, one capacitor at a time |
| ota_gain_db | dB | Open-loop gain at 0.1 Hz of one OTA with its feedback closed through 1 TH (`benches/ota_dc.cir`) |
| ota_offset_v | V | Output of that follower less vcm |
| ota_out_low_v, ota_out_high_v | V | Output range of an inverting gain of -1, where its slope falls to 0.99 (1% gain loss) |
| ota_noise_v_rthz | V/√Hz | OTA input noise from .noise (`benches/ota_noise.cir`), power-averaged over 1.2 to 1.54 kHz |

The OTA bench biases the OTA from pbp_bias with 100 nA, with four OTAs on the bias and 1 pF on the output, as in the filter.

## Noise

With `+noise=1` the model injects sampled noise from a splitmix64 generator seeded by `+seed=N` (default off). Each switched capacitor C contributes two charge samples of variance kTC per period, one for each phase, to the update of its integrator. This is the crossing-point measure of Goette, Kaelin, Guggenbühl and Moschytz, "An Approximate Noise Computation for General Integrator-Based SC Filters", section 2.2, a variance of Σj kij · 2kT/Ci per update. Each OTA's input noise is drawn once per update as a white sequence of variance S·fs/2, where S is the .noise density, and enters as a time-varying offset. The noise is taken as slow against the clock, as the planner assumes. The noise of the model is therefore an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

The model bench measures the in-band noise from one seeded run with vin at vcm: 20 ms of settling, then 16384 output samples (328 ms) in a Hann-windowed periodogram, summed from 1.2 to 1.54 kHz and divided by the model's gain at 1.36 kHz. Over seeds 1 to 12 at tt the figure ranged from 41.6 to 55.4 µV, with an rms over the seeds of 47.9 µV, against 47.2 µV from the measure. Expect about ±9% from one seed.

## Running it

`make model` runs the model bench at tt and copies its response to `build/model/response.csv`. The bench, `benches/model.py`, runs once a corner under signoff (`signoff sim signoff/potbandpass.toml model --corner ss_cold`). It measures the parameters in ngspice, writes `model_params.txt`, builds the model once in Verilator into `build/model/` (reused while the sources and the command are unchanged), and runs it.

| Figure | Meaning |
|---|---|
| gain_db | Model gain at 1.36 kHz, 100 mV peak, from samples at the end of phase 2 over whole periods after 30 ms of settling |
| rejection_600_db, rejection_3k_db | Gain at 1.36 kHz less the gain at 600 Hz or 3 kHz, positive when rejected |
| noise_uv | In-band input-referred noise of the seeded run, an estimate |
| noise_measure_uv | The crossing-point measure and the OTA term computed from the same parameters, for comparison |

The bench also writes `response.csv` (30 log-spaced points from 300 Hz to 5 kHz) in its run folder for the datasheet.

Other benches can import these functions from `benches/model.py`:

| Function | Returns |
|---|---|
| `measure_parameters(folder)` | The parameter dict, from the signoff environment of the corner |
| `write_parameters(params, path)`, `read_parameters(path)` | Writes or reads a parameter file under the model's rules |
| `run_model(params_path, frequency_hz, amplitude_v, folder, noise=False, seed=1)` | The gain in dB at frequency_hz |
| `agreement_gain_db(folder, frequency_hz, amplitude_v)` | The two above in one call, every failure raised as `ModelError` |

## Results

These figures were printed by `signoff sim signoff/potbandpass.toml model` at each corner, on the schematic netlists of pbp_ota, pbp_bias, pbp_caps1 and pbp_caps2. They are model figures.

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

The rejection barely moves between corners, because the capacitor ratios do not change with the MIM corner and 81 dB of OTA gain costs under 0.02 dB. Each corner took 17 to 23 s of CPU, most of it in the OTA's DC sweep.

## Planted fault

`tests/faults/caps2_cc_units_lost.patch` deletes eleven of the 22 units of CC in pbp_caps2. On a patched copy at tt the model read a gain of -4.38 dB and a rejection of 22.39 dB at 600 Hz (30.71 dB at 3 kHz), so the rejection_600 row fails.
