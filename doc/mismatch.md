# Mismatch runs

The gain over eight fixed-seed mismatch samples at tt, from the sign-off run of `.ci/run` on a
clean clone (`signoff run signoff/potbandpass.toml`, 2026-12-24). These are schematic figures,
with mismatch drawn for every transistor and every MIM unit. `make mismatch` runs the same bench
through `signoff sim`.

| Sample | gain_db |
|---|---|
| nominal | -0.1433 |
| 1 | -0.3892 |
| 2 | -0.2063 |
| 3 | -1.6312 (missed) |
| 4 | +0.2134 |
| 5 | +0.0231 |
| 6 | -3.1465 (missed) |
| 7 | -0.1875 |
| 8 | -0.1447 |

Six samples lie within 0.4 dB of 0 dB. Samples 3 and 6 miss the +/-1 dB window because the filter
restarts during the run (see the failure notes). An earlier design run of the same bench with a
three-period window gave -5.38 dB for sample 3 and -5.77 dB for sample 6, and the other samples
within -0.38 to +0.18 dB. A design run at ss_cold (`signoff sim signoff/potbandpass.toml gain
--corner ss_cold`, three-period window) gave +0.155 dB nominal and seven samples within -0.39 to
+0.31 dB. Its eighth sample was stopped before it finished.
