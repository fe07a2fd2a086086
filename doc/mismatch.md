# Gain over 8 mismatch samples

These are simulations of the whole filter and its blocks, written by `scripts/run_corners.py --config signoff/potbandpass.toml --benches gain --samples 8 --out doc/mismatch.md` on 2026-12-24. Each block below is what `signoff sim` printed, failures included, and its last line names the cells that ran as schematic and those that ran extracted. It is a record of a design run, not a sign-off.

| Run | Exit | Row | What signoff printed |
|---|---|---|---|
| gain --corner tt --samples 8 -j 6 --out build/corners/gain_samples | 0 | gain_tt | met on the schematic: 0.007 dB (at least -1, at most 1) at tt |
| gain --corner tt --samples 8 -j 6 --out build/corners/gain_samples | 0 | gain | met on the schematic: 0.007 dB (at least -1, at most 1) at tt |
| gain --corner tt --samples 8 -j 6 --out build/corners/gain_samples | 0 | gain_mismatch | met on the schematic: 0.0157 dB (at least -1, at most 1) at tt sample 6; 8 values from -0.0058 to 0.0157 |

## gain --corner tt --samples 8 -j 6 --out build/corners/gain_samples

`signoff sim signoff/potbandpass.toml gain --corner tt --samples 8 -j 6 --out build/corners/gain_samples` (exit 0)

```
gain tt: release_ms=0.2, last_period_change_db=-0.0108, in_peak_mv=99.995, out_peak_mv=100.08, gain_db=0.007
gain tt mismatch: release_ms=0.2, last_period_change_db=-0.0106..-0.0045(sigma 0.00204), in_peak_mv=99.964..100.02(sigma 0.0179), out_peak_mv=99.933..100.16(sigma 0.0803), gain_db=-0.0058..0.0157(sigma 0.00746)
row gain_tt, met on the schematic: 0.007 dB (at least -1, at most 1) at tt
row gain, met on the schematic: 0.007 dB (at least -1, at most 1) at tt
row gain_mismatch, met on the schematic: 0.0157 dB (at least -1, at most 1) at tt sample 6; 8 values from -0.0058 to 0.0157
Not a sign-off. Schematic of pbp_clkgen, pbp_bias, pbp_caps2, pbp_ota, pbp_tgate; runs in build/corners/gain_samples/spec
```

