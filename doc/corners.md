# Corner runs

The figures below are schematic figures from the sign-off run of `.ci/run` on a clean clone
(`signoff run signoff/potbandpass.toml`, 2026-12-24, verdict SIGNOFF OPEN). That run simulates
every bench at every corner that its rows name, so it holds the same runs as `make corners`. A
`make corners` run was started on the same sources, but it was stopped before it wrote its record
to free the machine for that sign-off run, so this file was written from the sign-off run's
`spec/values.csv` instead. Rerun `make corners` to regenerate it from `signoff sim`.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| gain | gain.gain_db (dB) | -1 to +1 | -0.14 | +0.01 | -3.48 (missed) |
| noise | noise.noise_uv (uV, estimate) | at most 60 | 47.18 | 41.84 | 54.60 |
| supply_current | supply.idd_ua (uA) | at most 12 | 9.035 | not run | not run |
| powerdown_current | powerdown.idd_na (nA) | at most 100 | not run | not run | 1.659 |
| wake_bias | wake.bias_settle_us (us) | at most 200 | 9.885 | 9.884 | 9.826 |
| wake_output | wake.out_settle_ms (ms) | at most 4 | 0.0268 | 0.0268 | 0.0268 |
| stability | stability.pm_deg, integrating / hold / reset (deg) | at least 60 | 82.7 / 72.5 / 71.9 | 90.7 / 73.3 / 73.2 | 81.6 / 71.7 / 71.4 |
| thd (stretch) | thd.thd_db (dB) | at most -55 | -40.56 (missed) | not run | not run |

The supply, power-down and THD rows are stated at one corner only, so the sign-off run does not
simulate them elsewhere. The gain at ff_hot misses by 2.5 dB. The failure notes describe the
restarts seen in failing gain runs, and the ff_hot waveform has not been analysed yet.

The noise figure is an estimate. It power-sums the crossing-point kT/C measure of the
capacitors measured in ngspice at the corner (noise_ktc_uv: 44.39 uV at tt, 51.49 uV at ff_hot)
with the OTAs' .noise density carried to the output (noise_ota_uv: 15.99 uV at tt, 18.17 uV at
ff_hot), because ngspice has no periodic noise analysis.

## Cross corners

The cross corners that the specification asks for before the corners count as closed (slow and
cold, fast and hot at low supply, passives against transistors) were run only for single blocks:
the OTA and bias benches at ss 70 C and ff 0 C 1.62 V, and the clock generator alone at five
cross corners (see doc/ota_bias.md and doc/ctrl_clkgen.md). No whole-filter bench has been run at
a cross corner yet, so the corners are not closed.
