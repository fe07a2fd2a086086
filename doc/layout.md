# Layout of biquad 1

The first biquad, pbp_biquad1, is drawn in Magic by one Tcl script, `layout/pbp_biquad1.tcl`. The script places the kit's own device generators (sky130::*_draw) and draws every wire itself, with no router. It holds the capacitor banks of the programmable centre frequency and their switches. It writes `build/layout/pbp_biquad1.gds`, which signoff checks against the schematic in `cells/pbp_biquad.spice` and extracts for simulation. The layout is never committed.

![pbp_biquad1, drawn](biquad1_layout.png)

## Rebuilding

You rebuild the layout with

```
make layout
```

which runs `scripts/draw_layout.sh` for every drawn cell. That runs `magic -dnull -noconsole` with the kit's `sky130A.magicrc` on the cell's script, which draws in its own work folder (build/layout/CELL, emptied first) with the paint helpers of `layout/paint.tcl`, and fails unless the script reaches its end and writes the GDS. The script prints the centroid of every capacitor part as it places the array. `make layout` then runs Magic's antenna check (`layout/antenna.tcl`) on the written GDS with the kit's rules, lists every error, and removes the GDS and fails unless there are none. The sign-off runs no antenna rules, so this is the only antenna check.

`signoff extract signoff/biquad1.toml pbp_biquad1` matches the layout against the schematic in seconds and writes the extracted netlist to `build/extracted/pbp_biquad1.spice`. `signoff run signoff/biquad1.toml` runs the whole check: Magic DRC with the full rules, the kit's KLayout deck, LVS, capacitance extraction, the biquad 1 bench at three corners and the planted layout fault. `make layout-png` redraws the picture above from the GDS.

## Floorplan

The block is 656.5 µm wide and 186.8 µm high. The transistors sit on the left in eight rows, then a column of vertical trunks, the capacitor array, and the two compensation capacitors on the right.

| Region | Contents |
|---|---|
| Row 1 (bottom) | The 14 transmission gates of the switched capacitors and the resets, n and p finger side by side (105 µm) |
| Rows 2 to 4 | OTA A, its n-channel row (224 µm) and its two p-channel rows (175 and 184 µm) |
| Rows 5 to 7 | OTA B, the same three rows |
| Row 8 (top) | The 14 bank switches, 12 for the banks of CA and CB and 2 for the bank of CI (105 µm), each bank's shorting gate before its series gate |
| Trunks | One metal 2 column for every net but those inside one OTA, carrying the port labels, with a vss column after each summing net |
| Array | pbp_caps1, 41 columns of 19 units inside a ring of dummy units |
| Right of the array | The two 27 µm compensation capacitors, one above the other |

Every transistor finger is drawn by the generator with nf = 1 and its own guard ring, which ties the body to vss (n-channel) or vdd (p-channel). Source and drain leave under the ring on metal 1 and rise on metal 2 beside it, and the gate and the ring tap rise on metal 2 from the top. Above each row lies a routing channel with one metal 3 track for every net of the row, and each pin runs straight up to its track. vss is the only net that taps the substrate.

A net that leaves its row runs on along its track to its trunk, where it joins its other rows, the array and its port. The nets inside one OTA (fa, fb, mirror, tail, na, nb) have no trunk. A net in more than one row of its OTA crosses the rows between on a metal 4 jumper at the middle of its pins. Each OTA's current sources M4 and M5 fill two p-channel rows of ten fingers each, so the widest row is now the n-channel row.

The bank switches sit in the top row, right below the buses of the summing nodes. In every channel the summing nodes and the bank plates that join them (a_vg, b_vg, cf_r, b_r, ca_b1 to cb_b3) take the top tracks above the vss track, away from every output, input and clock track, with a vss track between each two of them. The bank enables take the lowest tracks of their channel and the trunks farthest from those of the summing nodes. A first drawing of the banks ran the tracks of ca_b2, cb_b1 and cb_b2 beside those of va and out in the bank row's channel. That added about 30 fF to each of those banks, so CA and CB grew by 0.7% and 0.8% against the other capacitors, and biquad 1 read 0.39 dB below its plan at tt and 0.47 dB below at ff_hot in the sign-off run of that drawing.

The array holds one capacitor part in each column. The top plates of a column are joined on metal 4 and leave on a metal 5 riser to a metal 3 bus above the array (b_r, b_vg, a_vg, cf_r, ca_b2, ca_b3, cb_b2, cb_b3, ca_b1 and cb_b1, from the bottom). The bottom plates leave the same way to the buses below the array (va, out, cf_l, cc_l, ci_l, cq_l, ci_b2), with the vss bus nearest the ring. The buses end on the trunks, and those of va, out and vss run on to the compensation capacitors.

## Shielding of the bank plates

A bank's top plate is on its summing node while the bank is engaged and on its OTA output while it is disengaged. Capacitance between a bank plate and any net that moves (a_vg, va, b_vg, out, cf_r, b_r or another bank plate) therefore becomes an error in an integrating or coupling capacitor at some code, and the error grows as the integrating capacitors shrink towards code 3. Capacitance to vss, vdd and the static enables does no harm. The first drawing of the banks ran the plates beside each other for the whole width of the array and the height of the channels, and the whole filter read 0.45 to 0.76 dB below the model at codes 1 to 3 with it. Every route of a summing node or a bank plate is now shielded, and the bank switch row is ordered to match:

| Where | Shield |
|---|---|
| Channels | A vss track between each two summing or bank-plate tracks, run on to the first vss trunk beyond both their trunks |
| Trunks | A vss trunk after every summing trunk. The summing trunks run in the reverse order of their buses, and the tracks of each channel in the order of the buses, so that no summing bus or track crosses another summing trunk |
| Buses above the array | Metal 3 buses with a vss line between each two, under a metal 4 vss sheet. Each riser reaches its own bus through a hole in the sheet, so it crosses the other buses over the sheet. Risers crossing metal 4 buses coupled about 0.5 fF at every crossing |
| Column gaps, metal 4 | A vss strap in every gap between two columns, over the full height of the array, so that top-plate straps facing each other across a gap do not couple |
| Column gaps, metal 5 | A vss strip between the risers of every two columns. Risers 4 µm apart across a gap where the top plates face each other, and 8 µm apart across a gap where the bottom plates face, still coupled within Magic's 8 µm sidewall halo. Each riser sits 0.35 µm in from the edge of its strap, so that the strip fits at the metal 5 spacing |
| Bank switch row | Each bank's shorting gate is placed before its series gate, so that the pins of a_vg and b_vg meet only their own bank plate or themselves. With the series gate first, the pins of a_vg met those of va at every bank and the pins of b_vg those of out, which added 2.9 fF to CA and 3.8 fF to CB outside the array |

You print the coupling of every bank plate from an extracted netlist with

```
python3 scripts/bank_coupling.py build/extracted/pbp_biquad1.spice
```

which sums the capacitors of the subcircuit pbp_biquad1 per pair of nets, and marks each pair as own (the bank's bottom plate, which is part of the bank), static or signal. It fails on a netlist that it cannot read, and with `--limit` on a signal pair above the limit in fF. The table below compares the extraction of the first drawing of the banks with that of today's layout, both by `signoff extract signoff/biquad1.toml pbp_biquad1`.

| Nets | First drawing (fF) | Shielded (fF) |
|---|---|---|
| ca_b1, ca_b2 | 59.75 | 0.06 |
| ca_b2, ca_b3 | 58.56 | 0.30 |
| cb_b1, cb_b2 | 54.33 | 0.10 |
| cb_b2, cb_b3 | 53.16 | 0.34 |
| ca_b3, cb_b1 | 39.52 | 0.23 |
| ca_b1, b_r | 39.42 | 0.04 |
| ca_b1, a_vg | 23.01 | 1.08 |
| cb_b1, b_vg | 17.58 | 1.02 |
| ca_b3, b_vg | 17.57 | 0.00 |
| ca_b3, cb_b2 | 16.26 | 0.31 |
| ca_b2, cf_r | 8.42 | 0.01 |
| ca_b1, cb_b1 | 8.03 | 0.24 |
| ca_b2, b_vg | 6.46 | 0.05 |
| ca_b2, a_vg | 3.21 | 1.26 |
| Largest signal pair of one plate | 59.75 | 1.26 |
| One plate to every signal net, least and most | 9.88 to 138.82 | 1.55 to 2.76 |

What remains is mostly between a bank plate and its own summing node (1.0 to 1.3 fF), which is shorted while the bank is engaged and adds to CA or CB while it is disengaged. The same shields took the summing nodes apart too: a_vg to b_vg fell from 57.9 fF to 0.3 fF, cf_r to b_r from 72.1 fF to 0.2 fF and b_vg to cf_r from 46.7 fF to 0.1 fF. With the order of the bank switch row, the wiring between the plates of CA and CB (120.9 fF over 55 units and 169.4 fF over 77 units, 2.20 fF a unit) now lies within 0.03 fF a unit of CF, CC and CI.

The price is capacitance to vss. Each bank plate now carries 183 to 251 fF to vss and vdd (31 to 67 fF before) and each summing node 335 to 359 fF (130 to 160 fF before), and the block grew by 10%. Load on these nets does not move the gain. A copy of the biquad 1 deck set to code 3 and f_3 (3847 Hz) read the same gain within 0.005 dB at tt on an earlier shielded drawing with every capacitor to vss and vdd removed from its extracted netlist.

## Matching

| Element | Measure |
|---|---|
| Unit capacitors | Every capacitor is built from the 4 µm unit of the plan, with the same surroundings on each unit |
| Parts | Each integrating capacitor is split into its fixed part and its three banks (CA, CA_B1 to CA_B3, CB, CB_B1 to CB_B3), and CI into its fixed part and its bank unit (CI, CI_B2). Every part has columns of its own |
| Array | The columns of every part lie in pairs about the centre column, and the script chooses the first row of each column so that the part's row centroid lies on the middle row. A part of an odd count has one pair whose columns differ by a unit, placed near the centre, and a second pair, so that its rows can balance |
| Column orientation | The columns are mirrored about the centre column and alternate on each side. Neighbouring columns face each other with their top plates or with their bottom plates, so a summing node never runs beside the other integrator's output |
| Dummy units | A ring of dummy units surrounds the array, and the unused places of the part-filled columns are dummies too. Both plates of every dummy are tied to vss |
| Input pair | M1 and M2, four fingers each, interdigitated ABBAABBA between two dummies, with the tail transistor M3 split into five fingers on each side |
| Current sources | M4 and M5, ten fingers each, ABBAABBAAB in the lower p-channel row and BAABBAABBA in the upper one, between dummies, so that both share one centroid |
| Folding nodes | fa and fb join their rows inside the OTA on neighbouring tracks of the same length, between two nets that run the whole row (vdd and vbp, or vbn and the tail), with their jumpers side by side |
| Mirror | M10 and M11 side by side between two dummies |
| Summing nodes | a_vg, b_vg, cf_r, b_r and the bank plates take the top tracks of every channel, above the vss track and with a vss track between each two |

The script prints the centroid of every part against the centre of the array, computed from the placed units with each unit's plate where it lies in its mirrored cell. `make layout` printed:

| Part | Units | x offset (µm) | y offset (µm) |
|---|---|---|---|
| CI | 18 | 0.00 | 0.00 |
| CI_B2 | 1 | -0.73 | 0.00 |
| CQ | 6 | 0.00 | 0.00 |
| CF | 25 | -0.35 | 0.00 |
| CC | 34 | 0.00 | 0.00 |
| CA | 55 | -0.56 | 0.00 |
| CA_B1 | 28 | 0.00 | 0.00 |
| CA_B2 | 29 | -0.52 | 0.00 |
| CA_B3 | 48 | 0.00 | 0.00 |
| CB | 77 | -0.32 | 0.00 |
| CB_B1 | 26 | 0.00 | 0.00 |
| CB_B2 | 50 | 0.00 | 0.00 |
| CB_B3 | 62 | 0.00 | 0.00 |

Every part lies on the middle row, and every centroid lies within 0.73 µm of the centre of the array, against a unit pitch of 7.9 µm by 5.8 µm. The parts of an odd count (CF, CA_B2, CB, CA) keep the one unit by which their two columns differ, at 7.9 µm to 31.6 µm from the centre. The single unit of CI_B2 sits in the middle of the centre column, and the plate of the kit's unit lies 0.73 µm off the centre of its cell.

The mirror M10 and M11 is still drawn as one finger each. An ABBA pair needs two fingers of each. Two 1 µm fingers fall into another model bin than today's 2 µm finger, so the OTA of both biquads would change and every figure of the whole filter would need a new run. Two 2 µm fingers would double the mirror's gate capacitance. Both are changes to the OTA's schematic, which is not part of this layout.

Each finger is exactly as wide as one finger of the schematic (W/nf), because the kit's models are binned on the finger width. LVS compares only the total width, so it cannot catch this. A first layout drew M3, M4 and M5 with 5 µm fingers: a single 5 µm finger of the 11 µm long current source conducts less than half the current of five 1 µm fingers, the folded nodes of OTA A sat at 42 mV instead of 1.54 V, and biquad 1 read 22.8 dB below its plan although LVS matched.

## Antennas

The nets that reach only thin gates are the eight phases, rst, rst_b, pd and the six bank enables. Their metal 3 tracks run up to about 225 µm from the rows to the trunks, and the only gates on them are 0.15 µm switch gates and the park devices (0.42 µm by 0.5 µm). Each of these tracks is broken beside every gate, where the gate keeps a short metal 3 island of its own, and a metal 4 bridge joins the island to the track on either side. While metal 3 is etched, no gate then meets more than its island. Drawn without the breaks, the same layout gives 168 antenna errors in Magic's check and `make layout` fails, and the drawing before the banks gave 150 errors on 12 nets.

## Results

The figures below come from one run of `signoff run signoff/biquad1.toml` (signoff 1.6c) on the layout that `make layout` built from `layout/pbp_biquad1.tcl`, and from the output of that `make layout`. The gain figures are simulations of the extracted layout of biquad 1 at code 0, every bank engaged, with the clock generator and the bias as schematics.

| Check | Result |
|---|---|
| Magic DRC, full rules | 0 errors |
| KLayout DRC, kit deck | 0 errors |
| Magic antenna check (`make layout`) | 0 errors |
| LVS | 541 devices and 26 ports match |
| Area | 122,662 µm² (656.5 µm × 186.8 µm) |
| Area of the first drawing of the banks | 111,398 µm² (647.5 µm × 172.0 µm) |
| Area before the banks | 111,134 µm² (623.7 µm × 178.2 µm) |
| Extracted wiring capacitance | 7587 fF (6034 fF in the first drawing of the banks) |
| Wiring of fa and fb, OTA A and OTA B | 97.7 fF and 98.7 fF (154.7 fF and 134.2 fF in the first drawing of the banks) |
| Planted fault (open CI units) | caught by LVS |

The bench `benches/biquad1.sp` drives biquad 1 alone through 1 kΩ at 100 mV peak and 1.36 kHz, with the bank enables of code 0 driven through 1 kΩ, loaded by the input switches and CI of biquad 2. It takes the gain from the output values at the end of phase 2 over the last two input periods, 7 ms after the reset falls, and subtracts the gain that the capacitor plan predicts from the committed unit counts (+6.953 dB). A run fails when the 1.36 kHz component still moves by more than 0.05 dB between its last two periods.

| Corner | Gain (dB) | Error against the plan (dB) | Change over the last period (dB) |
|---|---|---|---|
| tt, 1.8 V, 27 °C | 6.868 | -0.085 | 0.006 |
| ss_cold, 1.62 V, 0 °C | 6.883 | -0.070 | 0.006 |
| ff_hot, 1.98 V, 70 °C | 6.839 | -0.114 | 0.006 |

The bar is ±0.5 dB at every corner. The first drawing of the banks read -0.085, -0.068 and -0.114 dB, so the shields leave code 0 where it was. The same run reported pbp_biquad1.area_um2 = 122,662 and pbp_biquad1.wiring_fF = 7587. With the schematic in place of the layout, `signoff sim signoff/biquad1.toml biquad1 --corner tt --schematic` read -0.056 dB.

Magic adds 1.74 fF of fringe between the plates of every unit on top of the kit's model, which already holds a perimeter term. It is the same on every unit, so it leaves the ratios unchanged. With the rest of the wiring between the plates of each capacitor, CA and CB carry 2.20 fF a unit, CF, CC and CI 2.17 fF and CQ 2.14 fF.

Every bench of the whole filter that holds pbp_biquad1 simulates its extracted layout, the stability bench included. `benches/stability.py` takes biquad 1 from the netlist that signoff hands it, which is the extracted layout, and opens the OTAs' inverting inputs there for its probes.

The tune bench was run on the whole filter with this layout by `signoff sim signoff/potbandpass.toml tune --corner tt --at fsel=1,2,3` and the same at ff_hot. The gain error is the transistors' gain at f_k less the model's, and the bar is 0.5 dB.

| Run | Code 1 (dB) | Code 2 (dB) | Code 3 (dB) |
|---|---|---|---|
| tt, first drawing of the banks (Real-number model, Results) | 0.454 | 0.759 | 0.661 |
| tt, shielded | 0.087 | 0.098 | 0.124 |
| ff_hot, shielded | 0.105 | 0.119 | 0.153 |
| tt, schematic of biquad 1 (Real-number model, Results) | 0.029 | 0.027 | 0.031 |

The transistor gains were -0.161, -0.139 and -0.111 dB at tt and -0.180, -0.161 and -0.141 dB at ff_hot, at codes 1 to 3. At tt the shielded layout still reads 0.06 to 0.09 dB below the schematic. A copy of the biquad 1 deck set to code 3 and f_3 at tt puts the rest in the wiring. With every extracted capacitor removed from an earlier shielded drawing, biquad 1 read the schematic's gain within 0.001 dB, and today's layout reads 0.087 dB below it. The tune bench was not run at ss_cold with this layout, and the agreement bench at code 0 was not run again.
