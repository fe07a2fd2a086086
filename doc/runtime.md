# Simulation time

A 10 ms whole-filter transient may take at most 5 minutes of CPU time on one thread, so that the
full sign-off run stays near 30 minutes on 8 cores. Every figure on this page except the section on the extracted
biquad 1 comes from the schematic at tt (xschem leaf netlists, estimated wire loads, MIM unit arrays), run with
`/usr/bin/time -v ngspice -b run.sp` on the deck that `signoff sim signoff/potbandpass.toml gain
--corner tt` writes, stretched where stated. CPU time is user time of the ngspice process.

## Settings of the whole-filter transients

| Setting | Where | Reason |
|---|---|---|
| pbp_ctrl runs event-driven (Icarus through d_cosim) | `build/ctrl/pbp_ctrl_cosim.spice`, included by the gain, THD, wake and supply decks | The kit cells at transistor level mis-clock in long runs and put their internal nodes into the matrix |
| KLU | `options = "klu"` in `[spice]` | Gives the same gain as the default solver (below) |
| Trapezoidal integration | ngspice default, gear dropped from `[spice]` | Gear was there only for the kit flip-flops. It needs more points than the trapezoidal rule (below) |
| Clock as a pulse with 10 ns edges | the decks | The 1 ns points on each edge were there only for the kit flip-flops |
| `set xtrtol=7` | `init` in `[spice]` | ngspice lowers trtol from 7 to 1 for the whole circuit whenever an XSPICE device is present. This keeps the value that every run without one uses |
| 1 µs maximum step | the decks (the tran step) | A 10 µs maximum step moved the gain (below) |

The .noise deck of the noise bench adds `.option sparse` after the header, because KLU breaks
.noise.

## Measured runs

Runs of the gain deck at tt on the settings above unless a row says otherwise. Each column of a
row comes from the same run. The machine ran other ngspice jobs of the project at the same time
(load average 2 to 11 on 8 cores), which raises the CPU time of each job.

| Run | Settings, if not those above | Simulated | CPU (s) | Time points, accepted and rejected | Gain at 1.36 kHz (dB) |
|---|---|---|---|---|---|
| A | none, with one other job on the machine (load average 2) | 10 ms | 351 | 79,976 and 13,891 | -0.177 |
| A2 | none, twice, load average 5 | 10 ms | 419, 419 | 79,976 and 13,891 | -0.177 |
| B | none, run by `signoff sim` (CPU of the whole command) | 8.95 ms | 372 | 71,607 accepted | -0.1845 |
| C | default solver in place of KLU | 8.95 ms | 363 | 71,613 and 12,398 | -0.1845 |
| D | trtol 1 (`set xtrtol=1`, as ngspice chooses) | 8.95 ms | 613 | 131,492 and 36,998 | -0.1547 |
| E | 10 µs maximum step | 8.95 ms | 398 | 67,995 and 12,381 | -0.1733 |
| F | xtrtol 15 | 8.95 ms | 303 | 55,147 and 4,971 | -0.3230 |
| G | xtrtol 30 | 8.95 ms | 268 | 47,631 and 2,670 | -0.2163 |
| H | xtrtol 30, 10 µs maximum step | 8.95 ms | 255 | 43,259 and 2,685 | -0.3664 |

The gain in this table is the 1.36 kHz Fourier component of the continuous v(out) over the last
two input periods, divided by that of v(in). The gain bench's own figure samples v(out) at the end
of each phase instead, and reads about 0.17 dB higher (run B: -0.0099 dB), and the comparisons
below hold in both. Measured that way, trtol 1 reads 0.026 dB above trtol 7 (runs B and D) and the
10 µs maximum step 0.013 dB above the 1 µs one (runs B and E).

Run A took 351 s of CPU time (6 min 0 s of wall time) for 10 ms on the schematic, with 79,976
accepted time points, about 160 in each clock period, and rst released once at 0.2 ms. Its gain is
taken over the last two input periods before 10 ms. The measurement of record, with biquad 1
extracted and less load on the machine, is run X below. Two runs of the same deck with more jobs on the machine (A2) took the same time points and
419 s each. With ngspice's own trtol of 1 (run D) the deck takes 613 s for 8.95 ms at the load of
runs A2, so the settings above cut the CPU time by about 40 % and the time points by 45 % (run D)
to 55 % (the 176,000 of the event-driven runs made before this change).

Most time points of a clock period fall within 1 µs of its two edges: the clock edge, the gated
clock into pbp_clkgen, the phase edges and the charge transfer. Of run A's 357 s of analysis
time, 242 s went to loading the device models into the matrix and 42 s to factoring it.

The same 0.6 ms run, repeated on this machine at two different times with identical iteration
counts, took 11.8 s and 15.8 s, so a CPU figure taken among other jobs can be a third off. No
run was made on a machine with no other job.

Over the last eight input periods of every 8.95 ms run the gain of a single period still swings
by about 0.35 dB, the two poles beating against the input (from -0.19 to +0.19 dB in the Fourier
measure of run B, from -0.01 to +0.33 dB in the bench's sampled measure of the gain run at tt
below). Settings are therefore compared on runs of equal length, where the swing is the same in
each.

The first cut took 878 s of CPU time and 113,240 time points for 10 ms, with the kit cells of
pbp_ctrl at transistor level, gear integration and the 1 ns clock points.

## With biquad 1 extracted

Every whole-filter bench now simulates the extracted layout of biquad 1, which has one transistor
for each finger (130 in place of the schematic's 56, dummies included), the dummy capacitor ring
and the wiring capacitance.

| Run | Deck | Machine | Simulated | CPU (s) | Time points, accepted and rejected | Iterations | Gain at 1.36 kHz (dB) |
|---|---|---|---|---|---|---|---|
| X | gain stimulus on the cells of `signoff sim ... supply --corner tt`, stretched to 10 ms | one other ngspice job beside it, load average 1.7 to 2.7 | 10 ms | 245.8 | 80,801 and 18,692 | 418,411 | +0.0043 |
| X2 | X, fingers of each device merged into one instance (below) | beside run X | 10 ms | 182.2 | 80,881 and 18,716 | 418,782 | +0.0044 |
| Y | the gain deck of `make corners`, stretched to 10 ms | other jobs of the project beside it, load average 2 to 7 | 10 ms | 769 | 80,801 and 18,692 | 418,589 | +0.0043 |

Run X is the measurement of record: 245.8 s of CPU time (4 min 9 s of wall time) for a 10 ms
transient at tt with biquad 1 extracted, inside the 5 minute budget. It released rst once at
0.200 ms, and the 1.36 kHz component of the output changed by 0.0048 dB between its last two
periods. Its gain is the bench's sampled measure over the last two input periods before 10 ms.
Matrix loading took 178 s of its 248 s of analysis time.

Run Y repeats the same circuit with the same time points and iterations, and took three times the
CPU time. It ran among other simulations of the project, so the CPU time of a job on this machine
depends strongly on what runs beside it, and a figure taken among other jobs is an upper bound.

Run X2 merges the parallel fingers of each transistor of the extracted biquad 1 into one instance
with the summed width and junction areas (55 instances in place of 130), keeping every wiring
capacitance. It cut the CPU time by a quarter and moved the gain by 0.0001 dB. It was adopted
later, with the unit capacitors merged too (Merged extractions, below).

## With the capacitor banks

The banks add 14 transmission gates to the extracted biquad 1 and 12 to the schematic biquad 2,
and the redrawn array of biquad 1 holds 905 unit capacitors (459 of them in use, the rest dummies)
against 651 before. The whole filter then holds 253 MOS. The runs below take the deck that
`signoff sim signoff/potbandpass.toml gain --corner tt --samples 0` wrote, with biquad 1 extracted
from the drawing with its banks (before the shields between the bank plates), stretched to 10 ms
and run with `/usr/bin/time -v ngspice -b run.sp` and the .spiceinit of that run.

| Run | Settings, if not those above | Machine | Simulated | CPU (s) | Time points | Gain at 1.36 kHz (dB) |
|---|---|---|---|---|---|---|
| Z1 | none | one other ngspice job beside it, load average 2 | 10 ms | 301.4 | 80,959 | -0.0478 |
| Z2 | none | one other job and a layout run beside it, load average 2 | 10 ms | 319.7 | 80,959 | -0.0478 |
| Z3 | `.option bypass=1` | as Z1 | 10 ms | 296.2 | 80,942 | -0.0645 |
| Z4 | none, on the drawing with the shields between the bank plates | no other job, load average 1.0 | 10 ms | 377.3 | 80,613 | -0.0462 |

The gain is the bench's sampled measure over the last two input periods before 10 ms. With the
banks in, a 10 ms transient sits at or above the 300 s budget, about a fifth above run X, as the
plan's estimate of 0.85 s per MOS predicted. Run Z4 took 377 s on an idle machine, but the machine
itself was slow at the time: 1 ms of the deck of runs Z1 to Z3 took 39.5 s just after run Z4 and
35.4 s a minute later, against 35.1 s when run Z1 was made, and 1 ms of the deck of run Z4 took
34.4 s beside it. The shields add no element to the extracted netlist (703 capacitors against
723) and leave the time points as they were, so they do not slow the transient. The budget is
therefore not met with certainty, and the item stands in signoff/pending. Device bypass (run Z3) saved 2 % and moved the gain by
0.017 dB, so it was dropped. On 1 ms of the same deck, leaving out the 444 dummy units of the array
(both plates on vss) saved 6 % of the CPU time (35.7 s against 38.0 s), so a compacter array would
also be a faster one.

### Merged extractions

Both biquads and the bias generator are now simulated from their extractions with the parallel
devices merged (`make merged`, `scripts/merge_fingers.py`). The clock generator has one finger
for each device, so merging leaves its 60 transistors as they are, and its benches take Magic's
extraction. Fingers of one transistor with equal width become
one instance with nf set to their count and the summed width, junction areas and perimeters.
Unit capacitors between the same two nets become one instance with m and mf set to their count.
Shorted dummies are dropped, and every wiring capacitance is kept. For biquad 1 this leaves 95
instances in place of 1,067 devices (460 shorted dummy units dropped). Each configuration signs
off the merged netlist through its `extracted` key, so LVS compares it with the schematic and
the pex check compares its capacitance with Magic's.

| Run | Biquad 1 | Simulated | CPU (s) | Time points |
|---|---|---|---|---|
| W1 | Magic's extraction | 1 ms | 56.5 | 8,013 written |
| W2 | merged | 1 ms | 39.4 | 8,034 written |

Both runs take the deck that `signoff sim signoff/potbandpass.toml gain --corner tt` wrote with
biquad 1 extracted and the other leaves as schematics, cut to 1 ms, and ran side by side with
two other ngspice jobs on the machine. The merged netlist saved 30 % of the CPU time. At the end
of each of the last 34 clock periods, where the gain bench samples, v(out) of the two runs
differs by at most 6.5 µV on a 32.6 mV swing. The merged netlist is not exact at every corner,
though. biquad 2 alone read +0.403 dB of gain error at ss_cold on its merged extraction and
+0.457 dB on Magic's (Layout of the drawn leaves, Gain of each biquad alone), 0.054 dB apart,
and the bias generator gives about 1 % more current at ss with its merged instances. The kit's
model sees an instance of nf fingers slightly differently from the same fingers apart.

### CI with the banks

`.ci/run` on a clean clone of commit 503f966, with an empty HOME and no other simulation on the
machine (8 cores), timed with `/usr/bin/time -v`, took 35.4 minutes of wall time and 12,465 s
(208 minutes) of user and system CPU time. It ended in SIGNOFF FAIL for one planted fault, which
the bench did not yet count as a failure (doc/failures.md), so the run was repeated on the
corrected bench. The spec check of `signoff run signoff/potbandpass.toml` took 1499 s of wall
time and the faults 289 s. On a machine with 2 cores the same work needs about 104 minutes, the
CPU time divided by two, inside CI's 2 hours only if each job there runs no slower than here.

The repeated run, on a clean clone of commit 0d7b0e3 in the same way, exited 0 with SIGNOFF PASS
for biquad 1 and SIGNOFF OPEN for the whole filter (the known miss logic_en_high open, every
planted fault caught). It took 33.5 minutes of wall time and 11,747 s (196 minutes) of CPU time,
so about 98 minutes on 2 cores. The spec check took 1417 s and the faults 290 s.

## With every leaf drawn

Every whole-filter bench now simulates biquad 1, biquad 2, the clock generator and the bias
generator extracted (233 transistors in all, with 1,605 wiring capacitors).
The table gives the CPU time of `signoff sim CONFIG BENCH --corner tt --samples 0`, the whole
command, for one run of each bench at tt, run with three or four other simulations on the
machine. The figures are those of the extracted leaves, before the compact biquad drawing.

| Configuration | Bench | Runs in a sign-off | Simulated | CPU at tt (s) | Figure at tt |
|---|---|---|---|---|---|
| potbandpass | gain | 3 corners and 8 mismatch samples | 8.95 ms | 421 | gain_db +0.0391 |
| potbandpass | thd | tt | 8.95 ms | 385 | thd_db -40.38 (stretch row, missed as expected) |
| potbandpass | tune | codes 1 to 3 at 3 corners | code 1: 6.38 ms, with the model | 315 | code 1: tune_gain -0.0477 dB, tune_agreement 0.026 dB |
| potbandpass | retune | 3 corners | 7.5 ms | 318 | retune_settle 0.0768 ms |
| potbandpass | agreement | 3 corners, the 12 ms skirt run at tt only | the gain deck and 12 ms, with the model | 876 | gain_error 0.0192 dB, 600 Hz 0.0645 dB, 3 kHz 0.0034 dB |
| potbandpass | wake | 3 corners | 3.5 ms | 152 | wake_bias 13.85 µs, wake_output 0.0268 ms |
| potbandpass | supply | 3 corners | 1.55 ms | 89 | supply 9.19 µA |
| potbandpass | ctrl_sequence | 3 corners | 0.32 ms, kit cells at transistor level | 405 | pulse_errors 0 |
| potbandpass | stability | 3 corners | AC, codes 0 and 3 | 100 | pm_deg 75.5, ugbw_khz 212 |
| potbandpass | noise | 4 codes at 3 corners | AC and .noise | 4 | code 3: 81.09 µV |
| biquad1 | biquad1 | 3 corners | 8.7 ms | 181 | biquad1_gain -0.0837 dB |
| biquad2 | biquad2 | 3 corners | 8.7 ms | 176 | biquad2_gain +0.0371 dB |
| clkgen | clkgen | 3 corners | 10 periods | 76 | clkgen_nonoverlap 160.0 ns |

The biquad benches took about 7 minutes each at tt on Magic's own extraction of biquad 1 and now
take 3. A 10 ms transient of the gain deck at tt with every leaf extracted took 424 s of CPU time
(run V1, the deck of `signoff sim ... gain --corner tt --samples 0` stretched to 10 ms, beside
one other simulation and three jobs of the project's other work), against the 5-minute budget.
In 1 ms of that deck the matrix load, the evaluation of the 233 transistors, took 23.0 s of
35.2 s, over 8,688 accepted and 1,695 rejected time points with 39,214 iterations. About 100 of
the 176 time points of each clock period fall within 50 ns of a clock edge, where the phases and
the event-driven logic switch. The same 1 ms with the clock generator as a schematic took 39.5 s,
so the drawn clock generator costs no time. The runtime_10ms row stays open with these figures.

### CI with every leaf drawn

`.ci/run` on a clean clone of commit b623eb3, with an empty HOME and no other job on the machine
(8 cores), timed with `/usr/bin/time -v`, took 39.0 minutes of wall time and 13,902 s (232
minutes) of user and system CPU time. The leaves' configurations ran beside the whole filter's
and ended in SIGNOFF PASS for biquad1, biquad2, clkgen and bias, and SIGNOFF OPEN for top, with
their spec checks taking 802 s (biquad1), 844 s (biquad2), 393 s (clkgen) and 12 s (bias) of
wall time. The whole filter's spec check took 1,829 s and its faults 357 s, one after the other,
so the faults, which run on one core at a time, add six minutes after every other job has ended.
On a machine with 2 cores the same work needs about 116 minutes, inside CI's 2 hours only if each
job there runs no slower than here. The run ended in SIGNOFF FAIL for the whole filter, on the
tune_agreement row at ss_cold and on a planted fault that the drawn bias generator had
outrun (Design failures, Whole filter with every leaf drawn), and the 30-minute aim stands open
in signoff/pending.

The repeated run, on a clean clone of commit 89e073e with the row listed and the fault's patch
mended, exited 0 with SIGNOFF PASS for the four leaves, SIGNOFF OPEN for top and SIGNOFF OPEN
for the whole filter (tune_agreement and logic_en_high open, 6 of 6 planted faults caught). It
took 37.9 minutes of wall time and 13,301 s of CPU time, with three single-core runs of biquad 2
of its own beside it for a few minutes. The whole filter's spec check took 1,746 s and its
faults 382 s.

The output of every gain, tune and retune run of that CI run was read once, input period by
input period (the amplitude of v(out) at the end of each clock period), with a short script run
by hand on the records, which the project does not keep. Each of the 11 gain runs (three corners
and eight mismatch samples) and the 9 tune runs builds from 10 to 17 mV in its first period to
99.4 to 108.6 mV in its last, with no period below half of an earlier one, and rst falls once,
0.20 ms (gain) or 0.22 ms (tune) after the start, and never rises again. None restarts. Each of
the 3 retune runs releases at 0.22 ms, raises rst once at 2.06 ms after the code change and
releases it at 2.24 ms, and its output then falls to about 1 mV of rejected tone.

## What was tried and dropped

Shorter runs of 2 ms, each from the deck of the first event-driven run, compare the clock edges,
trtol and the integration method. Their gain is not measured, since 2 ms does not settle.

| Run | Clock edges | trtol | Method | CPU (s) | Time points, accepted and rejected |
|---|---|---|---|---|---|
| J | 1 ns points | 1 (ngspice's choice with XSPICE) | trapezoidal | 141 | 36,296 and 7,829 |
| K | 1 ns points | 7 | trapezoidal | 91 | 23,711 and 2,631 |
| L | 10 ns pulse | 7 | trapezoidal | 74 | 15,759 and 2,669 |
| M | 10 ns pulse | 7 | gear | 81 | 18,440 and 4,900 |

- The 1 ns points on the clock edges were dropped. The event-driven logic reads the clock through
  its input bridge and needs no time point on the edge, and without them the time points fell by a
  third (runs K and L).
- Gear integration was dropped. It needs 17 % more accepted and 84 % more rejected time points
  than the trapezoidal rule (runs L and M).
- trtol is kept at 7 with `set xtrtol=7`. ngspice lowers it to 1 for any circuit with an XSPICE
  device, which costs 1.6 times the CPU time (runs B and D, J and K). The gain at trtol 7 reads
  0.025 to 0.034 dB lower than at trtol 1 in each of the last eight periods, 0.030 dB over the
  last two. That is 3 % of the specification's 1 dB window, and 7 is the value that every run
  without an XSPICE device uses, the first cut's included.
- A larger trtol was dropped. At 15 and 30 the gain moved by 0.14 and 0.03 dB, not in step with
  the setting (runs F and G).
- A 10 µs maximum step was dropped. It saved 5 % of the time points and moved the gain by 0.011 dB
  (runs B and E).
- Shorter delays in the event chain of pbp_ctrl, with every digital delay lumped into 100 ps, left
  the accepted time points unchanged (14,854 against 14,855 in 2 ms), so the delays stay those of
  the Liberty.

- Looser convergence tolerances were dropped. On 2 ms of the extracted deck, vntol=1e-5 and
  abstol=1e-11 took 80,996 iterations and 218 s of CPU time against 82,716 and 223 s with the
  defaults, run side by side with a sign-off run on the machine.

## KLU against the default solver

Run C repeats run B with the default solver. Both take the same time points and give the same
gain to the fourth decimal (-0.1845 dB), so KLU is kept. Run side by side for 1.5 ms, KLU took
52.0 s of CPU time and the default solver 60.9 s. The .noise deck of the noise bench keeps the
default solver.

## Benches on these settings

CPU time of `signoff sim signoff/potbandpass.toml BENCH --corner C --samples 0 --schematic`, the
whole command, with other jobs on the machine. Each run released rst once and never set it again.

| Bench | Corner | Simulated | CPU (s) | Figure |
|---|---|---|---|---|
| gain | tt | 8.95 ms | 350 | gain_db -0.0099 |
| gain | ss_cold | 8.95 ms | 290 | gain_db +0.1469 |
| gain | ff_hot | 8.95 ms | 287 | gain_db -0.0033 |
| thd | tt | 8.95 ms | 388 | thd_db -40.83 (stretch row, missed as expected) |
| wake | tt | 3.5 ms | 160 | bias_settle_us 9.92, out_settle_ms 0.027 |
| supply | tt | 1.55 ms | 96 | idd_ua 9.04 |
| powerdown | tt | 0.55 ms | 63 | idd_na 0.457 (kit cells of pbp_ctrl at transistor level) |
| ctrl_sequence | tt | 0.28 ms | 424 | see Control logic and clock generator |
| ctrl_sequence | ss_cold | 0.28 ms | 224 | |
| ctrl_sequence | ff_hot | 0.28 ms | 278 | |

## Runs in a sign-off run

The gain bench runs 11 times in a full sign-off run: once at each of the three corners and once
for each of the eight mismatch samples, which run at tt only. The agreement bench runs the gain
deck once more at each corner beside the model, and the wake bench runs at each corner. The THD,
supply and power-down benches run at the one corner that their rows name. The planted bias fault
runs the power-down bench once more, and the model and logic faults their own benches. The
ctrl_sequence bench has no row, so the sign-off run leaves it out, and `make corners` runs it at
every corner (doc/corners.md). Every whole-filter run holds the extracted biquad 1. `signoff run
signoff/biquad1.toml` runs its own bench at the three corners, with DRC, LVS, extraction and the
planted layout fault.

The whole CI run below was timed with `/usr/bin/time -v bash .ci/run` on a clean clone on this
machine (8 cores), with no other simulation running. User and system time include every child
process that the run waited for: the build, pytest, both sign-off runs and all their simulations.

| Figure | Value |
|---|---|
| Whole CI run, wall time | 940 s (15.7 min), exit 0, SIGNOFF PASS for both configurations |
| Whole CI run, CPU time (user and system) | 4877 s (81 min) |
| Of which the spec check of `signoff run signoff/potbandpass.toml` | 707 s of wall time |
| Of which the planted faults of both configurations | 51 s of wall time |

On a machine with 2 cores the same work needs about 41 minutes, the CPU time divided by two,
inside CI's 2 hours even if each job there ran 2.5 times slower than here. An earlier CI run of the
same benches without the model, agreement, logic and flow benches took 2321 s of wall time on
8 cores among other jobs of the project, which shows how much the load on the machine moves these
figures.
