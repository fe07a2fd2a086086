# OTA and bias generator

The four integrators of potbandpass use one OTA cell, pbp_ota, and one bias generator, pbp_bias, feeds all four. Both are xschem leaf cells under `cells/`. You netlist them with `make netlists`, which runs xschem with the kit's xschemrc and writes `build/netlist/pbp_ota.spice` and `build/netlist/pbp_bias.spice`.

## pbp_ota

pbp_ota is a single-ended folded-cascode OTA with an NMOS input pair. The pair (M1, M2) takes a 1 µA tail (M3) and folds into two 1 µA PMOS sources (M4, M5), so each cascode branch carries 0.5 µA. PMOS cascodes (M6, M7) and NMOS cascodes (M8, M9) drive a low-voltage cascode mirror (M10, M11), which turns the difference into the single output. A 1.5 pF MIM capacitor (C1, 27 × 27 µm) from `out` to vss compensates the OTA at its output, and M12 parks `out` at vss while `pd` is high. The cell draws 2.0 µA at tt.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | |
| vss | ground | |
| inp | input | Non-inverting input, tied to vcm in the filter |
| inn | input | Inverting input, the integrator's summing node |
| out | output | Output, parked at vss while pd is high |
| vbn | input | Tail bias, sink of 100 nA per 1/4 finger |
| vbcn | input | NMOS cascode gate |
| vbp | input | PMOS source bias, 100 nA per 1/11 finger |
| vbcp | input | PMOS cascode gate |
| pd | input | Power-down, active high |

The sizes follow from noise, headroom and phase margin.

- The input pair is nfet_01v8_lvt, 20/2 in four fingers. The lvt device is chosen for its flicker noise. With nfet_01v8 of the same size the input noise at ff_hot reads 236 nV/√Hz at 1.36 kHz, against 120 nV/√Hz with lvt, although nfet_01v8 would leave 154 mV of tail headroom at ss_cold.
- The sources and the mirror carry the noise that the pair does not. The sources are long (L = 11 µm) so that their gm stays low, and the mirror is lvt 2/16 for low flicker noise.
- The gate area of the mirror puts its pole near 2 MHz. C1 holds the crossover of the most lightly loaded loops (hold and reset of the A integrators) near 1.1 MHz, below that pole.
- The bias generator sets 0.26 V across the sources and across the mirror, about 90 mV above their Vdsat, which leaves the cascodes the output range below.

## pbp_bias

pbp_bias derives every bias from the 100 nA that the bench pushes into `iref`. The reference diode M1 is mirrored into a 400 nA sink (M2) that loads the vbp diode M3. vbp in turn drives two 200 nA PMOS mirrors: M4 feeds the vbn diode M5 and M6 feeds the vbcn diode, two 0.5/16 devices in series (M7, M8). A 200 nA sink M9 from `iref` loads the vbcp diode M10. Every NMOS mirror uses the 1/4 finger of the OTA tail at 100 nA, and every PMOS mirror the 1/11 finger of the OTA sources at 100 nA, so that the binned models give the same current density on both sides. The cell draws 1.0 µA at tt, without the reference.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | |
| vss | ground | |
| iref | input | 100 nA reference into the pin, clamped to vss while pd is high |
| pd | input | Power-down, active high |
| vbn | output | To the OTA tails |
| vbcn | output | To the OTA NMOS cascodes |
| vbp | output | To the OTA PMOS sources |
| vbcp | output | To the OTA PMOS cascodes |

No start-up circuit is needed, because every branch takes its current from `iref`.

## Power-down

While `pd` is high, an inverter of the cell's own transistors (M11, M12) makes pd_b. M13, M14 and M15 pull `iref`, vbn and vbcn to vss, and M16 and M17 pull vbp and vbcp to vdd. Every OTA then has its tail, sources and cascodes off, and M12 holds its output at vss, so the OTAs and the bias draw only leakage. The switches are 0.42/0.5 to keep their own leakage low.

When `pd` falls, `iref` charges within about 1 µs, and vbp slews down from vdd with 400 nA into the gates of the eight OTA sources, about 5 pF. vbn and vbcn follow once vbp has come down. Every bias node is within 2% of its step 11 µs after `pd` falls at every corner, well inside the 50 µs that the wake-up budget allows at ss_cold. The 400 nA branch was chosen for this, because with 200 nA and OTA sources of twice the area vbcn took 41 µs.

## Testbenches

The benches are plain ngspice decks that instantiate the cells by name and take vdd, the temperature and the models from the deck that runs them (signoff, or a header of your own).

| Bench | What it simulates | Figures |
|---|---|---|
| `benches/stability.py` with `benches/stability.sp` | Loop gain of both OTAs of each biquad on the netlists that the filter runs: biquad 1 as signoff supplies it (its extracted layout in a sign-off run), biquad 2 as the schematic core with the planned capacitors of `cells/pbp_caps.spice` and its estimated wire loads, the load of the next stage and the 1 pF filter load, phases held static. Tian's double injection at the inverting input. In the extracted biquad 1 the script moves the gates of each OTA's inverting-input fingers onto a port of their own, and fails unless it finds the same nonzero number of them in both OTAs and no other gate on a summing node. | pm_deg for integrating, hold and reset, the worst loop of each, and ugbw_khz |
| `benches/ota_noise.cir` | One OTA as a follower at vcm with its own pbp_bias, .noise from 1 to 2 kHz, written to `ota_noise.txt` (frequency, V/√Hz). A fragment without a title, models or cells. | none printed |
| `benches/ota_design.sp` | One OTA at vcm, on a bias that feeds four OTAs as in the filter: open-loop gain through a 1 TH feedback inductor, an inverting gain of -1 with an ideal divider swept over the output, a parked OTA for leakage | idd_ota_ua, dc_gain_db, ugbw_1p_khz, range_low_mv, range_high_mv, tail_vds_mv, ota_pd_na |
| `benches/bias_design.sp` | pbp_bias with four OTAs and 40 fF per bias line, pd released after 10 µs, 160 µs transient | bias_ua, bias_pd_na, ota4_pd_na, settle_*_us, bias_settle_us |

In the stability bench, integrating means A in phase 1 and B in phase 2, when they take charge. Hold is the other phase, in which the summing node sees only its integrating capacitor and the OTA drives little more than C1. Reset closes the reset switch across the integrating capacitor, in either phase. The output range is where the incremental gain of the -1 stage stays within 1% of ideal, which needs about 46 dB of open-loop gain at a feedback factor of 1/2. A bias node has settled once it stays within 2% of its step from the parked level to the level at the end of the run.

You can run a bench through signoff once it is listed in a configuration (`signoff sim CONFIG stability --corner ss_cold`), or prepend a header with `.param vdd`, `.temp`, the kit's `.lib` and `.include` lines for the netlists in `build/netlist/` and `cells/pbp_caps.spice`.

## Results

Every figure below is from the schematic netlists of pbp_ota and pbp_bias, with the capacitor plan for 40 pF and the kit's resistor and capacitor corners of each process corner (high at ss_cold, low at ff_hot).

| Figure | tt | ss_cold | ff_hot | Budget | Bench |
|---|---|---|---|---|---|
| OTA supply current | 1.99 µA | 2.07 µA | 1.92 µA | about 2.0 µA | ota_design |
| Bias supply current, reference excluded | 1.00 µA | 1.04 µA | 0.98 µA | about 1.0 µA | bias_design |
| DC gain, open loop | 82.1 dB | 82.1 dB | 81.5 dB | at least 60 dB | ota_design |
| Unity-gain frequency, open loop, 1 pF | 789 kHz | 818 kHz | 743 kHz | | ota_design |
| Loop crossover, slowest integrating loop | 344 kHz (A2) | 597 kHz (B2) | 327 kHz (A2) | at least 300 kHz at ss_cold | stability |
| Phase margin, integrating | 82.7° | 90.7° | 81.6° | at least 60° | stability |
| Phase margin, hold | 72.5° | 73.3° | 71.7° | at least 60° | stability |
| Phase margin, reset | 71.9° | 73.2° | 71.4° | at least 60° | stability |
| Output range with 1% gain loss, below and above vcm | -629 / +567 mV | -549 / +488 mV | -700 / +640 mV | ±350 mV at ss_cold | ota_design |
| Tail Vds at vcm | 440 mV | 325 mV | 567 mV | | ota_design |
| Tail headroom, Vds - Vdsat | 367 mV | 254 mV | 488 mV | at least 100 mV at ss_cold | ota_design, Vdsat from the operating point |
| Input noise at 1.36 kHz, flicker included | 106 nV/√Hz | 96 nV/√Hz | 120 nV/√Hz | at most 130 nV/√Hz at ff_hot | ota_noise |
| Power-down current, one OTA | 0.007 nA | 0.006 nA | 0.016 nA | about 7 nA at ff_hot | ota_design |
| Power-down current, bias | 0.011 nA | 0.009 nA | 0.019 nA | about 10 nA at ff_hot | bias_design |
| Bias settling after pd falls, worst node (vbcn) | 11.0 µs | 11.0 µs | 10.7 µs | 50 µs at ss_cold | bias_design |

A2 is the slowest integrating loop at tt and ff_hot, because its CF of 4.0 pF lowers its feedback factor to about 0.65. At ss_cold the switch resistance isolates the switched capacitors at the crossover, so the loops cross higher and gain phase, and B2 becomes the slowest. The power-down currents are what the kit's models give for subthreshold and junction leakage, and they are far below the budgets.

The same benches were run once at the crossings of the specification's ranges, with the passives against the transistors.

| Figure | ss, 1.62 V, 70 C, R and C low | ff, 1.62 V, 0 C, R and C high |
|---|---|---|
| OTA supply current | 2.09 µA | 1.82 µA |
| DC gain | 81.9 dB | 79.6 dB |
| Loop crossover, slowest integrating loop | 444 kHz | 317 kHz |
| Phase margin, integrating / hold / reset | 83.7° / 71.4° / 70.7° | 84.8° / 74.2° / 73.6° |
| Output range, below and above vcm | -507 / +432 mV | -562 / +508 mV |
| Input noise at 1.36 kHz | 115 nV/√Hz | 104 nV/√Hz |
| Bias settling, worst node | 10.4 µs | 10.4 µs |

The integrating and hold margins were also checked with every OTA output held 350 mV above and below vcm at ss_cold and ff_hot, and they moved by less than 0.1 degree.

## Cautions

- Keep mirror devices on the same finger width and length as their references. The kit's models are binned by finger size, and a 1 µm reference finger mirrored into 5 µm fingers gave half the intended current.
- Two 0.42/20 NMOS in series do not converge at ss, 0 C (the operating point and its transient fallback both fail). The vbcn stack therefore uses 0.5/16 devices. The largest length that the models accept is 20 µm.
- pfet_01v8 needs about 1.1 to 1.3 V of Vsg at these current densities, so vbp sits near 0.4 V and vbcp near 0.2 V at ss_cold. The sinks that load those diodes still have more than 100 mV above their Vdsat there.

## Attempts at the crossover

With the capacitor banks in, the slowest integrating loop crosses at 281, 260 and 238 kHz at ss_cold_hv, ff_hot_lv and ff_hot_rchigh, below the 300 kHz that the architecture budgets for the OTA. Three changes of the OTA and its bias were tried in schematic form. None brings every loop to 300 kHz at every crossing and code while the phase margin stays at 60 degrees or more, so pbp_ota and pbp_bias are unchanged and the row stays pending.

Every figure below comes from the stability bench, run at one crossing at a time with `signoff sim build/crossings/crossings.toml stability --corner CROSSING --samples 0 -j 1`, and from the supply bench with `signoff sim build/crossings/crossings.toml supply --corner CORNER --samples 0 -j 1` at tt and at ss_cold, the corner of the highest supply current. The runs finished between 2026-12-24 23:51 UTC and 2026-12-25 00:35 UTC. The stability bench measures each loop at code 0 and again at code 3. In both benches biquad 1 runs from its extracted layout, and pbp_bias, biquad 2 and the OTAs of biquad 2 run from the schematic. A change of the bias therefore reaches all four OTAs, but a change inside pbp_ota reaches only the OTAs of biquad 2, because the drawn OTAs of biquad 1 keep their drawn sizes. For attempts 2 and 3 the table gives both the bench figure (every loop) and the loops of biquad 2, which show the changed OTA.

| Run | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_hot_rchigh | Worst phase margin | Supply at tt / ss_cold |
|---|---|---|---|---|---|---|
| As committed, every loop | 281.4 / 222.7 | 260.1 / 201.9 | 337.5 / 262.5 | 238.4 / 181.5 | 70.3 deg (ss_cold_rclow) | 9.10 / 9.37 µA |
| Attempt 1, every loop | 341.8 / 270.5 | 314.0 / 243.8 | 423.4 / 332.2 | 287.7 / 219.9 | 69.0 deg (ss_cold_rclow) | 11.23 / 11.61 µA |
| Attempt 2, every loop | 341.8 / 270.5 | 314.0 / 243.8 | 423.4 / 332.2 | 287.7 / 227.7 | 57.1 deg (ss_cold_rclow) | 11.23 / 11.61 µA |
| Attempt 2, loops of biquad 2 | 638.2 / 471.4 | 558.8 / 419.8 | 1121 / 1090 | 415.6 / 314.2 | 57.1 deg (ss_cold_rclow) | |
| Attempt 3, every loop | 341.8 / 270.5 | 314.0 / 243.8 | 423.4 / 332.2 | 287.7 / 227.7 | 60.6 deg (ss_cold_rclow) | 11.23 / 11.61 µA |
| Attempt 3, loops of biquad 2 | 572.5 / 420.4 | 505.5 / 376.6 | 1024 / 989.2 | 381.1 / 286.1 | 60.6 deg (ss_cold_rclow) | |

Each crossing gives the slowest integrating loop at code 0 and at code 3, in kHz. The figures are schematic figures with the extracted biquad 1. The supply limit is 12 µA at tt.

The loop crosses at about β·gm/(2π·C_L). β is CA over the whole capacitance of the summing node, and C_L is C1 plus the switched capacitors on the output plus CA in series with the rest of the summing node. Code 3 keeps only the fixed part of CA, so β is lowest there, and A of biquad 2, whose CA of 81 units faces 116 units of CF, is the slowest loop at code 3. The input pair runs in weak inversion at 0.5 µA a side, so gm is close to Id/(n·UT) and falls by about a fifth from 0 C to 70 C, and the high MIM corner adds load. The hardest case is therefore code 3 at ff_hot_rchigh, where the loop has to rise by 65%. The phase margin is lowest in hold and reset, where the OTA drives little more than C1 and the mirror pole near 2 MHz adds its lag.

**Attempt 1, bias current.** A pair in weak inversion keeps its gm/Id as its current rises, and the mirror and cascode poles rise with the current, so every crossover should scale with the current at an unchanged phase margin. The supply row had 2.9 µA to spare at tt, which allows about 36% more in the four OTAs. M2 of pbp_bias went from 4 to 5 fingers of 1/4, so 500 nA flows into the vbp diode, which keeps its 4 fingers. Every vbp and vbn finger then carries 125 nA, M4 and M6 carry 250 nA, and each OTA draws 2.5 µA. The slowest loop rose by 21 to 25% at every crossing and the phase margin fell by about a degree. The slowest loop reached 287.7 kHz at code 0 and 219.9 kHz at code 3 at ff_hot_rchigh, with the supply at 11.23 µA at tt. Current alone falls short, because code 3 needs 65% more gm and the supply limit allows about a third once the bias branches are counted.

**Attempt 2, C1 at 0.52 pF.** C1 is a large part of C_L in the integrating phase. Fitting attempts 1 and 2 gives about 1.7 pF of load besides C1 for A of biquad 2 at code 3 at ff_hot_rchigh, so C1 was reduced with the bias of attempt 1 kept. C1 of pbp_ota went from 27 × 27 µm (1.48 pF) to 16 × 16 µm (0.52 pF). Every loop of biquad 2 then crossed at 300 kHz or more at every crossing and code (314.2 kHz at code 3 at ff_hot_rchigh). In hold and reset, however, OTA A of biquad 2 crossed at 2.9 MHz instead of 1.55 MHz at ss_cold_rclow, and its phase margin fell to 57.1 degrees there, 58.8 degrees at ff_hot_lv and 58.9 degrees at ss_cold_hv. The bench figure stayed at 287.7 and 227.7 kHz, set by the drawn biquad 1.

**Attempt 3, C1 at 0.74 pF.** Between attempts 1 and 2 the phase margin at ss_cold_rclow reaches 60 degrees near 0.72 pF of C1, while 300 kHz at code 3 at ff_hot_rchigh needs 0.63 pF or less. C1 was set at 19 × 19 µm (0.74 pF), just above that point, with the bias of attempt 1. The phase margin held at 60.6 degrees at ss_cold_rclow, but the slowest loop of biquad 2 crossed at 286.1 kHz at code 3 at ff_hot_rchigh, 5% short.

The phase margin sets its limit on C1 at the cold crossings and the crossover sets its limit at the hot ones, and at 2.5 µA an OTA leaves no C1 between them. The supply has 0.77 µA left after attempt 1. A vbp diode of 3 fingers would give 133 nA a finger, and scaling attempts 1 and 3 puts that with C1 at 0.74 pF near 302 kHz, 60.2 degrees and 11.8 µA at tt, each within 2% of its limit. That combination was not run. Each of the three changes also needs the drawn OTAs of biquad 1 and the drawn bias generator to follow before the bench can show it on every loop. More current lowers the white noise of the pair and leaves the flicker noise of the mirror and sources, referred to the input, as it was, and C1 does not enter the OTA's noise density, so the noise row should hold. The noise bench was not rerun.
