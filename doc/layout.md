# Layout of biquad 1

The first biquad, pbp_biquad1, is drawn in Magic by one Tcl script, `layout/pbp_biquad1.tcl`. The script places the kit's own device generators (sky130::*_draw) and draws every wire itself, with no router. It writes `build/layout/pbp_biquad1.gds`, which signoff checks against the schematic in `cells/pbp_biquad.spice` and extracts for simulation. The layout is never committed.

![pbp_biquad1, drawn](biquad1_layout.png)

## Rebuilding

You rebuild the layout with

```
make layout
```

which runs `magic -dnull -noconsole` with the kit's `sky130A.magicrc` and fails unless the script reaches its end. `signoff extract signoff/biquad1.toml pbp_biquad1` matches the layout against the schematic in seconds and writes the extracted netlist to `build/extracted/pbp_biquad1.spice`. `signoff run signoff/biquad1.toml` runs the whole check: Magic DRC with the full rules, the kit's KLayout deck, LVS, capacitance extraction, the biquad 1 bench at three corners and the planted layout fault.

## Floorplan

The block is 623.7 µm wide and 178.2 µm high. The transistors sit on the left in five rows, the capacitor array on the right, and a column of vertical trunks between them.

| Region | Contents |
|---|---|
| Row 1 (bottom) | The 14 transmission gates, n and p finger side by side |
| Rows 2 and 3 | OTA A, n-channel row and p-channel row |
| Rows 4 and 5 | OTA B, the same two rows |
| Trunks | One metal 2 column for each net, carrying the port labels |
| Array | pbp_caps1, 29 columns of 19 units inside a ring of dummy units |
| Under the rows | The two 27 µm compensation capacitors |

Every transistor finger is drawn by the generator with nf = 1 and its own guard ring, which ties the body to vss (n-channel) or vdd (p-channel). Source and drain leave under the ring on metal 1 and rise on metal 2 beside it, and the gate and the ring tap rise on metal 2 from the top. Above each row lies a routing channel with one metal 3 track for every net of the row, and each pin runs straight up to its track. The tracks run on to the trunks, so that a net joins its other rows, the array and its port there. vss is the only net that taps the substrate.

The array holds one capacitor in each column. The top plates of a column are joined on metal 4 and leave on a metal 5 riser to a metal 4 bus above the array (a_vg, b_vg, cf_r, b_r). The bottom plates leave the same way to the buses below the array (va, out, cf_l, cc_l, ci_l, cq_l), with the vss bus nearest the ring. The buses end on the trunks.

## Matching

| Element | Measure |
|---|---|
| Unit capacitors | Every capacitor is built from the 4 µm unit of the plan, with the same surroundings on each unit |
| Array | Each capacitor's columns are placed in pairs about the centre column (CI), and a part-filled column holds its units in the rows of its partner turned by 180°. The centroid of every capacitor lies within 1.4 µm of the centre of the array, against a unit pitch of 7.9 µm by 5.8 µm. CA and CB alternate outwards |
| Dummy units | A ring of dummy units surrounds the array, and the unused places of the part-filled columns are dummies too. Both plates of every dummy are tied to vss |
| Column orientation | Every other column is mirrored, so neighbouring columns face each other with their top plates or with their bottom plates. A summing node never runs beside the other integrator's output |
| Input pair | M1 and M2, four fingers each, interdigitated ABBAABBA between two dummies, with the tail transistor M3 split into five fingers on each side |
| Current sources | M4 and M5, ten fingers each, in ABBA order between two dummies |
| Mirror | M10 and M11 side by side between two dummies |
| Summing nodes | a_vg, b_vg, cf_r and b_r take the top tracks of every channel, above the vss track, away from every output, input and clock track |

Each finger is exactly as wide as one finger of the schematic (W/nf), because the kit's models are binned on the finger width. LVS compares only the total width, so it cannot catch this. A first layout drew M3, M4 and M5 with 5 µm fingers: a single 5 µm finger of the 11 µm long current source conducts less than half the current of five 1 µm fingers, the folded nodes of OTA A sat at 42 mV instead of 1.54 V, and biquad 1 read 22.8 dB below its plan although LVS matched.

## Results

The figures below come from one run of `signoff run signoff/biquad1.toml` (signoff 1.6c) on the layout that `make layout` built from `layout/pbp_biquad1.tcl`. The gain figures are simulations of the extracted layout of biquad 1, with the clock generator and the bias as schematics.

| Check | Result |
|---|---|
| Magic DRC, full rules | 0 errors |
| KLayout DRC, kit deck | 0 errors |
| LVS | 513 devices and 20 ports match |
| Area | 111,134 µm² (623.7 µm × 178.2 µm) |
| Extracted wiring capacitance | 5120 fF |
| Planted fault (open CI unit) | caught by LVS |

The bench `benches/biquad1.sp` drives biquad 1 alone through 1 kΩ at 100 mV peak and 1.36 kHz, loaded by the input switches and CI of biquad 2. It takes the gain from the output values at the end of phase 2 over the last two input periods, 7 ms after the reset falls, and subtracts the gain that the capacitor plan predicts from the committed unit counts (+6.953 dB). A run fails when the 1.36 kHz component still moves by more than 0.05 dB between its last two periods.

| Corner | Gain (dB) | Error against the plan (dB) | Change over the last period (dB) |
|---|---|---|---|
| tt, 1.8 V, 27 °C | 6.912 | -0.042 | 0.005 |
| ss_cold, 1.62 V, 0 °C | 6.956 | +0.003 | 0.001 |
| ff_hot, 1.98 V, 70 °C | 6.893 | -0.061 | -0.001 |

The bar is ±0.5 dB at every corner. With the schematic in place of the layout, the same bench read -0.116 dB at tt with the earlier Fourier measure over the whole waveform, against -0.124 dB for the extracted layout with that measure.

Magic adds 1.74 fF of fringe between the plates of every unit on top of the kit's model, which already holds a perimeter term. It is the same on every unit, so it leaves the ratios unchanged. The rest of the wiring between the plates of each capacitor comes to about 1.3% of it, for every capacitor alike.

The whole filter simulates the extracted biquad 1 in every bench that holds pbp_biquad1. `signoff sim signoff/potbandpass.toml gain --corner tt --samples 0` gave a gain of +0.007 dB at tt with it. The stability bench builds its own copies of the biquad core and still uses the schematic with estimated wire loads.
