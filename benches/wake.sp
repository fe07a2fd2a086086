potbandpass wake-up from enable
* bias_settle_us is the largest time after en rises for vbn, vbcn, vbp and vbcp to stay within
* 2% of their step from the parked level to the level at the end of the run.
* out_settle_ms is the time after en rises from which every valid output sample (0.2 us before a
* rising clk edge, the end of phase 2) stays within 10 mV of the mean of the samples in the last
* millisecond. The 3.5 ms run leaves 2 ms after any settling time up to 1.5 ms, and the
* measurement fails rather than report a later one.
* The input is held at vcm, so the output settles to its quiescent level.
* The waveform file also holds v(xdut.rst), so that a run whose reset rises again fails.

.include cells/pbp_filter.spice
.include cells/pbp_biquad.spice
.include build/ctrl/pbp_ctrl_cosim.spice

* supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vref vref 0 {vdd}
iref vref iref 100n

* clock and enable through 1 kOhm with 10 ns edges; en rises 3 us into a low half period
vclk clk_src 0 pulse(0 {vdd} 0 10n 10n 9.99u 20u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 53u 0 53.01u {vdd})
ren en_src en 1k

* input held at vcm through 1 kOhm
vin in_src 0 {vdd/2}
rin in_src in 1k

xdut vdd 0 en clk iref vcm in out pbp_filter
cload out 0 1p

.save v(en) v(clk) v(out) v(xdut.vbn) v(xdut.vbcn) v(xdut.vbp) v(xdut.vbcp) v(xdut.rst)
.control
set wr_singlescale
set wr_vecnames
tran 1u 3.5m
wrdata wake.txt v(en) v(clk) v(out) v(xdut.vbn) v(xdut.vbcn) v(xdut.vbp) v(xdut.vbcp) v(xdut.rst)
.endc
.end
