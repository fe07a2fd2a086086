potbandpass code change from 3 to 0 with the tone of code 3 on the input

.include cells/pbp_filter.spice
.include cells/pbp_biquad.spice
.include build/ctrl/pbp_ctrl_cosim.spice
.csparam vdd={vdd}

* supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vref vref 0 {vdd}
iref vref iref 100n

* clock and enable through 1 kOhm with 10 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 10n 10n 9.99u 20u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 13u 0 13.01u {vdd})
ren en_src en 1k

* 100 mV at the centre of code 3 through 1 kOhm
vin in_src 0 sin({vdd/2} 0.1 {1360*2*sqrt(2)})
rin in_src in 1k

* code 3 from the start, then 0, 3 us into a clk period
* Code 3's envelope time constants are 0.51 and 0.43 ms, so its tone has built up by the change.
vfsel1 fsel1_src 0 pwl(0 {vdd} 2.003m {vdd} 2.00301m 0)
rfsel1 fsel1_src fsel1 1k
vfsel0 fsel0_src 0 pwl(0 {vdd} 2.003m {vdd} 2.00301m 0)
rfsel0 fsel0_src fsel0 1k

xdut vdd 0 en fsel1 fsel0 clk iref vcm in out pbp_filter
cload out 0 1p

.save v(in) v(fsel1) v(fsel0) v(clk) v(out) v(xdut.rst)
.control
set wr_singlescale
set wr_vecnames
* record the code, the valid samples and the reset for measure.py retune
tran 1u 7.5m
wrdata retune.txt v(in) v(fsel1) v(fsel0) v(clk) v(out) v(xdut.rst)
.endc
.end
