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
