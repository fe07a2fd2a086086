# Design failures

Each failure met while the first cut was built, with its cause and fix.

## Flip-flops clocked on the wrong edge in the whole filter

In the first whole-filter run at tt, clk_en followed the clock, rst fell after one period and the
phases never ran. The kit flip-flops of pbp_ctrl latched on falling edges as well as rising ones.
The cause is ngspice's step control. The internal nodes of a small kit cell hold less charge than
the default chgtol of 10 fC, so a step that straddles a clock edge is accepted, and with the
trapezoidal rule those nodes ring. The flip-flops behave with reltol=1e-4, chgtol=1e-17 and a
20 ns maximum step, but a 10 ms filter run then takes about an hour. The first fix was gear
integration and a bench clock whose 10 ns edges were written in 1 ns points, so that a time point
fell on each. With either measure alone the counter still miscounted in a 300 us run of pbp_ctrl
and pbp_clkgen, and with both the filter still restarted in long runs (next entry). Both measures
were dropped once the logic ran event-driven.

## Filter restarts in some runs

Two of the eight mismatch samples at tt, and the nominal runs at ss_cold and ff_hot, restarted:
the output envelope collapsed to vcm and rebuilt, and a rerun of sample 3 showed the rst
flip-flop of pbp_ctrl setting itself at 3.98 ms with en high. The cause is numerical. The kit
cells' internal nodes hold charges below what the step control sees, and a 1 ms run of pbp_ctrl
beside pbp_clkgen took wrong edges under every ngspice setting short of reltol=1e-4,
chgtol=1e-17 and a 20 ns maximum step. Whole-filter transients now run the synthesised pbp_ctrl
event-driven in Icarus through d_cosim, with bridges at its own pins, and the kit cells run only
in the power-down bench and in the short ctrl_sequence bench at those tight settings, where both
copies release rst 9.35 periods after en at every corner. Every gain, THD and wake run now fails
if rst rises after its release.

## Event-driven pbp_ctrl

- ngspice lowers trtol from 7 to 1 for the whole circuit whenever an XSPICE device is present,
  which nearly doubled the time points of a whole-filter run. `set xtrtol=7` keeps the usual
  value. The gain at tt then reads 0.030 dB lower than at trtol 1.
- d_cosim holds its outputs at 0 through the operating point, which would start the filter with
  the bias on and the integrators open. pd and rst are carried inverted through the wrapper and
  inverted back at the bridges, so the filter starts in power-down.
- At ff the Liberty tables give pd a rise delay of -0.025 ns for the slowest input edge, which
  XSPICE rejects. Bridge delays have a 1 ps floor.
- At ff_hot clk_en crossed vdd/2 0.14 ns before clk did, and the ctrl_sequence measurement
  counted one missing phase pulse. Pulses are now counted from 1 us after clk_en rises.

## Unstable biquad in a stand-in run

A first check of the biquad netlist, with behavioural stand-ins for the OTA, switches and clock
generator in a scratch folder, rang up to 24 V. The stand-in phases were functions of time with no
breakpoints, so 1 us steps let phases overlap. With 0.1 us steps the same netlist gave 0.29 dB at
1.36 kHz. The transistor clock generator switches on the bench clock's edges, so the real filter
does not depend on this, but it is why every whole-filter deck keeps the 1 us maximum step.

## Plain rounding of the capacitor arrays

With 4 um units, rounding every capacitor to whole units put +0.67 dB at 1.36 kHz, because the
damping and input capacitors hold only 6 to 34 units. The planner's search of the integrating
capacitors (plus or minus 4 units) brings the error to 0.044 dB.

## OTA and bias

- A 1 um reference finger mirrored into 5 um fingers fell into another model bin and gave half the
  current. Every mirror now uses the same finger as its reference.
- A PMOS cascode gate at 0.54 V left the cascodes off. The vbcp diode is now 0.5/16.
- The phase margin was 46 degrees in hold and reset, where the OTA drives little more than its
  own output and the mirror pole near 2 MHz remains. A 1.5 pF MIM capacitor at the output brings
  it to 71 degrees or more.
- Two 0.42/20 NMOS in series did not converge at ss, 0 C. The vbcn stack uses 0.5/16 devices. The
  models accept at most L = 20 um.
- Bias wake-up took 41 us while 200 nA slewed 5 pF of source gates. The vbp branch now carries
  400 nA, which gives 11 us.
- The OTA noise was 132 nV/rtHz at ff_hot, from the flicker noise of an nfet_01v8 mirror. An lvt
  mirror gives 120 nV/rtHz.

## Clock generator

- At L = 20 um the ss model bin of the slow PMOS fails BSIM4's parameter check. It is 15 um with a
  larger capacitor.
- pfet_01v8 at L = 0.15 um leaks about 30 nA per um at ff_hot. Every logic PMOS and driver of
  pbp_clkgen is pfet_01v8_hvt.

## Gain read from the whole output waveform

The gain bench took the 1.36 kHz component of the continuous output over whole input periods.
The output of the last integrator is valid only at the end of phase 2, and in between it dips
while it charges CF of the first integrator and the next stage. The Fourier integral therefore
read 0.17 dB lower than the valid samples at tt, and a single-period window, which starts and
stops inside a clock period, swung by about 0.35 dB from one input period to the next. The gain
and THD benches now fit the fundamental and its harmonics to the valid samples, 0.2 us before
each rising clk edge, over whole input periods.

## Layout of biquad 1

- The first layout drew the OTA's M3, M4 and M5 with 5 um fingers where the schematic has 1 um
  ones. The kit's models are binned on finger width, so a 5/11 PMOS finger carried less than
  half the current of five 1 um fingers. The folded nodes of OTA A sat at 42 mV, and biquad 1
  read -15.8 dB instead of +6.95 dB. LVS compares only the total width, so it matched. Every
  finger now equals the schematic's W/nf.
- Magic's `load` reopened the cell of an earlier run from the output folder and painted over
  it, which showed as metal 1 spacing errors that the script did not draw. Each script now
  draws in its own work folder, build/layout/CELL, which it empties first.
- Neighbouring array columns coupled each summing node to the other integrator's output (a_vg
  to out 36 fF, b_vg to va 54 fF). Every other column is now mirrored and the summing nets take
  the top channel tracks above vss, which brings both under 3 fF. The mirrored metal 5 risers
  then needed the column pitch to grow from 7.2 to 7.9 um.
- A bus that stopped short of the second compensation capacitor left its bottom plate open.
  LVS found it, and the bus now runs on to both capacitors.

## Cross corners

- The clock generator deck, with the kit cells of pbp_ctrl at transistor level and reltol=1e-4,
  chgtol=1e-17 and a 20 ns maximum step, had not finished after 30 minutes at two crossings once
  the project's settings changed from gear to KLU and the trapezoidal rule. `make crossings` runs
  it through a configuration of its own with gear integration, where it takes about 8 minutes.
- That deck does not include pbp_ctrl itself, so `make crossings` runs a copy that adds the
  synthesised netlist.
- At ff, 70 C, 1.98 V with high R and C, the slowest integrating loop (A of biquad 2) crosses at
  250.5 kHz, below the 300 kHz that the plan gives the OTA at ss_cold, because the high MIM
  capacitance loads it. Its phase still settles with about 15 time constants and the whole
  filter reads +0.015 dB there, so the OTA was not changed. The item stands in signoff/pending.
- `signoff sim CONFIG gain --corner X` also runs the eight samples of the gain_mismatch row unless
  `--samples 0` is given. The scripts pass it for single runs.
- With the capacitor banks in, loop A of biquad 2 crosses at 181.5 kHz at code 3 at ff_hot_rchigh.
  Three attempts (OTA and bias generator, Attempts at the crossover) raised the OTA current by 25% through pbp_bias and
  then cut C1 to 0.52 pF and to 0.74 pF. The current alone gave 219.9 kHz. Below about 0.72 pF of
  C1 OTA A of biquad 2 loses its phase margin in hold and reset at the cold crossings (57.1
  degrees at 0.52 pF), and at 0.74 pF the loop stays at 286.1 kHz. No attempt was kept, and the
  item stays pending.

## Real-number model in Verilator

- Verilator 5.046 stopped with an internal error (V3Number.h:198) on the model's run of
  assignments from the parameter table into the capacitor arrays, which its loop-rolling pass
  folds into a loop. The model now reads each parameter through a small function, which builds.
- Its `$sscanf` returns -1 at the end of a string instead of the count of items read, so a line
  of the parameter file could not be checked that way. The model splits each line by hand and
  stops with `$fatal` on an unknown, missing, repeated or garbled name or value.
- In the OTA's DC sweep under `ngbehavior=hsa` every point falls back to gmin stepping, about
  40 ms each, so the sweep uses 5 mV steps and the output range is read to a few millivolts.

## Place and route of pbp_ctrl

- With the stock clock-tree arguments, the tree builder added a dummy load with an unconnected
  output. The flow's final image step then stopped with GUI-0111 and never exited. The flow now
  builds the tree with `-dont_use_dummy_load`, and the flow script fails a flow that runs past
  20 minutes.
- A 40 um die left no room for the platform's met5 power straps (PDN-0185), so the die is 50 um.

## CPU time taken among other jobs

The 10 ms transient with biquad 1 extracted first measured 769 s of CPU, 2.6 times the budget,
and the item was listed as missed. The same deck, with the same time points and iterations, took
246 s with only one other simulation on the machine. The first figure had been taken while other
simulations of the project kept most cores busy, which slows each job by far more than its share.
CPU times in doc/runtime.md now state the load under which they were taken.

## Agreement run at the wrong trtol

The first agreement run at tt took longer than the gain bench and was stopped after 5 minutes of
CPU in its transistor run. The model's block runs, made first in the same folder, had rewritten
.spiceinit without `set xtrtol=7`, so ngspice ran the whole-filter deck at trtol 1, which is 1.7
times slower and reads 0.026 dB higher (doc/runtime.md, runs B and D). The bench now writes its
own .spiceinit again just before the transistor run, and its gain at tt then matched the gain
bench (+0.007 dB).

## Figure names replaced in the README

The README of the landing that added the datasheet read "-40.8" where it meant "THD" in three
places and "$1.69K_ROOT" for "$PDK_ROOT". Its results had been filled in by replacing figure
labels with their values from the sign-off run, and the replacement ran over the whole text
rather than the table cells, so every "THD" became the THD figure (-40.8 dB) and the "PD" of
"$PDK_ROOT" became the power-down figure (1.69 nA). The text was repaired by hand. The README's
figures are now typed into their table, and the datasheet, which is generated, takes its
figures from the run's records by row name.

## Bank plates coupled in the first drawing of the banks

The first drawing of biquad 1 with its banks passed DRC, LVS and its code-0 row, but at codes 1 to
3 the whole filter with the extracted biquad 1 read 0.45 to 0.76 dB below the model (tune bench,
tt), while the schematic agreed within 0.03 dB. A bank's top plate sits on its summing node while
the bank is engaged and on its OTA output while it is not, so any capacitance between a bank plate
and another signal net becomes an integrating or coupling error at some code. The extraction held
up to 60 fF between neighbouring bank columns and 39.5 fF from a bank of CA to a bank of CB, an
unswitched path from OTA A's output into B's summing node at codes 1 and 2. The fix puts vss
shields between every pair of summing or bank-plate tracks, trunks, buses and column straps
(doc/layout.md), which brought every pair under 1.3 fF and the difference from the model to
0.153 dB at worst. `scripts/bank_coupling.py` prints the coupling of every bank plate from an
extracted netlist.

## The first bank drawing put bank tracks beside the outputs

Before that, the bank plate tracks ran beside va and out, which added about 30 fF to each bank and
took biquad 1's code-0 gain error to -0.39 dB at tt and -0.47 dB at ff_hot, inside the 0.5 dB bar
with almost no margin. The bank plate tracks were moved among the summing nets.

## The planted code fault made the logic bench stop instead of fail

In the first sign-off run with the code logic, the planted fault in which a code change while
running never raises rst was not caught. The RTL bench counted a code change only when rst rose
after it, so under the fault it counted none, and benches/logic.py stopped with an error on a bench
that made no code change. signoff takes a crash as no catch. The bench now counts every change of
fsel that the register has still to take as a code change, and fails each change after which rst
is still low past the third gated clk edge. On a patched copy the bench then reports 25,859
failures and exits normally, and the clean design reports none.

## Layout of the biquads

- In the drawing of biquad 1 before the shared script, fa and fb of each OTA ran on neighbouring metal 3 tracks
  over about 140 µm and coupled 35 fF to each other. They move in antiphase, so each saw about
  133 fF, and their other neighbours differed (vdd 34.3 against 7.5 fF, vbp 3.2 against
  29.6 fF). Their tracks now lie between vss guard tracks, one of them between the two legs and
  joined to a metal 4 vss line between their jumpers. Magic's extraction then gives 1.23 fF
  from fa to fb, and vdd 7.95 against 7.40 fF, vbp 3.18 against 3.45 fF.
- A phase track beside the switched plate of CF coupled 23 fF to it over the switch row. The
  phases and resets now take the lowest tracks of the switch row's channel, under a vss guard.
- The gate stub of p1_b ran 1.05 µm from the drain stub of a_vg, and a_vg saw 0.57 fF from
  p1_b and b_vg 0.69 fF from p2_b, with pair imbalances of 0.36 and 0.43 fF. A second tap at the
  top right of every switch finger's ring now puts a static stub between the gate stub and the
  stub on either side, which brought both under 0.3 fF and their imbalances under 0.07 fF.
- The phase tracks then still crossed the trunks of cf_l, cc_l, ci_l and cq_l, whose trunks
  came first in alphabetical order, and each crossing of a plate's trunk cost about 0.07 fF
  (cf_l to p1d 0.418 fF, cc_l 0.393 fF). The phases and resets now take the trunks nearest
  the rows, so their tracks end before any other trunk.
- A phase track began at its first gate, so it crossed the stubs between that gate's n and p
  finger, which its inverse's track did not reach. The plate of the first gate of each phase
  saw 0.11 to 0.20 fF more from one line of the pair than from the other (cf_l 0.350 against
  0.164 fF from p1d and p1d_b). Every phase track now starts at the left end of the row, and the
  largest imbalance is 0.068 fF.
- The script's own summary of the extraction dropped every capacitor to the substrate, because
  ext2spice ends those lines with a comment ("$ **FLOATING") that the pattern did not allow. The
  printed totals of fa and fb lacked about 80 fF each. The pattern now takes the comment.

## Whole filter with every leaf drawn

- The first sign-off with both biquads, the clock generator and the bias generator extracted
  (CI run of commit b623eb3) missed tune_agreement at ss_cold: the transistors read 0.727 dB
  above the model at code 3 and 0.623 dB at code 2, against 0.5 dB, where biquad 2 as a
  schematic had read 0.070 dB at code 3. The drawn biquad 2 carries 547 and 639 fF of wiring on
  its summing nodes and 1,240 and 1,735 fF on its OTA outputs, mostly to the vss shields, so its
  loops cross lower (212 kHz at code 0 and 148 kHz at code 3 at tt in the stability bench) and
  the gain peaks where the OTAs are slowest and the centre frequency highest. biquad 2 alone
  shows the same at ss_cold (+0.403 dB of gain error, +0.241 dB as a schematic). The row stands
  in signoff/pending until the compact drawing shortens these nets or a faster OTA is adopted.
  Runs of biquad 2 alone at ss_cold (`signoff sim signoff/biquad2.toml biquad2 --corner ss_cold`,
  then its deck by hand with one change each) show both causes at work:

  | Run of biquad 2 alone at ss_cold | Gain error (dB) |
  |---|---|
  | extracted, 100 nA reference (the design) | +0.403 |
  | extracted, 125 nA reference (25 % more current in every OTA) | +0.279 |
  | extracted, 150 nA reference | +0.209 |
  | extracted, every wiring capacitance of biquad 2 halved | +0.291 |
  | schematic | +0.241 |

  The supply row leaves room for about a third more OTA current (OTA and bias generator,
  Attempts at the crossover), which alone would not bring code 3 of the whole filter under
  0.5 dB, so the shorter nets of the compact drawing are needed as well.
- The planted fault bias_missing_iref_clamp removed M13 from the schematic of pbp_bias only. Once
  the bias generator was drawn, its extraction no longer matched the patched schematic, so the
  power-down bench gave no value and the fault went uncaught. The patch now removes M13 from the
  layout script too, and the fault's build redraws and re-extracts the cell.
- A planted logic fault in which a change of fsel never raises rst left the logic bench waiting
  for rst forever: the clock ran on, every check failed and printed, and the log grew past 12 GB
  before the run was stopped. The bench now waits at most five periods for rst after a change
  and prints only its first 200 failures, counting the rest, and the parser checks both.
- With the clock generator's merged extraction in its configuration, the planted open delay
  capacitor made the extraction step refuse the layout, so the fault's build failed, which is no
  catch. Merging leaves the clock generator's 60 single-finger devices as they are, so its
  benches now take Magic's extraction, which carries the fault into the non-overlap row.

