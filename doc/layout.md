# Layout of the drawn leaves

Both biquads, pbp_biquad1 and pbp_biquad2, are drawn in Magic by one Tcl script, `layout/pbp_biquad.tcl`, which takes the cell name from the environment (CELL). The script places the kit's own device generators (sky130::*_draw) and draws every wire itself, with no router. It reads the parts of each capacitor array (fixed parts and banks) and their unit counts from the planner's netlist, pbp_caps1 or pbp_caps2 in `cells/pbp_caps.spice`, so the two biquads differ only in their arrays and in the CI bank of biquad 1, whose unit and two gates end the bank switch row. The script writes `build/layout/CELL.gds`, which signoff checks against the schematics in `cells/pbp_biquad.spice` and extracts for simulation. The layout is never committed.

![pbp_biquad1, drawn](biquad1_layout.png)

![pbp_biquad2, drawn](biquad2_layout.png)

## Rebuilding

You rebuild the layouts with

```
make layout
```

which runs `scripts/draw_layout.sh` for every drawn cell. That runs `magic -dnull -noconsole` with the kit's `sky130A.magicrc` on the cell's script, which draws in its own work folder (build/layout/CELL, emptied first) with the paint helpers of `layout/paint.tcl`, and fails unless the script reaches its end and writes the GDS. `make layout` then runs Magic's antenna check (`layout/antenna.tcl`) on the written GDS with the kit's rules, lists every error, and removes the GDS and fails unless there are none. The sign-off runs no antenna rules, so this is the only antenna check.

For each biquad the script prints, and `make layout` shows:

| Line | Contents |
|---|---|
| `area row` | Length of each transistor row, from the first guard ring to the last |
| `area array` | Columns and rows of the array, its units and the inner places left to dummies |
| `centroid` | Offset of every part's centroid from the centre of the array |
| `match columns` | The part of every column from left to right, a mirrored column marked with a quote |
| `area CELL` | Size of the cell |
| `coupling` | From Magic's extraction of the cell just drawn: every phase line against every summing node and switched plate with the imbalance of each phase pair, fa to fb in each OTA, and what else fa and fb see |

The couplings come from a capacitance-only extraction that the script runs after writing the GDS, with the inner nets labelled for it. The labels are added after the GDS is written, so the sign-off reads only the port labels.

`signoff extract signoff/biquad1.toml pbp_biquad1` (or biquad2 and pbp_biquad2) matches a layout against its schematic in seconds and writes the extracted netlist to `build/extracted/CELL.spice`. `signoff run signoff/biquad1.toml` and `signoff run signoff/biquad2.toml` run the whole check: Magic DRC with the full rules, the kit's KLayout deck, LVS, capacitance extraction, the biquad's bench at three corners and, for biquad 1, the planted layout fault. `make layout-png` redraws the pictures above from the GDS, 1000 pixels wide so that each stays under the 60 kB that the picture script allows.

## Floorplan

The transistors sit on the left in eight rows, then a column of vertical trunks, the capacitor array, and the two compensation capacitors on the right. The rows are the same in both biquads but the bank switch row.

| Region | Contents |
|---|---|
| Row 1 (bottom) | The 14 transmission gates of the switched capacitors and the resets, n and p finger side by side (103.0 µm from ring to ring) |
| Rows 2 to 4 | OTA A, its n-channel row (221.7 µm) and its two p-channel rows (173.2 and 182.4 µm) |
| Rows 5 to 7 | OTA B, the same three rows |
| Row 8 (top) | The bank switches, 12 for the banks of CA and CB (88.0 µm in biquad 2), and in biquad 1 two more for the CI bank unit (103.0 µm), each bank's shorting gate before its series gate |
| Trunks | One metal 2 column for every net but those inside one OTA, carrying the port labels. The phases and resets come first, then vss, then each summing net with a vss column after it |
| Array | pbp_caps1 in 31 columns of 25 units, pbp_caps2 in 43 columns of 23 units, each inside a ring of dummy units. The script takes the largest odd number of rows that fits beside the transistor rows |
| Right of the array | The two 27 µm compensation capacitors, one above the other |

Every transistor finger is drawn by the generator with nf = 1 and its own guard ring, which ties the body to vss (n-channel) or vdd (p-channel). Source and drain leave under the ring on metal 1 and rise on metal 2 beside it, and the gate and the ring tap rise on metal 2 from the top. A switch finger has a second tap at the top right of its ring. Above each row lies a routing channel with one metal 3 track for every net of the row, and each pin runs straight up to its track. vss is the only net that taps the substrate.

A net that leaves its row runs on along its track to its trunk, where it joins its other rows, the array and its port. The nets inside one OTA (fa, fb, mirror, tail, na, nb) have no trunk. A net in more than one row of its OTA crosses the rows between on a metal 4 jumper at the middle of its pins. Each OTA's current sources M4 and M5 fill two p-channel rows of ten fingers each, so the widest row is the n-channel row.

The bank switches sit in the top row, right below the buses of the summing nodes. In every channel the summing nodes and the bank plates that join them (a_vg, b_vg, cf_r, b_r, ca_b1 to cb_b3) take the top tracks above the vss track, away from every output, input and clock track, with a vss track between each two of them. The bank enables take the lowest tracks of their channel and the trunks farthest from those of the summing nodes. A first drawing of the banks ran the tracks of ca_b2, cb_b1 and cb_b2 beside those of va and out in the bank row's channel. That added about 30 fF to each of those banks, so CA and CB grew by 0.7% and 0.8% against the other capacitors, and biquad 1 read 0.39 dB below its plan at tt and 0.47 dB below at ff_hot in the sign-off run of that drawing.

The array holds one capacitor part in each column. The top plates of a column are joined on metal 4 and leave on a metal 5 riser to a metal 3 bus above the array (b_r, b_vg, a_vg, cf_r, ca_b2, ca_b3, cb_b2, cb_b3, ca_b1 and cb_b1, from the bottom, each where its biquad has it). The bottom plates leave the same way to the buses below the array (va, out, cf_l, cc_l, ci_l, cq_l and in biquad 1 ci_b2), with the vss bus nearest the ring. The buses end on the trunks, and those of va, out and vss run on to the compensation capacitors.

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

which sums the capacitors of the subcircuit pbp_biquad1 per pair of nets, and marks each pair as own (the bank's bottom plate, which is part of the bank), static or signal. It fails on a netlist that it cannot read, and with `--limit` on a signal pair above the limit in fF. The table below compares the extraction of the first drawing of the banks with that of the first shielded drawing, both of biquad 1 by `signoff extract signoff/biquad1.toml pbp_biquad1`, made before one script drew both biquads.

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

What remains is mostly between a bank plate and its own summing node (1.0 to 1.3 fF), which is shorted while the bank is engaged and adds to CA or CB while it is disengaged. The same shields took the summing nodes apart too: a_vg to b_vg fell from 57.9 fF to 0.3 fF, cf_r to b_r from 72.1 fF to 0.2 fF and b_vg to cf_r from 46.7 fF to 0.1 fF. With the order of the bank switch row, the wiring between the plates of CA and CB (120.9 fF over 55 units and 169.4 fF over 77 units, 2.20 fF a unit) lay within 0.03 fF a unit of CF, CC and CI.

The price is capacitance to vss. Each bank plate of that drawing carries 183 to 251 fF to vss and vdd (31 to 67 fF before) and each summing node 335 to 359 fF (130 to 160 fF before), and the block grew by 10%. Load on these nets does not move the gain. A copy of the biquad 1 deck set to code 3 and f_3 (3847 Hz) read the same gain within 0.005 dB at tt on an earlier shielded drawing with every capacitor to vss and vdd removed from its extracted netlist.

## Phase lines and folding nodes

Every phase line moves by the full supply twice a period, so its coupling to a summing node or to a switched plate injects charge that the integrators keep. The aim is at most 0.34 fF (1% of a unit) from any phase line to any such net, and under 0.1 fF between the two lines of a phase pair, whose edges then mostly cancel. The switch row and its channel are drawn to that end:

| Where | Measure |
|---|---|
| Switch fingers | A vss or vdd tap at both top corners of the ring, so a static stub stands between the gate stub and the stub on either side, and a phase meets the summing pin the same way from the n and the p finger |
| Switch row channel | The phases and resets take the lowest tracks, under a vss guard track that runs on past the last trunk |
| Phase tracks | Every phase track starts at the left end of the row, so the two tracks of a pair cross the same stubs |
| Trunks | The phases and resets take the trunks nearest the rows, so their tracks end before any other trunk |

Before the last two measures the phase tracks crossed the trunks of cf_l, cc_l, ci_l and cq_l (up to 0.42 fF), and the first gate of each phase gave its plate 0.11 to 0.20 fF more from one line of the pair than from the other (Design failures, Layout of the biquads).

fa and fb of each OTA move in antiphase. In every channel their tracks sit between vss guard tracks, one below, one between them and one above, and the guard between them runs on a metal 4 line between their jumpers, which join it in every channel. Each leg's track thus has vss on both sides. The drawing of biquad 1 before the shared script put them on neighbouring tracks with vdd and vbp outside, and fa and fb coupled 35 fF to each other.

`make layout` at commit 9b3bc6c printed the figures below from the extraction of each biquad. Both biquads give the same couplings, because their switch rows and OTAs are the same. The extraction of the same layouts by `signoff run` (pex) gives the same largest coupling, imbalance and fa to fb within 0.001 fF.

| Net | Largest phase coupling (fF) | Largest imbalance in a pair (fF) |
|---|---|---|
| a_vg | 0.260 (p1_b) | 0.062 |
| b_vg | 0.280 (p2_b) | 0.068 |
| cf_r | 0.301 (p2_b) | 0.062 |
| b_r | 0.302 (p2_b) | 0.062 |
| cf_l | 0.318 (p1d) | 0.052 |
| cc_l | 0.319 (p1d) | 0.054 |
| ci_l | 0.319 (p1d) | 0.054 |
| cq_l | 0.318 (p1d) | 0.053 |
| ci_b2 (biquad 1) | 0.000 | 0.000 |

The largest is 0.319 fF against the aim of 0.34 fF, and the largest imbalance 0.068 fF against 0.1 fF. What remains on the switched plates is mostly the wiring of each plate's own switch to its gate.

| Node (Magic's extraction) | Biquad 1, OTA A | Biquad 1, OTA B | Biquad 2, OTA A | Biquad 2, OTA B |
|---|---|---|---|---|
| fa to fb (fF) | 1.23 | 1.23 | 1.23 | 1.23 |
| fa, total (fF) | 98.81 | 98.67 | 97.93 | 97.84 |
| fb, total (fF) | 101.73 | 101.63 | 101.09 | 100.97 |
| fa to vdd, fb to vdd (fF) | 7.95, 7.40 | 7.95, 7.41 | 7.95, 7.40 | 7.91, 7.36 |
| fa to vbp, fb to vbp (fF) | 3.18, 3.45 | 3.19, 3.47 | 3.18, 3.45 | 3.19, 3.47 |
| fa to vss, fb to vss (fF) | 80.00, 81.89 | 79.93, 81.85 | 79.13, 81.26 | 79.14, 81.25 |

The aim for fa to fb is under 2 fF. fa sees 2.30 fF of vcm against 0.26 fF for fb, because vcm is the gate of M1 beside fa's own drain. That drawing gave fa 34.3 fF to vdd against 7.5 fF for fb, and fb 29.6 fF to vbp against 3.2 fF for fa.

## Matching

| Element | Measure |
|---|---|
| Unit capacitors | Every capacitor is built from the 4 µm unit of the plan, with the same surroundings on each unit |
| Parts | Each integrating capacitor is split into its fixed part and its three banks (CA, CA_B1 to CA_B3, CB, CB_B1 to CB_B3), and in biquad 1 CI into its fixed part and its bank unit (CI, CI_B2). Every part has columns of its own |
| Array | The columns of every part lie in pairs about the centre column, and the script chooses the first row of each column so that the part's row centroid lies as near the middle row as it can. A part of an odd count has one pair whose columns differ by a unit, placed near the centre |
| Column orientation | The columns at equal distance either side of the centre column are mirror images, so the plate's offset in its cell cancels in each pair. On each side the orientation alternates, so neighbouring columns face each other with their top plates or with their bottom plates, except at the centre. The centre column and its left neighbour are both unmirrored, so there a bottom plate faces a top plate: CF's bottom plate (cf_l) faces CI_B2's top plate (b_r) in biquad 1, and CQ's bottom plate (cq_l) faces CI's top plate (b_r) in biquad 2. A vss strap on metal 4 and a vss strip on metal 5 stand in that gap as in every other |
| Dummy units | A ring of dummy units surrounds the array, and the unused places of the part-filled columns are dummies too. Both plates of every dummy are tied to vss |
| Input pair | M1 and M2, four fingers each, interdigitated ABBAABBA between two dummies, with the tail transistor M3 split into five fingers on each side |
| Current sources | M4 and M5, ten fingers each, ABBAABBAAB in the lower p-channel row and BAABBAABBA in the upper one, between dummies, so that both share one centroid |
| Folding nodes | fa and fb join their rows inside the OTA between vss guard tracks, with their metal 4 jumpers 1 µm either side of a vss line (Phase lines and folding nodes) |
| Mirror | M10 and M11 side by side between two dummies |
| Summing nodes | a_vg, b_vg, cf_r, b_r and the bank plates take the top tracks of every channel, above the vss track and with a vss track between each two |

The script prints the centroid of every part against the centre of the array, computed from the placed units with each unit's plate where it lies in its mirrored cell. `make layout` at commit 9b3bc6c printed:

| Biquad 1 part | Units | x offset (µm) | y offset (µm) | Biquad 2 part | Units | x offset (µm) | y offset (µm) |
|---|---|---|---|---|---|---|---|
| CI | 18 | 0.00 | 0.00 | CI | 7 | -0.73 | 0.00 |
| CI_B2 | 1 | -0.73 | 0.00 | | | | |
| CQ | 6 | 0.00 | 0.00 | CQ | 11 | -0.78 | 0.00 |
| CF | 25 | -0.35 | 0.00 | CF | 116 | 0.00 | 0.00 |
| CC | 34 | 0.00 | 0.00 | CC | 22 | 0.00 | 0.00 |
| CA | 55 | -0.44 | -0.11 | CA | 81 | -0.38 | +0.64 |
| CA_B1 | 28 | 0.00 | 0.00 | CA_B1 | 32 | 0.00 | 0.00 |
| CA_B2 | 29 | -0.52 | +0.40 | CA_B2 | 40 | 0.00 | 0.00 |
| CA_B3 | 48 | 0.00 | 0.00 | CA_B3 | 65 | -0.38 | +0.45 |
| CB | 77 | -0.40 | +0.53 | CB | 110 | 0.00 | 0.00 |
| CB_B1 | 26 | 0.00 | 0.00 | CB_B1 | 49 | -0.31 | +0.12 |
| CB_B2 | 50 | 0.00 | 0.00 | CB_B2 | 76 | 0.00 | 0.00 |
| CB_B3 | 62 | 0.00 | 0.00 | CB_B3 | 97 | -0.41 | +0.30 |

Every centroid lies within 0.78 µm of the centre of the array in x and 0.64 µm in y, against a unit pitch of 7.9 µm by 5.8 µm. The parts of an odd count keep the one unit by which their two columns differ near the centre. Where a part's columns cannot put its row centroid on the middle row, the offset is at most 0.64 µm (CA of biquad 2). The single centre unit of a part in the centre column (CI_B2 in biquad 1, CI in biquad 2) sits 0.73 µm off the centre because the plate of the kit's unit lies 0.73 µm off the centre of its cell.

The mirror M10 and M11 is still drawn as one finger each. An ABBA pair needs two fingers of each. Two 1 µm fingers fall into another model bin than today's 2 µm finger, so the OTA of both biquads would change and every figure of the whole filter would need a new run. Two 2 µm fingers would double the mirror's gate capacitance. Both are changes to the OTA's schematic, which is not part of this layout.

Each finger is exactly as wide as one finger of the schematic (W/nf), because the kit's models are binned on the finger width. LVS compares only the total width, so it cannot catch this. A first layout drew M3, M4 and M5 with 5 µm fingers: a single 5 µm finger of the 11 µm long current source conducts less than half the current of five 1 µm fingers, the folded nodes of OTA A sat at 42 mV instead of 1.54 V, and biquad 1 read 22.8 dB below its plan although LVS matched.

## Antennas

The nets that reach only thin gates are the eight phases, rst, rst_b, pd and the six bank enables. Their metal 3 tracks run up to about 225 µm from the rows to the trunks, and the only gates on them are 0.15 µm switch gates and the park devices (0.42 µm by 0.5 µm). Each of these tracks is broken beside every gate, where the gate keeps a short metal 3 island of its own, and a metal 4 bridge joins the island to the track on either side. While metal 3 is etched, no gate then meets more than its island. Drawn without the breaks, the same layout gives 168 antenna errors in Magic's check and `make layout` fails, and the drawing before the banks gave 150 errors on 12 nets.

## Results

The figures below come from one run each of `signoff run -j 1 signoff/biquad1.toml` and `signoff run -j 1 signoff/biquad2.toml` (signoff 1.6c, 2026-12-25) on the layouts that `make layout` built from the script at commit 9b3bc6c, and from the output of that `make layout`. The gain figures are simulations of the extracted layouts with their parallel devices merged (`make merged`), at code 0, every bank engaged, with the clock generator and the bias as schematics.

| Check | Biquad 1 | Biquad 2 |
|---|---|---|
| Magic DRC, full rules | 0 errors | 0 errors |
| KLayout DRC, kit deck | 0 errors | 0 errors |
| Magic antenna check (`make layout`) | 0 errors | 0 errors |
| LVS, 26 ports | match, 121 devices and 54 nets after parallel devices are merged | match, 116 devices and 53 nets |
| Area | 117,203 µm² (577.8 µm × 202.8 µm) | 132,891 µm² (671.7 µm × 197.8 µm) |
| Extracted wiring capacitance | 7513 fF | 8805 fF |
| Planted fault (open CI units) | caught by LVS | none planted, as its configuration lists none |

The area of biquad 1 was 122,662 µm² (656.5 µm × 186.8 µm) in the drawing of the biquad 1 script before the shared one, 111,398 µm² in the first drawing of the banks and 111,134 µm² before the banks. The shared script takes as many array rows as fit beside the transistor rows (25 in biquad 1, 23 in biquad 2, against 19 before), which made biquad 1 narrower and taller.

### Gain of each biquad alone

The bench `benches/biquad1.sp` drives biquad 1 through 1 kΩ at 100 mV peak and 1.36 kHz, with the bank enables of code 0 driven through 1 kΩ, and loads it with the input switches and CI of biquad 2. The bench `benches/biquad2.sp` drives biquad 2 as the filter does. Its source is an OTA of the biquad's own kind as a follower, which is what biquad 1's output OTA is while biquad 2 samples it in phase 1 (CB across it, a feedback factor near one). That follower carries the switches and the CF and CQ plates of biquad 1 and the 30 fF estimated top-level wire of mid, and biquad 2's output carries the 1 pF output load. Both benches take the gain from the output values at the end of phase 2 over the last two input periods, 7 ms after the reset falls, and subtract the gain that the capacitor plan predicts from the committed unit counts (+6.953 dB for biquad 1, -6.909 dB for biquad 2). A run fails when the 1.36 kHz component still moves by more than 0.05 dB between its last two periods. The bar is ±0.5 dB at every corner.

| Corner | Biquad 1 gain (dB) | Biquad 1 error (dB) | Biquad 2 gain (dB) | Biquad 2 error (dB) |
|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 6.897 | -0.056 | -6.880 | +0.030 |
| ss_cold, 1.62 V, 0 °C | 6.901 | -0.052 | -6.506 | +0.403 |
| ff_hot, 1.98 V, 70 °C | 6.867 | -0.086 | -6.862 | +0.047 |

The output moved by at most 0.007 dB over the last period in every run. Each corner is one single-threaded ngspice run at full load of one core, which took 136 to 172 s for biquad 1 and 145 to 164 s for biquad 2 (wall time of the run, with the corners run one after another). The same benches on the unmerged extractions took 242 to 307 s and 298 to 311 s.

Biquad 2 at ss_cold is 0.097 dB inside the bar, and 0.043 dB inside on the unmerged extraction, which read +0.457 dB. Its schematic reads +0.241 dB there and -0.012 dB at tt (`signoff sim signoff/biquad2.toml biquad2 --corner ss_cold --schematic`, and the same at tt), so the slow corner alone moves the gain by about +0.25 dB and the wiring adds +0.16 to +0.22 dB at ss_cold against +0.04 dB at tt. The excess follows the speed of the OTAs. A copy of the ss_cold deck of the unmerged run, with the extracted layout and run by hand with ngspice, read +0.150 dB with the bias reference doubled to 200 nA (which speeds every OTA, the source follower included) and +0.446 dB with the 1 pF output load cut to 1 fF. So the output load is not the cause, and the slow OTA crossing at the slow corners (OTA and bias generator, Attempts at the crossover) is the likely one. Any drawing that adds wiring to biquad 2's OTAs must be checked at ss_cold first.

On unmerged extractions, the drawing before the phase trunks were moved (commit c955bb0, same array) read -0.083, -0.058 and -0.079 dB for biquad 1 and +0.037, +0.464 and +0.047 dB for biquad 2 at tt, ss_cold and ff_hot. The drawing of the biquad 1 script before the shared one read -0.085, -0.070 and -0.114 dB, and with the schematic in place of the layout, `signoff sim signoff/biquad1.toml biquad1 --corner tt --schematic` read -0.056 dB.

Magic adds 1.74 fF of fringe between the plates of every unit on top of the kit's model, which already holds a perimeter term. It is the same on every unit, so it leaves the ratios unchanged.

Every bench of the whole filter simulates both biquads from their extracted layouts, with parallel devices merged, the stability bench included.

### Area against the floorplan's aims

The floorplan of the architecture (Drawn macro) aims at 60,000 µm² for biquad 1 and 130,000 µm² for both biquads. The drawing reaches 117,203 µm² and 250,094 µm², so neither aim is met. The transistors are still rows of single fingers, each in its own guard ring, rather than OTA blocks of multi-finger devices about 75 µm a side. The array still gives each part columns of its own, so 316 of 775 inner places of biquad 1 (40.8%) and 283 of 989 of biquad 2 (28.6%) are dummies, against the aim of under 10%. The routing still runs the channels to trunks beside the rows. The phase couplings and fa to fb meet their aims (Phase lines and folding nodes).

### Earlier tune runs

The tune bench was run on the whole filter with the drawing of the biquad 1 script before the shared one, by `signoff sim signoff/potbandpass.toml tune --corner tt --at fsel=1,2,3` and the same at ff_hot. The gain error is the transistors' gain at f_k less the model's, and the bar is 0.5 dB.

| Run | Code 1 (dB) | Code 2 (dB) | Code 3 (dB) |
|---|---|---|---|
| tt, first drawing of the banks (Real-number model, Results) | 0.454 | 0.759 | 0.661 |
| tt, shielded | 0.087 | 0.098 | 0.124 |
| ff_hot, shielded | 0.105 | 0.119 | 0.153 |
| tt, schematic of biquad 1 (Real-number model, Results) | 0.029 | 0.027 | 0.031 |

The tune bench has not been run with the drawing of the shared script.

## Clock generator

![pbp_clkgen](clkgen_layout.png)

`layout/pbp_clkgen.tcl` draws pbp_clkgen in four rows of 1.8 V devices, 120.8 × 77.6 µm (9,379 µm²). Every device of the schematic is one finger with the schematic's W and L. The input logic (clock inverter, the NAND that makes the φ1 request and the inverter that makes the φ2 request) sits in the bottom row. The two delay chains, one for each phase, take the two middle rows, and the eight output drivers take the top row, at the edge that faces the biquads. Each phase driver is placed beside the driver of its inverse.

Every net of a row has one metal-3 track in the channel above the row, and each pin a straight metal-2 stub up to its track. The nets that leave their row run on metal-2 trunks right of the rows, the supplies first, the internal nets next and the phases last. The phases run on to the top edge in pairs (p1 and p1_b, p1d and p1d_b, p2 and p2_b, p2d and p2d_b), each pair after a vss shield trunk, and in the driver channel each pair has a vss shield track below it. The clock inputs reach only gates, so their tracks run the short way to the left edge, where their pins lie, which keeps the antenna ratio of metal 3 low.

The extraction with merged devices (`make merged`) holds 60 transistors and 700.7 fF of wiring capacitance.

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| p1 | 28.1 | p2 | 24.1 |
| p1_b | 27.2 | p2_b | 23.2 |
| p1d | 49.2 | p2d | 43.5 |
| p1d_b | 25.2 | p2d_b | 17.5 |

The largest coupling between a φ1 line and a φ2 line is 0.30 fF (p1d to p2d). These figures are summed from that extraction by hand, and `make layout` does not print them.

Each device is one finger, so merging would leave the extraction as it is, and the benches take Magic's extraction of the clock generator. The bench `benches/clkgen.sp` drives the extracted generator from sources for ten clock periods, loaded by both extracted biquads, with the bias generator and estimated top-level phase wiring, and prints the least non-overlap between any φ1 and φ2 pair. `signoff sim signoff/clkgen.toml clkgen --corner tt` read 160.0 ns against the bar of 50 ns. The planted fault `tests/faults/clkgen_open_delay.patch` leaves the delay capacitor of phase 1 unconnected, and the clkgen_nonoverlap row catches it (25.99 ns at ff_hot, `signoff run signoff/clkgen.toml --only faults`).

## Bias generator

![pbp_bias](bias_layout.png)

`layout/pbp_bias.tcl` draws pbp_bias in five rows, 100.9 × 43.0 µm (4,335 µm²). Each finger is as wide as one finger of the schematic (W/nf), because the kit's models are binned on the finger width. The NMOS mirror from iref (M1, M2, M9 and M5) is one row in common centroid, with M5 at both ends. The PMOS mirror from vbp (M3, M4 and M6) spans two rows in which M4 and M6 swap places, so that the three share one centroid in both directions. Each park switch (M13 to M17) sits at the end of the row that holds the diode of the node that it parks. `make layout` prints the centroid of every matched device against the centre of its mirror:

| Mirror | Device | Fingers | Offset x, y (µm) |
|---|---|---|---|
| NMOS | M1 | 1 | 0.00, 0.00 |
| NMOS | M2 | 4 | 0.00, 0.00 |
| NMOS | M9 | 2 | 0.00, 0.00 |
| NMOS | M5 | 2 | 0.00, 0.00 |
| PMOS | M3 | 4 | 0.00, 0.00 |
| PMOS | M4 | 2 | 0.00, 0.00 |
| PMOS | M6 | 2 | 0.00, 0.00 |

The extraction with merged devices holds 17 transistors (10 shorted dummies dropped) and 335.2 fF of wiring capacitance, of which vbp carries 96.9 fF, vbn 47.3, vbcn 46.0, vbcp 38.9 and iref 33.6. Instances with nf of 2 and 4 give about 1 % more current at ss than the same fingers as separate devices (vbcn 0.9349 V against 0.9457 V), which the settling row does not feel.

The bench `benches/bias.sp` loads the extracted generator with the bias inputs of four OTAs and prints the time after pd falls until every bias node stays within 2 % of its final level. `signoff run signoff/bias.toml` on the merged extraction ended in SIGNOFF PASS with 11.88, 11.77 and 11.58 µs at tt, ss_cold and ff_hot against the bar of 200 µs (12.49 µs at ss_cold on Magic's extraction). The planted fault `tests/faults/bias_open_park.patch` leaves the drain of the park switch of vbcn off its node, and LVS catches it.
