potbandpass wake-up from enable
* bias_settle_us is the largest time after en rises for vbn, vbcn, vbp and vbcp to stay within
* 2% of their step from the parked level to the level at the end of the run.
* out_settle_ms is the time after en rises from which every valid output sample (0.2 us before a
* rising clk edge, the end of phase 2) stays within 10 mV of the mean of the samples in the last
* millisecond. The 3.5 ms run leaves 2 ms after any settling time up to 1.5 ms, and the
* measurement fails rather than report a later one.
* The input is held at vcm, so the output settles to its quiescent level.

.include cells/pbp_filter.spice
.include cells/pbp_biquad.spice
.include build/ctrl/pbp_ctrl.spice

* supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vref vref 0 {vdd}
iref vref iref 100n

* clock and enable through 1 kOhm; en rises 3 us after a rising clk edge
* Each edge is given in 1 ns points so that a time point falls on it. The kit flip-flops of
* pbp_ctrl take the wrong edge when one time step straddles a clock edge.
vclk clk_src 0 pwl(0n 0 1n {0.1*vdd} 2n {0.2*vdd} 3n {0.3*vdd} 4n {0.4*vdd} 5n {0.5*vdd}
+ 6n {0.6*vdd} 7n {0.7*vdd} 8n {0.8*vdd} 9n {0.9*vdd} 10n {vdd} 10.000u {vdd}
+ 10.001u {0.9*vdd} 10.002u {0.8*vdd} 10.003u {0.7*vdd} 10.004u {0.6*vdd} 10.005u {0.5*vdd} 10.006u {0.4*vdd}
+ 10.007u {0.3*vdd} 10.008u {0.2*vdd} 10.009u {0.1*vdd} 10.010u 0 20.000u 0) r=0
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 53u 0 53.01u {vdd})
ren en_src en 1k

* input held at vcm through 1 kOhm
vin in_src 0 {vdd/2}
rin in_src in 1k

xdut vdd 0 en clk iref vcm in out pbp_filter
cload out 0 1p

.save v(en) v(clk) v(out) v(xdut.vbn) v(xdut.vbcn) v(xdut.vbp) v(xdut.vbcp)
.control
set wr_singlescale
set wr_vecnames
tran 1u 3.5m
wrdata wake.txt v(en) v(clk) v(out) v(xdut.vbn) v(xdut.vbcn) v(xdut.vbp) v(xdut.vbcp)
.endc
.end
