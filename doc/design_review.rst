Design review
=============

The plan of potbandpass was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case, and the plan was
changed before the circuits were drawn. The last column names the test or run that covers the
finding in this repository today. Where that run is not built yet, the row says so and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - Every integrator scaled to 0 dB peak gain at 40 pF. The first integrator's switched input
       capacitor then equals its damping capacitor, and the crossing-point measure alone gives
       92 to 96 uV, above the 60 uV limit.
     - high
     - The three internal integrators are scaled to +10 dB peak gain and the output to 0 dB at
       1.36 kHz. The 300 mV THD stretch row is expected to miss, because the internal nodes would
       need about 1 V of swing.
     - ``make capplan TOTAL=40p`` prints the in-band noise at 27 C and at 70 C with low MIM
       density. The noise bench at every corner.
   * - DR2
     - The noise budget was set at typical, but the row holds at ff_hot, where 343 K and the low
       MIM density raise the kT/C part by 15%.
     - high
     - Noise budgets are stated at ff_hot (49 uV measure plus 30 uV OTAs, 57.5 uV in all).
     - The noise bench at ff_hot.
   * - DR3
     - The noise command, fed the planner's nominal capacitors, reads the kT/C part 7% low at
       ff_hot and could pass where the corner's own estimate fails.
     - medium
     - The noise bench measures the capacitors of the corner in ngspice and takes kT from the
       corner temperature.
     - The pytest case on the low-MIM plan (kT/C part up by 1/sqrt(0.873) = 1.070). The noise
       bench at ff_hot.
   * - DR4
     - Rounding every capacitor to whole units moves the 1.36 kHz gain by up to 0.9 dB.
     - medium
     - The planner searches the unit counts of the integrating capacitors (plus or minus 4 units)
       for the smallest quantised error at 1.36 kHz and both band edges, with a 0.05 dB target at
       the centre.
     - ``make capplan`` prints the quantised error. The pytest case on the search. The gain rows.
   * - DR5
     - Power-down at ff, 1.98 V, 70 C. A controller of five or six flip-flops and its gates leaks
       11 to 28 nA against a 15 nA share.
     - medium
     - pbp_ctrl gets 30 nA and at most six flip-flops, and the OTAs' share falls to 30 nA.
     - The powerdown bench at ff_hot, which prints each block's current beside the total.

Review of the first circuit
---------------------------

The first circuit that landed was cloned on its own and its sign-off run repeated whole. Its
netlists, benches and waveforms were read, and the planner's response was recomputed from the
committed unit counts with an independent z-domain model, which agrees to the third decimal at
600 Hz, 1.36 kHz and 3 kHz.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The filter restarts in long runs. The output envelope of the gain bench collapses to vcm
       and rebuilds at ss_cold, at ff_hot and in mismatch samples 1, 3 and 6. A 1 ms run of
       pbp_ctrl beside pbp_clkgen takes falling edges under every ngspice setting short of
       reltol=1e-4, chgtol=1e-17 and a 20 ns maximum step.
     - high
     - Whole-filter transients run the synthesised pbp_ctrl event-driven in Icarus through
       d_cosim, with bridges only at its own pins. The kit cells stay at transistor level in the
       power-down bench and in the short ctrl_sequence bench at the tight settings.
     - Every gain, THD and wake run fails if rst rises after its release (``benches/measure.py``
       and its tests). The ctrl_sequence bench at every corner.
   * - R2
     - A restart can pass the gain row: ss_cold restarted and still read +0.01 dB.
     - high
     - The gain and THD measurements fail a run with a restart, and one whose 1.36 kHz component
       moves by more than 0.1 dB between its last two periods.
     - Known-answer tests in ``tests/test_measure.py``: a clean record passes, a restarted,
       growing, decaying or collapsed record fails.
   * - R3
     - A 10 ms whole-filter transient takes 878 s of CPU against the 300 s budget.
     - medium
     - Event-driven logic, KLU, the trapezoidal rule, plain clock edges and ``xtrtol=7``, each
       measured in ``doc/runtime.md``.
     - ``doc/runtime.md``, with the run of each figure. A 10 ms transient at tt with biquad 1
       extracted took 246 s of CPU with one other simulation on the machine (run X).
   * - R4
     - The stability bench copied the biquad's switch network by hand, so a change to the biquad
       would leave the phase margin measured on an old circuit.
     - medium
     - ``pbp_biquad_core`` brings out the OTAs' inverting inputs as ports. The biquads tie them
       to their summing nodes and the stability bench opens them for its probes, so both use one
       netlist. For the drawn biquad 1 the bench opens the same inputs in the extracted netlist
       that signoff supplies.
     - The stability row at every corner, biquad 1 extracted (``tests/test_stability.py`` for
       the opening of the extracted netlist).
   * - R5
     - ``doc/runtime.md`` counted 27 gain runs in a sign-off run where there are 11.
     - low
     - The record is corrected.
     - ``doc/runtime.md``.

Review of the programmable centre frequency
-------------------------------------------

The plan of the programmable centre frequency was reviewed in the same way before the banks were
built. The reviewer worked each code through the planner's own equations from the committed unit
counts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - P1
     - Exact poles with the switched capacitors fixed do not hold the centre gain once ω0T is
       large. Quantised, the gain at f_k is +0.04, +0.09, +0.24 and +0.50 dB at codes 0 to 3, and
       the largest internal swing at 100 mV rises to +10.55 dB.
     - high
     - The planner also takes whole units off CI1 through a bank where that brings a code's gain
       nearer 0 dB, and brings every code within 0.1 dB of 0 dB. It prints every code's counts,
       gain, centre error, rejections, internal peaks and noise.
     - ``tests/test_capplan.py``: every code within 0.1 dB at f_k, no internal peak more than
       0.1 dB above code 0's largest (+10.23 dB), +0.50 dB at code 3 with every CI1 unit kept.
       The tune_gain and tune_centre rows at every corner.
   * - P2
     - The 48 MOS of the bank switches raise the CPU time of a 10 ms transient, and separate
       agreement runs at each code would add 9 more transients.
     - medium
     - One tune bench runs the transistors and the model at each code and prints both figures.
       The time of a 10 ms transient is measured again with the banks in.
     - ``doc/runtime.md``, each figure with its run.
   * - P3
     - The retune row could not fail. With the input at vcm the quiescent output is the same at
       every code, so a code register that never loads after wake-up passes.
     - medium
     - The retune run wakes at code 3 with 100 mV at f_3 on the input and changes fsel to 0. A
       code that never loads leaves 100 mV on the output.
     - The retune_settle row at every corner, whose measurement fails a run in which the output
       never settles or rst does not rise and fall once after the change
       (``tests/test_measure.py``). The planted logic fault ctrl_code_loads_at_wake.
   * - P4
     - The drawn array keeps one capacitor part per column pair, so splitting CA1 and CB1 into
       four parts each grows biquad 1 by about four columns.
     - low
     - Two parts of one capacitor may share a part-filled column pair where the centroids hold.
     - pbp_biquad1.area_um2 of the biquad1 sign-off, before and after (``doc/layout.md``):
       111,134 µm² without banks, 122,662 µm² with them and with the shields between the bank
       plates.
   * - P5
     - The code register could load at the clock edge where rst falls, so a code arriving one
       period before the end of the count would switch a bank after the reset switches open.
     - low
     - Every load of the register restarts the count, so the banks switch only under reset.
     - The logic bench checks that no bank enable changes while rst is low or at the edge where it
       falls.

Repairs found at the review of the last landing
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Test or run that covers it
   * - The README read "-40.8" for "THD" in three places and "$1.69K_ROOT" for "$PDK_ROOT".
     - Repaired. ``doc/failures.md`` says how it happened.
     - Read in the README.
   * - The logic bench's check on the model could not fail: a model whose integrators never
       update passed it.
     - The bench drives a 1.36 kHz, 100 mV tone through the model and checks that the output
       carries no tone while pd or rst is high and carries it within 0.5 dB of the model's gain a
       few milliseconds after rst falls, for each offset of en, and the same at a code change.
     - The logic_bench row. ``doc/ctrl_clkgen.md`` names the broken model it was tried on.
   * - The agreement compared only at 1.36 kHz, where the response is flat, and measured the
       transistors and the model over different windows.
     - Both sides are measured over the same window, and the agreement bench also compares the
       response at 600 Hz and 3 kHz.
     - The model_agreement row, and the agreement_600 and agreement_3k rows of the project's own
       configuration at tt (at most 0.25 dB, the shift of a 1% error in the integrating
       capacitors).
   * - The reset test started only with en low. With en high from time 0 the counter and rst
       flip-flops stay unknown.
     - ``doc/ctrl_clkgen.md`` and the datasheet state that en must be low while vdd ramps. The
       reset test runs the en-high case too and prints its unknowns as a figure of its own.
     - The logic bench's en_high_unknowns figure, a listed known miss in ``signoff/pending``.
   * - The ctrl_sequence bench was not run by the sign-off because no row used it.
     - A row of the project's own configuration holds its count of missing or extra phase pulses
       and bank-enable mismatches to 0.
     - The ctrl_sequence row at every corner.
   * - The SPICE decks opened with summaries of what they measure.
     - Each deck keeps its title line. The figure definitions are in ``doc/benches.md``.
     - Read in the decks.
   * - Magic's antenna check reported 150 errors on 12 metal-3 nets of biquad 1.
     - ``make layout`` runs Magic's antenna check and fails on any error.
     - ``make layout`` in CI.
   * - CF's units sat 1.53 µm and CB's 0.54 µm off the array's centre, against the 1.4 µm stated.
     - ``make layout`` prints each capacitor part's centroid offset, and ``doc/layout.md`` states
       the printed figures.
     - ``make layout`` in CI.
   * - The mirror M10/M11 was drawn A then B, and the folding nodes carried unequal wiring.
     - The folding nodes are joined between the OTA's rows on mirrored tracks (97.7 and 98.7 fF).
       The mirror stays A then B, because two fingers each would move it into another model bin
       of the kit or double its gate capacitance; ``doc/layout.md`` gives the reason.
     - The biquad1 sign-off.
   * - Found while building: the first drawing of the banks let bank top plates couple to the
       summing nodes, the OTA outputs and each other (up to 60 fF), so at codes 1 to 3 the
       extracted filter read 0.45 to 0.76 dB below the model.
     - vss shields between every pair of summing or bank-plate tracks, straps and buses.
     - ``scripts/bank_coupling.py`` on the extracted netlist (``doc/layout.md``), and the
       tune_agreement row at every corner.
   * - ``doc/layout.md`` said the stability bench used the schematic biquad 1.
     - Corrected: it uses the extracted one.
     - Read in ``doc/layout.md``.

Review of the programmable centre frequency as built, and of the drawn macro
----------------------------------------------------------------------------

The landing with the capacitor banks was cloned on its own and its CI run whole, and the plan of
the drawn macro was reviewed against it. The findings below were fixed or, where a row says so,
stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - Q1
     - The logic bench never changed fsel near the edge where rst falls, so a register that loads
       at that edge passed it (0 failures in 406,644 checks).
     - high
     - The bench changes fsel at every clock period from the rise of rst to two periods past its
       fall, at four phase offsets (48 changes), and runs a 400-step random walk of fsel and en
       from a fixed seed against the same rules. A still fsel must end with rst low and the
       banks at fsel.
     - The logic_bench row. The planted fault ctrl_code_loads_at_release, in which the release
       takes priority over a load at the last count edge, gives 614 failures.
   * - Q2
     - The retune row passed a dead filter, an output that never engaged and a register that
       landed on code 1.
     - high
     - The measurement fails the run unless the tone before the change is at least 90 mV and the
       tone in the last millisecond lies within 3 dB of code 0's planned rejection of the
       3.85 kHz tone (39.7 dB, code 1 gives 31.1 dB).
     - Known-answer tests of the measurement with the five failing records
       (``tests/test_measure.py``). The retune_settle row at every corner (tt: 102.9 mV before the
       change, 39.78 dB after it).
   * - Q3
     - The en-high reset case counted the X pessimism of the simulator, not the real fault.
     - medium
     - The reset test enumerates in two-state logic every starting state of the 12 flip-flops at
       every code with en high: 128 of the 16,384 starts never pass through rst, because rst
       starts low with the register and its synchroniser already at fsel. These states equal
       normal running, so no change of the logic removes them, and en must be low while vdd
       ramps, as the datasheet states.
     - The logic_en_high row, a listed known miss in ``signoff/pending``.
   * - Q4
     - Biquad 1 grew to 122,662 µm² with the banks: single-finger transistor rows at 17 % cover,
       full-length channels of 27 and 28 tracks, and 320 of the array's 779 inner places left to
       dummies.
     - medium
     - One script draws both biquads from the planner's netlist. It is not compact yet: the OTAs
       are still rows of single fingers and each array part keeps its own columns, so biquad 1 is
       117,203 µm² and both are 250,094 µm² against the aims of 60,000 and 130,000 µm², with 40.8 %
       and 28.6 % inner dummies.
     - pbp_biquad1.area_um2 and pbp_biquad2.area_um2 of the biquad sign-offs. The biquad_compact
       item stays open in ``signoff/pending``.
   * - Q5
     - fa and fb of each OTA were matched in total only by a 35 fF coupling between them, with
       unequal other neighbours (vdd 34.3 against 7.5 fF).
     - medium
     - A vss track between fa and fb and vss on both outer sides. fa to fb is 1.234 fF in every
       OTA, vdd 7.95 against 7.40 fF and vbp 3.18 against 3.45 fF.
     - The couplings that ``make layout`` prints from each biquad's extraction, and the stability
       row.
   * - Q6
     - Phase lines coupled up to 0.69 fF into summing nodes, with pair imbalances up to 0.43 fF.
     - medium
     - The phases and resets run lowest under a vss guard and take the first trunks, each switch
       finger is tapped on both sides so that a phase meets the summing pin alike from the n and
       p fingers. The largest phase coupling to a summing node or switched plate is 0.319 fF and
       the largest pair imbalance 0.068 fF.
     - The couplings that ``make layout`` prints from each biquad's extraction.
   * - Q7
     - CI took 33.5 to 39 minutes on 8 cores, a 10 ms transient 301 to 377 s of CPU time, and the
       ctrl_sequence bench 224 to 424 s per corner for 0.28 ms.
     - medium
     - Merged extractions, the skirt run of the agreement bench at tt only, the clock
       generator's bench from sources, and the short configurations beside the whole filter's.
       The ctrl_sequence bench keeps its kit cells, tolerances and length, because the cells
       count right only with them.
     - The CPU time of each bench in ``doc/runtime.md``. The runtime_10ms row stays open at 424 s
       with every leaf extracted, with three attempts recorded. CI wall time on a clean clone.
   * - Q8
     - Four statements of ``doc/layout.md`` contradicted the drawing, and the model's guard
       against bank changes while rst was low never fired on a same-edge change and was never
       reported.
     - low
     - The statements were corrected with the shared biquad script. The guard was dropped from
       the model, and the logic bench checks the rule on every edge.
     - ``doc/layout.md``. The logic_bench row.
   * - Q9
     - With the banks in, the slowest integrating loop crossed at 281, 260 and 238 kHz at
       ss_cold_hv, ff_hot_lv and ff_hot_rchigh, against the OTA budget of 300 kHz.
     - medium
     - Three attempts at the OTA and its bias were made in schematic form (``doc/ota_bias.md``,
       Attempts at the crossover). 25 % more OTA current with C1 at 0.74 pF keeps 60.6 degrees of
       phase margin and reaches 286.1 kHz at code 3 at ff_hot_rchigh, so none was adopted. The
       whole filter still settles there (-0.035 dB at ff_hot_rchigh before the drawn leaves).
     - ``make crossings`` and the stability bench. The ota_ugbw_crossing row stays open in
       ``signoff/pending``.
   * - Q10
     - The CI1 code unit, disengaged at codes 2 and 3, was parked at vcm on its signal-side plate
       only, so it sampled kT/C onto b_r, and the noise bench counted only engaged units.
     - low
     - A disengaged unit's plate is shorted to b_r and holds no charge. The noise bench reads the
       biquads' netlist at the code, counts every bank unit whose plates the closed bank gates do
       not join, and adds an idle unit's kT/C to its integrator as noise without signal (with the
       parked unit, code 3 read 81.26 µV at tt against 81.09 µV without it).
     - The tune_noise rows at codes 1 to 3. ``tests/test_noise_bench.py``.
   * - Q11
     - The noise estimate takes each OTA's .noise density as slow against fs, leaving out their
       white noise that the sampling folds into the band.
     - low
     - The datasheet, README and capacitor planner document say so.
     - None: documents only.
   * - D1
     - With every leaf drawn, the whole filter's run alone would take about 34 minutes of wall
       time on 8 cores, and the other configurations ran after it.
     - high
     - The biquads and the bias generator are simulated from their extractions with the parallel
       devices merged (30 % less CPU time on 1 ms, 6.5 µV apart at the sampled output). The agreement bench runs its 12 ms
       skirt transient only at tt. The clock generator's bench runs from sources for ten periods.
       The short configurations run beside the whole filter's.
     - ``doc/runtime.md``, and the CI wall time on a clean clone.
   * - D4
     - A layout key reaches the command benches only through their cell lists, which named
       biquad 1 alone, so tune, agreement and stability would keep biquad 2 as a schematic.
     - high
     - tune, agreement and stability list pbp_biquad2. tune.py and agreement.py stop unless the
       netlist defines both biquads flat and extracted. The stability bench probes both extracted
       biquads, biquad 2 with its 1 pF output load.
     - The tune_agreement rows at codes 1 to 3 and the stability row. ``tests/test_decks.py``,
       ``tests/test_tune.py`` and ``tests/test_agreement.py``.
