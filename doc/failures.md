# Design failures

Each failure met while the first cut was built, with its cause and fix.

## Flip-flops clocked on the wrong edge in the whole filter

In the first whole-filter run at tt, clk_en followed the clock, rst fell after one period and the
phases never ran. The kit flip-flops of pbp_ctrl latched on falling edges as well as rising ones.
The cause is ngspice's step control. The internal nodes of a small kit cell hold less charge than
the default chgtol of 10 fC, so a step that straddles a clock edge is accepted, and with the
trapezoidal rule those nodes ring. The flip-flops behave with reltol=1e-4, chgtol=1e-17 and a
20 ns maximum step, but a 10 ms filter run then takes about an hour. The fix is gear integration
(`[spice] options` in signoff/potbandpass.toml) and a bench clock whose 10 ns edges are written in
1 ns points, so that a time point falls on each. The edges seen by the filter are unchanged. With
either measure alone the counter still miscounted in a 300 us run of pbp_ctrl and pbp_clkgen.

## Filter restarts in some runs (open)

Two of the eight mismatch samples at tt, and the nominal run at ff_hot, read between -1.6 and
-5.8 dB at 1.36 kHz where the others read within 0.4 dB of 0 dB. In sample 3 the output
amplitude collapses at 3.7 ms and again at 8.1 ms. A rerun of that sample with the control
signals saved showed the rst flip-flop of pbp_ctrl setting itself at 3.98 ms while en was high,
and p2 pulsing again at some rising clk edges, so the integrators were shorted and the filter
restarted. The cause is not yet known. It can be the same numerical weakness as the wrong-edge
clocking above, which gear integration and pointwise edges reduced but may not remove, or a race
in pbp_clkgen that mismatch exposes. The ff_hot run has not been looked at yet. The gain and
gain_mismatch rows stand in signoff/pending until this is settled.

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
