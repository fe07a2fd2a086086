# Benches and their figures

Every bench under benches/ is a plain ngspice deck or a short Python command that runs its own decks. signoff runs them at each corner and judges the figures that they print. This page gives the definition of each figure once. Where a figure comes from a waveform, the deck writes the waveform and benches/measure.py computes the figure.

## Valid samples

The output of the filter is valid at the end of phase 2, so every whole-filter figure is taken from the samples of v(out) 0.2 µs before each rising clk edge. Gains divide the component of those samples at the tone's frequency by the component of v(in) at the same instants. Every whole-filter waveform also holds v(xdut.rst), and a run whose reset rises again after its release fails.

## Whole filter

| Bench | Figure | Definition |
|---|---|---|
| gain | gain_db | 1.36 kHz component of the valid samples over the last two whole input periods of an 8.95 ms run (window from 7.48 ms), 100 mV peak. Reset falls 0.19 ms after en, so the window opens more than five 1.45 ms envelope time constants later. |
| thd | thd_db | Power of harmonics 2 to 5 over the 1.36 kHz component in the same window, 300 mV peak |
| wake | bias_settle_us | Largest time after en rises for vbn, vbcn, vbp and vbcp to stay within 2% of their step from the parked level to the level at the end of the run |
| wake | out_settle_ms | Time after en rises from which every valid sample stays within 10 mV of the mean of the samples in the last millisecond, with the input held at vcm. The 3.5 ms run leaves 2 ms after any settling time up to 1.5 ms, and the measurement fails rather than report a later one. |
| supply | idd_ua | vdd current averaged over 50 whole clock periods from 0.5 ms, after wake-up, with 100 mV peak at 1.36 kHz running. The reference and vcm come from their own sources. |
| powerdown | idd_na | vdd current of the whole filter averaged over 15 whole clock periods from 0.2 ms, with en low and clk running at the pin. The reference and vcm are excluded. Each block is also simulated alone in its power-down state on a supply of its own, and its current is printed beside the total. |

The decks take the centre-frequency code as the parameter fsel (default 0) and drive fsel1 and fsel0 through 1 kΩ.

## Blocks

| Bench | Figure | Definition |
|---|---|---|
| stability | pm_deg | Each OTA loop is broken at the OTA's inverting input by a series voltage probe and a shunt current probe (Tian's double injection), which stays exact although the summing node is loaded on both sides. Every loop has its own copy of its biquad with static phases, so that one probe is active in each copy. Biquad 1 is the netlist that signoff supplies (its extracted layout), with the gates of its OTAs' inverting inputs on ports of their own. Biquad 2 is the schematic core with its estimated wire loads. A 1 GH inductor across each integrating capacitor sets the DC level at vcm and is open from 100 Hz on. |
| ota_design | gain, current, tail headroom, output range | Open-loop gain, supply current and tail voltage of one OTA at vcm, its output range in an inverting gain of -1, and its leakage with the bias parked as in power-down. The output range is where the incremental gain of the -1 stage stays within 1% of ideal, which needs an open-loop gain of about 46 dB at a feedback factor of 1/2. |
| bias_design | current, settling | Supply current of the bias cell in operation and in power-down, and the wake-up of its four outputs when pd falls, loaded by four OTAs and the estimated wire loads of the filter. A node has settled once it stays within 2% of its step. The reference source is on its own supply and is not counted. |
| model (ota_dc part) | OTA DC figures | One OTA at vcm on a bias that feeds four OTAs. ota_dc_sweep.txt holds the input and output of an inverting gain of -1, swept around vcm. |
| noise (ota_noise part) | OTA input noise | One OTA as a follower at vcm, its bias cell fed 100 nA as in the filter, so the bias noise is counted with the OTA. ota_noise.txt holds frequency and input-referred density in V/√Hz, 1 to 5 kHz, which spans the passband of every code. |

## Drawn biquad 1

| Bench | Figure | Definition |
|---|---|---|
| biquad1 | gain_error_db | Gain of biquad 1 from in to out over the last two whole input periods of an 8.7 ms run (window from 7.23 ms, 7 ms after reset falls), less the gain that the capacitor plan predicts, at code 0 with every bank engaged. The output is taken at the end of each phase 2. Biquad 1 is the extracted layout, the clock generator and the bias are schematics, and the controls that pbp_ctrl makes come from sources with its sequence. |

## Centre-frequency codes

| Bench | Figure | Definition |
|---|---|---|
| retune | settle_ms | The filter wakes at code 3 with 100 mV at f_3 = 3.85 kHz on the input, and fsel changes to 0 at 2.003 ms, 3 µs into a clk period. settle_ms is the time from the change after which every valid sample stays within 10 mV of the mean of the valid samples in the last millisecond of the 7.5 ms run. The run fails unless rst fell once before the change, rises once after it and falls once, and unless at least 1 ms of run follows the settling time. Code 0 rejects the tone by about 40 dB, so a code that never loads leaves 100 mV on the output and the run fails. |
| noise | noise_uv at fsel = k | The noise estimate integrated over code k's passband, 1.2 × 2^(k/2) to 1.54 × 2^(k/2) kHz, and divided by the gain at f_k, with the capacitors measured at the corner with code k's banks engaged |
