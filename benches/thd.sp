potbandpass THD at 1.36 kHz, 300 mV peak
* thd_db is the power of harmonics 2 to 5 of v(out) over its 1.36 kHz component, over the
* last two whole input periods (8.95 ms run, window from 7.48 ms). Reset falls about
* 0.25 ms after en, so the window opens more than five 1.45 ms envelope time constants later.

.include cells/pbp_filter.spice
.include cells/pbp_biquad.spice
.include build/ctrl/pbp_ctrl.spice
.csparam vdd={vdd}

* supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vref vref 0 {vdd}
iref vref iref 100n

* clock and enable through 1 kOhm with 10 ns edges
* Each edge is given in 1 ns points so that a time point falls on it. The kit flip-flops of
* pbp_ctrl take the wrong edge when one time step straddles a clock edge.
vclk clk_src 0 pwl(0n 0 1n {0.1*vdd} 2n {0.2*vdd} 3n {0.3*vdd} 4n {0.4*vdd} 5n {0.5*vdd}
+ 6n {0.6*vdd} 7n {0.7*vdd} 8n {0.8*vdd} 9n {0.9*vdd} 10n {vdd} 10.000u {vdd}
+ 10.001u {0.9*vdd} 10.002u {0.8*vdd} 10.003u {0.7*vdd} 10.004u {0.6*vdd} 10.005u {0.5*vdd} 10.006u {0.4*vdd}
+ 10.007u {0.3*vdd} 10.008u {0.2*vdd} 10.009u {0.1*vdd} 10.010u 0 20.000u 0) r=0
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 13u 0 13.01u {vdd})
ren en_src en 1k

* input through 1 kOhm
vin in_src 0 sin({vdd/2} 0.3 1.36k)
rin in_src in 1k

xdut vdd 0 en clk iref vcm in out pbp_filter
cload out 0 1p

.save v(in) v(out)
.control
set wr_singlescale
set wr_vecnames
tran 1u 8.95m
wrdata thd.txt v(in) v(out)
.endc
.end
