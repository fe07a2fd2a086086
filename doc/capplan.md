# Capacitor planner

The capacitor planner designs every capacitor of the two biquads and writes the include `cells/pbp_caps.spice`, which holds the subcircuits pbp_caps1 and pbp_caps2 that the biquad netlists instantiate. You run it with

```
make capplan TOTAL=40p
```

which calls `python3 -m capplan --total 40p --write cells/pbp_caps.spice`. The include is generated, so you must never edit it by hand. Rerun the planner and commit the new include beside it instead. The planner needs Python 3 and numpy only, and its tests run with `python3 -m pytest -v tests/test_capplan.py`.

## Method

The planner starts from the fourth-order Butterworth bandpass from 1.2 to 1.54 kHz and splits it into two sections, 1244.1 Hz and 1485.4 Hz, each with a pole Q of 5.677. The low pole is biquad 1. Each analog pole pair is mapped to the z-plane exactly (z = exp(sT), fs = 50 kHz), which fixes the damping and loop ratios of a biquad:

    kQ = 1 / r^2 - 1,    kC kF = 2 + kQ - 2 r (1 + kQ) cos(theta)

where r and theta are the radius and angle of the z-plane pole. The numerator of each biquad is kI (1 - z^-1), so the response is not exactly the analog one, but it is 0 dB at 1.36 kHz and -3.0 dB at both band edges.

The planner then scales the signal levels as the design review requires (DR1). A1, B1 and A2 peak at +10 dB from `in` over all frequencies up to fs/2, and `out` is 0 dB at 1.36 kHz. Scaling A moves the split between kF and kC, and scaling B1 moves kI1, kC1, kF1 and kI2 together.

The levels C_i of the four integrators come from the crossing-point measure of Goette, Kaelin, Guggenbühl and Moschytz, "An Approximate Noise Computation for General Integrator-Based SC Filters", section 2.2, equation (9). Each switched capacitor j of integrator i injects a sample of variance k_ij 2kT / C_i into that integrator's update, and G_i is the transfer from the update to `out`. The one-sided output density is therefore

    S_out(f) = sum_i 2T |G_i|^2 (sum_j k_ij) 2kT / C_i

and the in-band mean square from 1.2 to 1.54 kHz has the form sum_i N_i / C_i. The total capacitance, integrating and switched, is sum_i a_i C_i with a_i = 1 + sum_j k_ij. The Lagrange optimum for a given total is C_i proportional to sqrt(N_i / a_i). The input-referred figure is the square root of the in-band mean square divided by the gain at 1.36 kHz.

Equation (9) rests on the linearised phase-2 variance of equation (7). The planner prints the exact crossing point of section 2.1 against it for each integrator. For the damped B integrators the exact value is 0.9% (B1) and 1.4% (B2) higher in variance, so the measure errs low by less than 1% in rms.

Every capacitor is then rounded to whole units, with at least one unit each. Plain rounding at 40 pF moves the gain at 1.36 kHz by 0.67 dB, because the damping and input capacitors hold only 6 to 34 units. The planner therefore searches the unit counts of the four integrating capacitors (CA and CB of both biquads) over ±4 units each, as the design review requires (DR4). Among the candidates whose error at 1.36 kHz is within 0.05 dB, it keeps the one with the smallest worst error at 1.2, 1.36 and 1.54 kHz, and on a tie the one that moves least. The switched capacitors keep their rounded counts. If no candidate meets the centre target, the planner keeps the smallest centre error and prints that the target is missed.

## Unit capacitor

Every capacitor is an array of square sky130_fd_pr__cap_mim_m3_1 units, written as repeated instances without m= so that each unit draws its own mismatch. The unit is 4 µm square (34.45 fF nominal). The kit's model gives ca (w + dw)(l + dw), with ca = 2.0 fF/µm² and dw = 0.15 µm at nominal and ca = 1.78 fF/µm² and dw = 0.055 µm at the low corner.

The layout rules allow a 1 µm MIM square (capm.1) and Magic's device generator draws down to 2 µm. A smaller unit quantises more finely, but the metal3 bottom plate extends 0.14 µm beyond the MIM layer (capm.3) and its area and fringe to substrate (12.37 aF/µm² and 40.99 aF/µm in the Magic tech file) become a larger share of the unit. The 4 µm unit is the smallest whose bottom-plate parasitic stays under 3% and that meets the 0.05 dB target at all three check frequencies at 40 pF.

| Unit side | Nominal | Low corner / nominal | Bottom-plate parasitic | Worst error after the search, 40 pF |
|---|---|---|---|---|
| 2 µm | 9.25 fF | 0.813 | 4.7% | 0.012 dB |
| 3 µm | 19.85 fF | 0.837 | 3.4% | 0.130 dB (at 1.2 kHz) |
| 4 µm | 34.45 fF | 0.850 | 2.7% | 0.044 dB |
| 5 µm | 53.05 fF | 0.857 | 2.3% | 0.581 dB |

You can reproduce each row with `python3 -m capplan --total 40p --unit SIDE`.

## Results at 40 pF

The figures below were printed by `make capplan TOTAL=40p`. They come from the planner, that is from an ideal-switch, ideal-OTA model of the charge equations, and the noise is the crossing-point kT/C measure alone. Transistor figures come from the benches.

| Ratio | Biquad 1 | Biquad 2 |
|---|---|---|
| kF | 0.15557 | 0.51995 |
| kC | 0.15896 | 0.06793 |
| kI | 0.08803 | 0.02122 |
| kQ | 0.02792 | 0.03343 |
| Optimum CA | 5.429 pF | 7.658 pF |
| Optimum CB | 7.376 pF | 11.298 pF |

| Capacitor | Biquad 1 units | Biquad 1 nominal | Biquad 2 units | Biquad 2 nominal |
|---|---|---|---|---|
| CA | 160 | 5511.2 fF | 218 | 7509.0 fF |
| CB | 215 | 7405.7 fF | 332 | 11435.7 fF |
| CF | 25 | 861.1 fF | 116 | 3995.6 fF |
| CC | 34 | 1171.1 fF | 22 | 757.8 fF |
| CI | 19 | 654.5 fF | 7 | 241.1 fF |
| CQ | 6 | 206.7 fF | 11 | 378.9 fF |

The arrays hold 1165 units in all (40.128 pF nominal). The capacitance spread is 55.3 over the filter (332 to 6 units), 35.8 in biquad 1 and 47.4 in biquad 2. The search moved CA1 from 158 to 160, CB1 from 214 to 215, CA2 from 222 to 218 and CB2 from 328 to 332 units.

| Frequency | Ideal | Plain rounding | Planned | Planned error |
|---|---|---|---|---|
| 600 Hz | -34.538 dB | -34.516 dB | -34.531 dB | 0.006 dB |
| 1.2 kHz | -3.015 dB | -3.074 dB | -2.971 dB | 0.044 dB |
| 1.36 kHz | 0.000 dB | 0.673 dB | 0.044 dB | 0.044 dB |
| 1.54 kHz | -3.004 dB | -2.810 dB | -2.996 dB | 0.008 dB |
| 3 kHz | -33.753 dB | -33.622 dB | -33.777 dB | -0.025 dB |

| Output noise density | 27 C, nominal MIM | 70 C, low MIM |
|---|---|---|
| 1.0 kHz | 704.9 nV/√Hz | 817.7 nV/√Hz |
| 1.2 kHz | 1586.0 nV/√Hz | 1839.6 nV/√Hz |
| 1.28 kHz | 2093.6 nV/√Hz | 2428.4 nV/√Hz |
| 1.36 kHz | 2419.9 nV/√Hz | 2807.0 nV/√Hz |
| 1.44 kHz | 2806.6 nV/√Hz | 3255.4 nV/√Hz |
| 1.54 kHz | 2464.6 nV/√Hz | 2858.8 nV/√Hz |
| 1.8 kHz | 966.1 nV/√Hz | 1120.6 nV/√Hz |

| In-band noise, 1.2 to 1.54 kHz | 27 C, nominal MIM | 70 C, low MIM |
|---|---|---|
| Output | 44.6 µV rms | 51.8 µV rms |
| Input-referred | 44.4 µV rms | 51.5 µV rms |
| From A1, input-referred | 17.5 µV | 20.2 µV |
| From B1, input-referred | 21.5 µV | 25.0 µV |
| From A2, input-referred | 24.1 µV | 28.0 µV |
| From B2, input-referred | 24.9 µV | 28.9 µV |

Note that the low MIM corner removes 15% of a 4 µm unit's capacitance (13% for a 10 µm unit), so the measure at 70 C is 51.5 µV. That is above the 49 µV that the noise budget gives the measure at ff_hot. A total of 45 pF brings it to 49.7 µV (42.9 µV at 27 C) with the search still within 0.02 dB at all three check frequencies.

## Centre-frequency codes

The code fsel = k moves the centre to f_k = 1.36 kHz × 2^(k/2) with the same relative bandwidth. The response of a switched-capacitor filter depends only on fT, so the target of code k is the design of code 0 made for a clock period 2^(k/2) T. The planner keeps every switched capacitor of code 0 and changes only CA and CB of both biquads. With the switched capacitors fixed, CB follows from kQ = CQ/CB and CA from kC kF = CC CF / (CA CB), so each code has exactly one pair per biquad that puts its poles exactly at exp(s 2^(k/2) T).

Exact poles alone do not hold the gain at f_k once ω0T is large, because CI/CB grows as CB shrinks. With every CI1 unit kept, code 3 reads +0.50 dB at its centre and A1 peaks at +10.55 dB. The planner therefore rounds each code's exact CA and CB with the same ±4 unit search as code 0 and may also take up to two units off CI1, never more than the code below it takes. A candidate is scored by its worst error against the code's own target at both band edges and f_k, among those within 0.05 dB at f_k. On a tie it keeps the most CI1 units, then the smallest move. Code 0 keeps the committed counts.

Every banked capacitor is written as a fixed part and three thermometer banks, C = C_fix + C_b1 + C_b2 + C_b3. Bank n is engaged while k ≤ 3 - n, so code 0 uses every part and code 3 the fixed part alone. A bank's units carry their own instance names (XCA_B1_001 and so on) and the switched plate of a bank is the port `<cap>_b<n>` of its array. For CA and CB that is the top plate, which the biquad joins to the summing node through a series gate. For the CI1 bank it is the bottom plate, which a static gate joins to ci_l.

The figures below were printed by `make capplan TOTAL=40p`. They come from the planner's ideal-switch, ideal-OTA model, and the noise is the crossing-point kT/C measure alone, over each code's passband and referred to the input by the gain at f_k.

| Code | f_k | CA1 | CB1 | CI1 | CA2 | CB2 |
|---|---|---|---|---|---|---|
| 0 | 1360.0 Hz | 160 | 215 | 19 | 218 | 332 |
| 1 | 1923.3 Hz | 112 | 153 | 19 | 153 | 235 |
| 2 | 2720.0 Hz | 83 | 103 | 18 | 113 | 159 |
| 3 | 3846.7 Hz | 55 | 77 | 18 | 81 | 110 |

| Part | Fixed | Bank 1 | Bank 2 | Bank 3 |
|---|---|---|---|---|
| CA1 | 55 | 28 | 29 | 48 |
| CB1 | 77 | 26 | 50 | 62 |
| CI1 | 18 | 0 | 1 | 0 |
| CA2 | 81 | 32 | 40 | 65 |
| CB2 | 110 | 49 | 76 | 97 |

| Code | Gain at f_k | Band edges | Centre error | Rejection at 0.441 f_k / 2.206 f_k | Peaks A1, B1, A2 | Noise, 27 C / 70 C low MIM |
|---|---|---|---|---|---|---|
| 0 | +0.044 dB | -2.971 / -2.996 dB | 0.061% | 34.59 / 33.82 dB | 10.08, 10.04, 10.23 dB | 44.4 / 51.5 µV |
| 1 | -0.047 dB | -3.047 / -2.973 dB | 0.009% | 34.65 / 33.74 dB | 10.20, 10.07, 10.24 dB | 53.4 / 61.9 µV |
| 2 | -0.015 dB | -2.961 / -3.075 dB | 0.128% | 34.35 / 33.34 dB | 9.41, 9.65, 9.86 dB | 64.1 / 74.4 µV |
| 3 | +0.032 dB | -3.015 / -3.058 dB | 0.076% | 34.85 / 33.24 dB | 10.08, 9.76, 9.99 dB | 77.3 / 89.6 µV |

The centre error is the geometric mean of the two edges 3 dB below the gain at f_k, against f_k. The search takes one unit off CI1 at codes 2 and 3, which the bank 2 unit of CI1 does. No internal node peaks more than 0.01 dB above code 0's largest (+10.23 dB), so the swing at 100 mV stays as code 0's. The kT/C measure grows slightly faster than the square root of the bandwidth (1.74 times code 0's at code 3 against 2^(3/4) = 1.68), because the fixed damping and input capacitors become a larger share of the smaller integrating ones.

## Library use

Other scripts can import the planner as a library. The capacitances passed to the noise functions are in farads, so you can pass the values measured in ngspice at a corner together with that corner's temperature.

| Function | Returns |
|---|---|
| `read_capacitors(path)` | unit counts of code 0 per capacitor per biquad, the unit side and each capacitor's parts. `counts_at(code)` and `capacitors(corner, code)` give a code's engaged counts and capacitances. A missing, garbled or incomplete file raises CapacitorFileError naming the file and line |
| `codes.plan_codes(counts, total_f)` | the counts of every code and their split into a fixed part and banks |
| `codes.figures(counts, code)` | a code's gain at f_k and the band edges, centre error, both rejections and internal peaks |
| `response(capacitors, f_hz)` | complex out/in of the cascade. Only ratios matter, so unit counts work too |
| `ktc_noise(capacitors, temperature_c)` | the in-band output mean square, the share of each integrator and the input-referred rms of equation (9) |
| `ota_noise(capacitors, input_density)` | the same for the OTAs' own input noise (V²/Hz, one number, a function of frequency, or one of either per OTA in the order A1, B1, A2, B2) |
| `unit_capacitance(unit_um, corner)` | one unit's capacitance at the nom, low or high MIM corner |
| `make_plan(total_f)` | the whole plan as the command prints it |

The OTA part takes the OTA noise as slow compared with fs. That holds for their flicker noise. Their white noise spans the closed-loop bandwidth and folds into the band when sampled, and the estimate leaves that part out. Each transfer then injects (sum_j k_ij) e(n) + e(n) - e(n-1) into the integrator, so the output density from OTA i is |G_i|² |sum_j k_ij + 1 - z^-1|² times its input density.
