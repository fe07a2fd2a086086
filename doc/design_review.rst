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
