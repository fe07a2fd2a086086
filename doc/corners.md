# Corner runs

These are simulations of the whole filter and its blocks, written by `scripts/run_corners.py --config signoff/potbandpass.toml --out doc/corners.md` on 2026-12-24. Each block below is what `signoff sim` printed, failures included, and its last line names the cells that ran as schematic and those that ran extracted. It is a record of a design run, not a sign-off.

| Run | Exit | Row | What signoff printed |
|---|---|---|---|
| gain --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/gain | 0 | gain_tt | met on the schematic: 0.1094 dB (at least -1, at most 1) at ss_cold; 3 values from 0.007 to 0.1094 |
| gain --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/gain | 0 | gain | met on the schematic: 0.1094 dB (at least -1, at most 1) at ss_cold; 3 values from 0.007 to 0.1094 |
| wake --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/wake | 0 | wake_bias | met on the schematic: 12.973 us (at most 200) at ff_hot; 3 values from 11.494 to 12.973 |
| wake --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/wake | 0 | wake_output | met on the schematic: 0.0268 ms (at most 4) at tt; 3 values from 0.0268 to 0.0268 |
| stability --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/stability | 0 | stability | met on the schematic: 71.4087 deg (at least 60) at ff_hot; 9 values from 71.409 to 90.698 |
| noise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/noise | 0 | noise | met on the schematic: 54.6 uV (at most 60) at ff_hot; 3 values from 41.84 to 54.6 |
| ctrl_sequence --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/ctrl_sequence | 0 | none | no row line printed |
| supply --corner tt --samples 0 -j 1 --out build/corners/supply | 0 | supply_current | met on the schematic: 9.1207 uA (at most 12) at tt |
| thd --corner tt --samples 0 -j 1 --out build/corners/thd | 0 | thd | missed on the schematic: -40.76 dB (at most -55) at tt |
| powerdown --corner ff_hot --samples 0 -j 1 --out build/corners/powerdown | 0 | powerdown_current | met on the schematic: 1.694 nA (at most 100) at ff_hot |

## gain --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/gain

`signoff sim signoff/potbandpass.toml gain --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/gain` (exit 0)

```
gain tt: release_ms=0.2, last_period_change_db=-0.0108, in_peak_mv=99.995, out_peak_mv=100.08, gain_db=0.007
gain ss_cold: release_ms=0.2, last_period_change_db=-0.012, in_peak_mv=99.997, out_peak_mv=101.27, gain_db=0.1094
gain ff_hot: release_ms=0.2, last_period_change_db=-0.0118, in_peak_mv=99.993, out_peak_mv=100.1, gain_db=0.0095
row gain_tt, met on the schematic: 0.1094 dB (at least -1, at most 1) at ss_cold; 3 values from 0.007 to 0.1094
row gain, met on the schematic: 0.1094 dB (at least -1, at most 1) at ss_cold; 3 values from 0.007 to 0.1094
Not a sign-off. Schematic of pbp_clkgen, pbp_bias, pbp_caps2, pbp_ota, pbp_tgate; runs in build/corners/gain/spec
```

## wake --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/wake

`signoff sim signoff/potbandpass.toml wake --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/wake` (exit 0)

```
wake tt: release_ms=0.24, settle_vbn_us=11.494, settle_vbcn_us=11.203, settle_vbp_us=10.384, settle_vbcp_us=1.537, bias_settle_us=11.494, out_quiescent_v=0.89997, out_settle_ms=0.0268
wake ss_cold: release_ms=0.24, settle_vbn_us=11.525, settle_vbcn_us=11.212, settle_vbp_us=10.198, settle_vbcp_us=1.57, bias_settle_us=11.525, out_quiescent_v=0.80999, out_settle_ms=0.0268
wake ff_hot: release_ms=0.24, settle_vbn_us=11.347, settle_vbcn_us=12.973, settle_vbp_us=10.597, settle_vbcp_us=1.434, bias_settle_us=12.973, out_quiescent_v=0.98997, out_settle_ms=0.0268
row wake_bias, met on the schematic: 12.973 us (at most 200) at ff_hot; 3 values from 11.494 to 12.973
row wake_output, met on the schematic: 0.0268 ms (at most 4) at tt; 3 values from 0.0268 to 0.0268
Not a sign-off. Schematic of pbp_clkgen, pbp_bias, pbp_caps2, pbp_ota, pbp_tgate; runs in build/corners/wake/spec
```

## stability --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/stability

`signoff sim signoff/potbandpass.toml stability --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/stability` (exit 0)

```
stability tt: fc_int_a1=4.8945e+05, ph_int_a1=-92.878, pm_int_a1=87.122, fc_int_b1=5.0589e+05, ph_int_b1=-95.391, pm_int_b1=84.609, fc_int_a2=3.4402e+05, ph_int_a2=-75.905, pm_int_a2=104.1, fc_int_b2=5.0711e+05, ph_int_b2=-97.331, pm_int_b2=82.669, fc_hold_a1=1.1241e+06, ph_hold_a1=-107.47, pm_hold_a1=72.532, fc_hold_b1=7.4273e+05, ph_hold_b1=-97.842, pm_hold_b1=82.158, fc_hold_a2=1.1296e+06, ph_hold_a2=-107.54, pm_hold_a2=72.457, fc_hold_b2=4.3549e+05, ph_hold_b2=-79.218, pm_hold_b2=100.78, fc_rst_a1p1=5.4592e+05, ph_rst_a1p1=-95.659, pm_rst_a1p1=84.341, fc_rst_a1p2=1.1406e+06, ph_rst_a1p2=-108.11, pm_rst_a1p2=71.895 and 20 more
stability ss_cold: fc_int_a1=7.2252e+05, ph_int_a1=-78.38, pm_int_a1=101.62, fc_int_b1=8.4616e+05, ph_int_b1=-82.364, pm_int_b1=97.636, fc_int_a2=7.944e+05, ph_int_a2=-77.238, pm_int_a2=102.76, fc_int_b2=5.9719e+05, ph_int_b2=-89.302, pm_int_b2=90.698, fc_hold_a1=1.1307e+06, ph_hold_a1=-106.67, pm_hold_a1=73.325, fc_hold_b1=8.7932e+05, ph_hold_b1=-92.48, pm_hold_b1=87.52, fc_hold_a2=1.1357e+06, ph_hold_a2=-106.74, pm_hold_a2=73.26, fc_hold_b2=7.0368e+05, ph_hold_b2=-88.623, pm_hold_b2=91.377, fc_rst_a1p1=7.1561e+05, ph_rst_a1p1=-79.291, pm_rst_a1p1=100.71, fc_rst_a1p2=1.1303e+06, ph_rst_a1p2=-106.84, pm_rst_a1p2=73.161 and 20 more
stability ff_hot: fc_int_a1=4.859e+05, ph_int_a1=-95.291, pm_int_a1=84.709, fc_int_b1=5.0195e+05, ph_int_b1=-98.245, pm_int_b1=81.755, fc_int_a2=3.2719e+05, ph_int_a2=-79.831, pm_int_a2=100.17, fc_int_b2=4.8411e+05, ph_int_b2=-98.357, pm_int_b2=81.643, fc_hold_a1=1.0907e+06, ph_hold_a1=-108.19, pm_hold_a1=71.811, fc_hold_b1=7.2889e+05, ph_hold_b1=-99.423, pm_hold_b1=80.577, fc_hold_a2=1.0966e+06, ph_hold_a2=-108.27, pm_hold_a2=71.726, fc_hold_b2=3.9603e+05, ph_hold_b2=-81.182, pm_hold_b2=98.818, fc_rst_a1p1=5.4713e+05, ph_rst_a1p1=-97.223, pm_rst_a1p1=82.777, fc_rst_a1p2=1.1108e+06, ph_rst_a1p2=-108.59, pm_rst_a1p2=71.409 and 20 more
row stability, met on the schematic: 71.4087 deg (at least 60) at ff_hot; 9 values from 71.409 to 90.698
Not a sign-off. Schematic of pbp_caps1, pbp_tgate, pbp_caps2, pbp_bias, pbp_ota; runs in build/corners/stability/spec
```

## noise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/noise

`signoff sim signoff/potbandpass.toml noise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/noise` (exit 0)

```
noise tt: cap_scale=1, ota_density_nv=105.49, noise_ktc_uv=44.39, noise_ota_uv=15.99, noise_uv=47.18
noise ss_cold: cap_scale=1.1666, ota_density_nv=96.4, noise_ktc_uv=39.2, noise_ota_uv=14.6, noise_uv=41.84
noise ff_hot: cap_scale=0.8497, ota_density_nv=119.79, noise_ktc_uv=51.49, noise_ota_uv=18.17, noise_uv=54.6
row noise, met on the schematic: 54.6 uV (at most 60) at ff_hot; 3 values from 41.84 to 54.6
Not a sign-off. Schematic of pbp_ota, pbp_bias, pbp_caps1, pbp_caps2; runs in build/corners/noise/spec
```

## ctrl_sequence --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/ctrl_sequence

`signoff sim signoff/potbandpass.toml ctrl_sequence --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/corners/ctrl_sequence` (exit 0)

```
ctrl_sequence tt: cells_release_periods=9.35, cells_rst_rises_after_release=0, cells_missing_pulses=0, cells_extra_pulses=0, events_release_periods=9.35, events_rst_rises_after_release=0, events_missing_pulses=0, events_extra_pulses=0
ctrl_sequence ss_cold: cells_release_periods=9.3501, cells_rst_rises_after_release=0, cells_missing_pulses=0, cells_extra_pulses=0, events_release_periods=9.3501, events_rst_rises_after_release=0, events_missing_pulses=0, events_extra_pulses=0
ctrl_sequence ff_hot: cells_release_periods=9.35, cells_rst_rises_after_release=0, cells_missing_pulses=0, cells_extra_pulses=0, events_release_periods=9.35, events_rst_rises_after_release=0, events_missing_pulses=0, events_extra_pulses=0
Not a sign-off. Schematic of pbp_clkgen, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__and2_0, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand3_1 and 5 more; runs in build/corners/ctrl_sequence/spec
```

## supply --corner tt --samples 0 -j 1 --out build/corners/supply

`signoff sim signoff/potbandpass.toml supply --corner tt --samples 0 -j 1 --out build/corners/supply` (exit 0)

```
supply tt: idd_ua=9.1207
row supply_current, met on the schematic: 9.1207 uA (at most 12) at tt
Not a sign-off. Schematic of pbp_clkgen, pbp_bias, pbp_caps2, pbp_ota, pbp_tgate; runs in build/corners/supply/spec
```

## thd --corner tt --samples 0 -j 1 --out build/corners/thd

`signoff sim signoff/potbandpass.toml thd --corner tt --samples 0 -j 1 --out build/corners/thd` (exit 0)

```
thd tt: release_ms=0.2, last_period_change_db=-0.0015, in_peak_mv=300, out_peak_mv=276.4, thd_db=-40.76
row thd, missed on the schematic: -40.76 dB (at most -55) at tt
Not a sign-off. Schematic of pbp_clkgen, pbp_bias, pbp_caps2, pbp_ota, pbp_tgate; runs in build/corners/thd/spec
```

## powerdown --corner ff_hot --samples 0 -j 1 --out build/corners/powerdown

`signoff sim signoff/potbandpass.toml powerdown --corner ff_hot --samples 0 -j 1 --out build/corners/powerdown` (exit 0)

```
powerdown ff_hot: idd_vdd_ota_na=0.065, idd_vdd_bias_na=0.019, idd_vdd_clkgen_na=0.313, idd_vdd_ctrl_na=1.117, idd_switches_and_rest_na=0.18, idd_na=1.694
row powerdown_current, met on the schematic: 1.694 nA (at most 100) at ff_hot
Not a sign-off. Schematic of pbp_ota, pbp_bias, pbp_clkgen, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__and2_0 and 9 more; runs in build/corners/powerdown/spec
```

## Cross corners

You run `make crossings` to simulate each block's shortest bench once at the crossings of the specification's supply and temperature ranges, and with the passives against the transistors. It runs outside CI. The script writes two configurations under build/crossings/ and runs `signoff sim` on them. crossings.toml includes the project configuration and adds the four corners below, the bias deck as a bench, and rows for the budgets of the architecture, which are checked here only. crossings_clkgen.toml runs the clock generator deck, with the synthesised control logic at transistor level, under gear integration, the setting with which the deck was characterised. Under the project's KLU and trapezoidal settings a run of that deck at a crossing had not finished after 30 minutes. The whole filter then runs once, at the worst crossing. The two crossings of passives against transistors keep the supply and temperature of the process corner that they cross, because 0 C is the harder temperature for slow transistors and 70 C for fast ones.

The block figures below are schematic figures, recorded by `python3 scripts/run_crossings.py --config signoff/potbandpass.toml --out doc/corners.md --reuse all`. The block runs finished between 2026-12-24 04:51 UTC and 2026-12-24 05:04 UTC, and the whole filter at 2026-12-24 06:15 UTC. The end of this section keeps each run's command and what signoff printed.

| Corner | Process | Supply | Temperature | R and C | Crossing |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | 0 C | high | slow and cold at high supply |
| ff_hot_lv | ff | 1.62 V | 70 C | low | fast and hot at low supply |
| ss_cold_rclow | ss | 1.62 V | 0 C | low | slow transistors, low R and C |
| ff_hot_rchigh | ff | 1.98 V | 70 C | high | fast transistors, high R and C |

| Block | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| OTA | stability.pm_deg (deg) | at least 60 | 82.93 / 72.83 / 72.32 | 82.32 / 72.13 / 71.57 | 88.08 / 70.35 / 70.19 | 83.01 / 74.53 / 74.3 |
| OTA | stability.ugbw_khz (kHz) | at least 300 | 355.5 | 322.6 | 680.6 | 250.5 (missed) |
| bias | bias_design.bias_settle_us (us) | at most 50 | 11.05 | 10.71 | 10.78 | 11 |
| bias | bias_design.bias_ua (uA) | none | 1.068 | 0.9505 | 1.035 | 0.976 |
| bias | bias_design.bias_pd_na (nA) | none | 0.01465 | 0.0139 | 0.008563 | 0.01868 |
| clock generator | clkgen_check.nonoverlap_ns (ns) | at least 50 | 117.8 | 157.7 | 209.8 | 100.3 |
| clock generator | clkgen_check.width_p1_us (us) | at least 9.5 | 9.871 | 9.826 | 9.77 | 9.891 |
| clock generator | clkgen_check.width_p2_us (us) | at least 9.5 | 9.868 | 9.824 | 9.767 | 9.888 |
| clock generator | clkgen_check.p1d_lag_ns (ns) | at least 0 | 11 | 15.2 | 19.4 | 9.4 |
| clock generator | clkgen_check.edge_max_ns (ns) | none | 1.275 | 1.377 | 1.865 | 1.117 |
| clock generator | clkgen_check.held_ok | at least 1 | 1 | 1 | 1 | 1 |
| clock generator | clkgen_check.reset_periods | 7.9 to 8.1 | 8 | 8 | 8 | 8 |

The phase margin lists the integrating, hold and reset configurations in that order. The limit of the phase margin is the specification's. The other limits are budgets of the architecture, and a figure without a limit is printed for reference.

These runs failed or missed a row:

- stability at ff_hot_rchigh: row cross_ota_ugbw, missed on the schematic: 250.521 kHz (at least 300) at ff_hot_rchigh

ff_hot_rchigh is the crossing at which a block comes nearest its limit or furthest past it, so the whole filter runs there. The measure is the smallest margin of the phase margin, loop bandwidth, bias settling and non-overlap rows, relative to each limit, with a failed run counted as minus infinity: ss_cold_hv +0.185, ff_hot_lv +0.075, ss_cold_rclow +0.170, ff_hot_rchigh -0.165.

| Figure | Limit | ff_hot_rchigh |
|---|---|---|
| gain.gain_db (dB) | -1 to 1 | 0.0154 |

The whole filter runs its cells as the project configuration sets them. The last line that signoff printed for it names the cells that ran as schematic, and a drawn block that it does not name ran from its extracted layout.

### Printed by each run

`signoff sim build/crossings/crossings.toml stability --corner ss_cold_hv -j 1 --out build/crossings/runs/stability.ss_cold_hv` (exit 0, finished 2026-12-24 05:01 UTC)

```
stability ss_cold_hv: fc_int_a1=5.0458e+05, ph_int_a1=-92.148, pm_int_a1=87.852, fc_int_b1=5.2262e+05, ph_int_b1=-94.706, pm_int_b1=85.294, fc_int_a2=3.5546e+05, ph_int_a2=-74.576, pm_int_a2=105.42, fc_int_b2=5.432e+05, ph_int_b2=-97.067, pm_int_b2=82.933, fc_hold_a1=1.1893e+06, ph_hold_a1=-107.11, pm_hold_a1=72.893, fc_hold_b1=7.7505e+05, ph_hold_b1=-97.174, pm_hold_b1=82.826, fc_hold_a2=1.1945e+06, ph_hold_a2=-107.17, pm_hold_a2=72.828, fc_hold_b2=4.6945e+05, ph_hold_b2=-78.264, pm_hold_b2=101.74, fc_rst_a1p1=5.6098e+05, ph_rst_a1p1=-94.936, pm_rst_a1p1=85.064, fc_rst_a1p2=1.2041e+06, ph_rst_a1p2=-107.68, pm_rst_a1p2=72.32 and 20 more
row stability, met on the schematic: 72.3196 deg (at least 60) at ss_cold_hv; 3 values from 72.32 to 82.933
row cross_ota_ugbw, met on the schematic: 355.462 kHz (at least 300) at ss_cold_hv
Not a sign-off. Schematic of pbp_caps1, pbp_tgate, pbp_caps2, pbp_bias, pbp_ota; runs in build/crossings/runs/stability.ss_cold_hv/spec
```

`signoff sim build/crossings/crossings.toml bias_design --corner ss_cold_hv -j 1 --out build/crossings/runs/bias_design.ss_cold_hv` (exit 0, finished 2026-12-24 05:03 UTC)

```
bias_design ss_cold_hv: i_bias_parked=-1.4654e-11, i_ota_parked=-2.9256e-11, i_bias=-1.0678e-06, i_ota=-8.5357e-06, bias_pd_na=0.014654, ota4_pd_na=0.029256, bias_ua=1.0678, ota4_ua=8.5357, parked=1.9489e-08..1.98, final=0.57351..0.95167, settle_vbn_us=9.6017, settle_vbcn_us=11.052, settle_vbp_us=8.8517, settle_vbcp_us=6.0017, bias_settle_us=11.052
row cross_bias_settle, met on the schematic: 11.05169 us (at most 50) at ss_cold_hv
row cross_bias_current, measured on the schematic: 1.067779 uA (no limit) at ss_cold_hv
row cross_bias_parked, measured on the schematic: 0.01465356 nA (no limit) at ss_cold_hv
Not a sign-off. Schematic of pbp_bias, pbp_ota; runs in build/crossings/runs/bias_design.ss_cold_hv/spec
```

`signoff sim build/crossings/crossings_clkgen.toml clkgen_check --corner ss_cold_hv -j 1 --out build/crossings/runs/clkgen_check.ss_cold_hv` (exit 0, finished 2026-12-24 04:52 UTC)

```
clkgen_check ss_cold_hv: supply_level=1.98, p1_held=1.98, p1d_held=1.98, p2_held=6.1721e-09, p2d_held=6.1721e-09, held_p1_v=1.98, held_p2_v=6.1721e-09, held_ok=1, t_en=0.000217, t_clk_en=0.00024501, t_rst=0.00040501, en_to_clk_en_us=28, en_to_rst_fall_us=188, reset_periods=8, f1=0.00045501..0.00053501, f1d=0.00045502..0.00053502, f1b=0.00045501..0.00053501, f1db=0.00045502..0.00053502, r2=0.00045514..0.00053514, r2d=0.00045514..0.00053514, r2b=0.00045514..0.00053514, r2db=0.00045514..0.00053514, f2=0.00046501..0.00054501, f2d=0.00046502..0.00054502, f2b=0.00046501..0.00054501, f2db=0.00046502..0.00054502, r1=0.00046514..0.00054514, r1d=0.00046514..0.00054514, r1b=0.00046514..0.00054514, r1db=0.00046514..0.00054514 and 34 more
row cross_clk_nonoverlap, met on the schematic: 117.8 ns (at least 50) at ss_cold_hv
row cross_clk_width_p1, met on the schematic: 9.87123 us (at least 9.5) at ss_cold_hv
row cross_clk_width_p2, met on the schematic: 9.86833 us (at least 9.5) at ss_cold_hv
row cross_clk_lag, met on the schematic: 11 ns (at least 0) at ss_cold_hv
row cross_clk_edge, measured on the schematic: 1.27506 ns (no limit) at ss_cold_hv
row cross_clk_held, met on the schematic: 1 (at least 1) at ss_cold_hv
row cross_clk_reset, met on the schematic: 8.00001 (at least 7.9, at most 8.1) at ss_cold_hv
Not a sign-off. Schematic of pbp_clkgen, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__and2_0, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand3_1 and 5 more; runs in build/crossings/runs/clkgen_check.ss_cold_hv/spec
```

`signoff sim build/crossings/crossings.toml stability --corner ff_hot_lv -j 1 --out build/crossings/runs/stability.ff_hot_lv` (exit 0, finished 2026-12-24 05:03 UTC)

```
stability ff_hot_lv: fc_int_a1=4.6491e+05, ph_int_a1=-93.988, pm_int_a1=86.012, fc_int_b1=4.7986e+05, ph_int_b1=-96.571, pm_int_b1=83.429, fc_int_a2=3.2256e+05, ph_int_a2=-77.911, pm_int_a2=102.09, fc_int_b2=4.621e+05, ph_int_b2=-97.678, pm_int_b2=82.322, fc_hold_a1=1.042e+06, ph_hold_a1=-107.79, pm_hold_a1=72.212, fc_hold_b1=6.972e+05, ph_hold_b1=-98.654, pm_hold_b1=81.346, fc_hold_a2=1.0478e+06, ph_hold_a2=-107.87, pm_hold_a2=72.126, fc_hold_b2=3.9003e+05, ph_hold_b2=-80.4, pm_hold_b2=99.6, fc_rst_a1p1=5.2148e+05, ph_rst_a1p1=-96.552, pm_rst_a1p1=83.448, fc_rst_a1p2=1.0606e+06, ph_rst_a1p2=-108.43, pm_rst_a1p2=71.57 and 20 more
row stability, met on the schematic: 71.5698 deg (at least 60) at ff_hot_lv; 3 values from 71.57 to 82.322
row cross_ota_ugbw, met on the schematic: 322.562 kHz (at least 300) at ff_hot_lv
Not a sign-off. Schematic of pbp_caps1, pbp_tgate, pbp_caps2, pbp_bias, pbp_ota; runs in build/crossings/runs/stability.ff_hot_lv/spec
```

`signoff sim build/crossings/crossings.toml bias_design --corner ff_hot_lv -j 1 --out build/crossings/runs/bias_design.ff_hot_lv` (exit 0, finished 2026-12-24 05:03 UTC)

```
bias_design ff_hot_lv: i_bias_parked=-1.3904e-11, i_ota_parked=-4.5312e-11, i_bias=-9.5046e-07, i_ota=-7.4876e-06, bias_pd_na=0.013904, ota4_pd_na=0.045312, bias_ua=0.95046, ota4_ua=7.4876, parked=1.1862e-08..1.62, final=0.34433..0.85936, settle_vbn_us=9.9568, settle_vbcn_us=10.707, settle_vbp_us=9.3068, settle_vbcp_us=6.7568, bias_settle_us=10.707
row cross_bias_settle, met on the schematic: 10.70681 us (at most 50) at ff_hot_lv
row cross_bias_current, measured on the schematic: 0.9504568 uA (no limit) at ff_hot_lv
row cross_bias_parked, measured on the schematic: 0.01390428 nA (no limit) at ff_hot_lv
Not a sign-off. Schematic of pbp_bias, pbp_ota; runs in build/crossings/runs/bias_design.ff_hot_lv/spec
```

`signoff sim build/crossings/crossings_clkgen.toml clkgen_check --corner ff_hot_lv -j 1 --out build/crossings/runs/clkgen_check.ff_hot_lv` (exit 0, finished 2026-12-24 04:51 UTC)

```
clkgen_check ff_hot_lv: supply_level=1.62, p1_held=1.62, p1d_held=1.62, p2_held=8.6309e-09, p2d_held=8.6309e-09, held_p1_v=1.62, held_p2_v=8.6309e-09, held_ok=1, t_en=0.000217, t_clk_en=0.00024501, t_rst=0.00040501, en_to_clk_en_us=28, en_to_rst_fall_us=188, reset_periods=8, f1=0.00045501..0.00053501, f1d=0.00045502..0.00053502, f1b=0.00045501..0.00053501, f1db=0.00045502..0.00053502, r2=0.00045518..0.00053518, r2d=0.00045518..0.00053518, r2b=0.00045518..0.00053518, r2db=0.00045518..0.00053518, f2=0.00046501..0.00054501, f2d=0.00046502..0.00054502, f2b=0.00046501..0.00054501, f2db=0.00046502..0.00054502, r1=0.00046518..0.00054518, r1d=0.00046518..0.00054518, r1b=0.00046518..0.00054518, r1db=0.00046518..0.00054518 and 34 more
row cross_clk_nonoverlap, met on the schematic: 157.7 ns (at least 50) at ff_hot_lv
row cross_clk_width_p1, met on the schematic: 9.82644 us (at least 9.5) at ff_hot_lv
row cross_clk_width_p2, met on the schematic: 9.82445 us (at least 9.5) at ff_hot_lv
row cross_clk_lag, met on the schematic: 15.2 ns (at least 0) at ff_hot_lv
row cross_clk_edge, measured on the schematic: 1.37662 ns (no limit) at ff_hot_lv
row cross_clk_held, met on the schematic: 1 (at least 1) at ff_hot_lv
row cross_clk_reset, met on the schematic: 8.00001 (at least 7.9, at most 8.1) at ff_hot_lv
Not a sign-off. Schematic of pbp_clkgen, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__and2_0, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand3_1 and 5 more; runs in build/crossings/runs/clkgen_check.ff_hot_lv/spec
```

`signoff sim build/crossings/crossings.toml stability --corner ss_cold_rclow -j 1 --out build/crossings/runs/stability.ss_cold_rclow` (exit 0, finished 2026-12-24 05:03 UTC)

```
stability ss_cold_rclow: fc_int_a1=8.7584e+05, ph_int_a1=-81.869, pm_int_a1=98.131, fc_int_b1=1.0056e+06, ph_int_b1=-85.063, pm_int_b1=94.937, fc_int_a2=9.5768e+05, ph_int_a2=-79.889, pm_int_a2=100.11, fc_int_b2=6.8064e+05, ph_int_b2=-91.92, pm_int_b2=88.08, fc_hold_a1=1.3577e+06, ph_hold_a1=-109.56, pm_hold_a1=70.445, fc_hold_b1=1.0658e+06, ph_hold_b1=-95.756, pm_hold_b1=84.244, fc_hold_a2=1.3655e+06, ph_hold_a2=-109.65, pm_hold_a2=70.351, fc_hold_b2=7.9254e+05, ph_hold_b2=-90.175, pm_hold_b2=89.825, fc_rst_a1p1=8.6856e+05, ph_rst_a1p1=-83.075, pm_rst_a1p1=96.925, fc_rst_a1p2=1.3575e+06, ph_rst_a1p2=-109.81, pm_rst_a1p2=70.19 and 20 more
row stability, met on the schematic: 70.1902 deg (at least 60) at ss_cold_rclow; 3 values from 70.19 to 88.08
row cross_ota_ugbw, met on the schematic: 680.64 kHz (at least 300) at ss_cold_rclow
Not a sign-off. Schematic of pbp_caps1, pbp_tgate, pbp_caps2, pbp_bias, pbp_ota; runs in build/crossings/runs/stability.ss_cold_rclow/spec
```

`signoff sim build/crossings/crossings.toml bias_design --corner ss_cold_rclow -j 1 --out build/crossings/runs/bias_design.ss_cold_rclow` (exit 0, finished 2026-12-24 05:03 UTC)

```
bias_design ss_cold_rclow: i_bias_parked=-8.5633e-12, i_ota_parked=-2.2841e-11, i_bias=-1.0352e-06, i_ota=-8.2858e-06, bias_pd_na=0.0085633, ota4_pd_na=0.022841, bias_ua=1.0352, ota4_ua=8.2858, parked=1.2139e-08..1.62, final=0.22141..0.94569, settle_vbn_us=9.8328, settle_vbcn_us=10.783, settle_vbp_us=8.9828, settle_vbcp_us=7.8828, bias_settle_us=10.783
row cross_bias_settle, met on the schematic: 10.78275 us (at most 50) at ss_cold_rclow
row cross_bias_current, measured on the schematic: 1.035172 uA (no limit) at ss_cold_rclow
row cross_bias_parked, measured on the schematic: 0.00856333 nA (no limit) at ss_cold_rclow
Not a sign-off. Schematic of pbp_bias, pbp_ota; runs in build/crossings/runs/bias_design.ss_cold_rclow/spec
```

`signoff sim build/crossings/crossings_clkgen.toml clkgen_check --corner ss_cold_rclow -j 1 --out build/crossings/runs/clkgen_check.ss_cold_rclow` (exit 0, finished 2026-12-24 05:00 UTC)

```
clkgen_check ss_cold_rclow: supply_level=1.62, p1_held=1.62, p1d_held=1.62, p2_held=2.6794e-09, p2d_held=2.6794e-09, held_p1_v=1.62, held_p2_v=2.6794e-09, held_ok=1, t_en=0.000217, t_clk_en=0.00024501, t_rst=0.00040501, en_to_clk_en_us=28.002, en_to_rst_fall_us=188, reset_periods=8, f1=0.00045501..0.00053501, f1d=0.00045503..0.00053503, f1b=0.00045501..0.00053501, f1db=0.00045503..0.00053503, r2=0.00045524..0.00053524, r2d=0.00045524..0.00053524, r2b=0.00045524..0.00053524, r2db=0.00045524..0.00053524, f2=0.00046501..0.00054501, f2d=0.00046503..0.00054503, f2b=0.00046501..0.00054501, f2db=0.00046503..0.00054503, r1=0.00046524..0.00054524, r1d=0.00046524..0.00054524, r1b=0.00046524..0.00054524, r1db=0.00046524..0.00054524 and 34 more
row cross_clk_nonoverlap, met on the schematic: 209.8 ns (at least 50) at ss_cold_rclow
row cross_clk_width_p1, met on the schematic: 9.77025 us (at least 9.5) at ss_cold_rclow
row cross_clk_width_p2, met on the schematic: 9.76719 us (at least 9.5) at ss_cold_rclow
row cross_clk_lag, met on the schematic: 19.4 ns (at least 0) at ss_cold_rclow
row cross_clk_edge, measured on the schematic: 1.86478 ns (no limit) at ss_cold_rclow
row cross_clk_held, met on the schematic: 1 (at least 1) at ss_cold_rclow
row cross_clk_reset, met on the schematic: 8.00001 (at least 7.9, at most 8.1) at ss_cold_rclow
Not a sign-off. Schematic of pbp_clkgen, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__and2_0, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand3_1 and 5 more; runs in build/crossings/runs/clkgen_check.ss_cold_rclow/spec
```

`signoff sim build/crossings/crossings.toml stability --corner ff_hot_rchigh -j 1 --out build/crossings/runs/stability.ff_hot_rchigh` (exit 1, failed, finished 2026-12-24 05:04 UTC)

```
stability ff_hot_rchigh: fc_int_a1=3.7698e+05, ph_int_a1=-93.151, pm_int_a1=86.849, fc_int_b1=3.9113e+05, ph_int_b1=-96.264, pm_int_b1=83.736, fc_int_a2=2.5052e+05, ph_int_a2=-77.042, pm_int_a2=102.96, fc_int_b2=4.0775e+05, ph_int_b2=-96.988, pm_int_b2=83.012, fc_hold_a1=9.0462e+05, ph_hold_a1=-105.41, pm_hold_a1=74.587, fc_hold_b1=5.819e+05, ph_hold_b1=-96.771, pm_hold_b1=83.229, fc_hold_a2=9.0844e+05, ph_hold_a2=-105.47, pm_hold_a2=74.529, fc_hold_b2=3.3129e+05, ph_hold_b2=-78.564, pm_hold_b2=101.44, fc_rst_a1p1=4.2291e+05, ph_rst_a1p1=-94.866, pm_rst_a1p1=85.134, fc_rst_a1p2=9.1743e+05, ph_rst_a1p2=-105.7, pm_rst_a1p2=74.296 and 20 more
row stability, met on the schematic: 74.2962 deg (at least 60) at ff_hot_rchigh; 3 values from 74.296 to 83.012
row cross_ota_ugbw, missed on the schematic: 250.521 kHz (at least 300) at ff_hot_rchigh
Not a sign-off. Schematic of pbp_caps1, pbp_tgate, pbp_caps2, pbp_bias, pbp_ota; runs in build/crossings/runs/stability.ff_hot_rchigh/spec
```

`signoff sim build/crossings/crossings.toml bias_design --corner ff_hot_rchigh -j 1 --out build/crossings/runs/bias_design.ff_hot_rchigh` (exit 0, finished 2026-12-24 05:03 UTC)

```
bias_design ff_hot_rchigh: i_bias_parked=-1.8679e-11, i_ota_parked=-6.4944e-11, i_bias=-9.7601e-07, i_ota=-7.6832e-06, bias_pd_na=0.018679, ota4_pd_na=0.064944, bias_ua=0.97601, ota4_ua=7.6832, parked=1.7385e-08..1.98, final=0.53799..0.92464, settle_vbn_us=9.7487, settle_vbcn_us=10.999, settle_vbp_us=9.1487, settle_vbcp_us=6.7487, bias_settle_us=10.999
row cross_bias_settle, met on the schematic: 10.99873 us (at most 50) at ff_hot_rchigh
row cross_bias_current, measured on the schematic: 0.9760147 uA (no limit) at ff_hot_rchigh
row cross_bias_parked, measured on the schematic: 0.01867946 nA (no limit) at ff_hot_rchigh
Not a sign-off. Schematic of pbp_bias, pbp_ota; runs in build/crossings/runs/bias_design.ff_hot_rchigh/spec
```

`signoff sim build/crossings/crossings_clkgen.toml clkgen_check --corner ff_hot_rchigh -j 1 --out build/crossings/runs/clkgen_check.ff_hot_rchigh` (exit 0, finished 2026-12-24 05:01 UTC)

```
clkgen_check ff_hot_rchigh: supply_level=1.98, p1_held=1.98, p1d_held=1.98, p2_held=1.4673e-08, p2d_held=1.4673e-08, held_p1_v=1.98, held_p2_v=1.4673e-08, held_ok=1, t_en=0.000217, t_clk_en=0.000245, t_rst=0.00040501, en_to_clk_en_us=28, en_to_rst_fall_us=188, reset_periods=8, f1=0.00045501..0.00053501, f1d=0.00045502..0.00053502, f1b=0.00045501..0.00053501, f1db=0.00045502..0.00053502, r2=0.00045512..0.00053512, r2d=0.00045512..0.00053512, r2b=0.00045512..0.00053512, r2db=0.00045512..0.00053512, f2=0.00046501..0.00054501, f2d=0.00046501..0.00054501, f2b=0.00046501..0.00054501, f2db=0.00046502..0.00054502, r1=0.00046512..0.00054512, r1d=0.00046512..0.00054512, r1b=0.00046512..0.00054512, r1db=0.00046512..0.00054512 and 34 more
row cross_clk_nonoverlap, met on the schematic: 100.3 ns (at least 50) at ff_hot_rchigh
row cross_clk_width_p1, met on the schematic: 9.89054 us (at least 9.5) at ff_hot_rchigh
row cross_clk_width_p2, met on the schematic: 9.88761 us (at least 9.5) at ff_hot_rchigh
row cross_clk_lag, met on the schematic: 9.4 ns (at least 0) at ff_hot_rchigh
row cross_clk_edge, measured on the schematic: 1.11743 ns (no limit) at ff_hot_rchigh
row cross_clk_held, met on the schematic: 1 (at least 1) at ff_hot_rchigh
row cross_clk_reset, met on the schematic: 8.00001 (at least 7.9, at most 8.1) at ff_hot_rchigh
Not a sign-off. Schematic of pbp_clkgen, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__and2_0, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand3_1 and 5 more; runs in build/crossings/runs/clkgen_check.ff_hot_rchigh/spec
```

`signoff sim build/crossings/crossings.toml gain --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/runs/gain.ff_hot_rchigh` (exit 0, finished 2026-12-24 06:15 UTC)

```
gain ff_hot_rchigh: release_ms=0.2, last_period_change_db=-0.0104, in_peak_mv=99.993, out_peak_mv=100.17, gain_db=0.0154
row gain_tt, met on the schematic: 0.0154 dB (at least -1, at most 1) at ff_hot_rchigh
row gain, met on the schematic: 0.0154 dB (at least -1, at most 1) at ff_hot_rchigh
Not a sign-off. Schematic of pbp_clkgen, pbp_bias, pbp_caps2, pbp_ota, pbp_tgate; runs in build/crossings/runs/gain.ff_hot_rchigh/spec
```
