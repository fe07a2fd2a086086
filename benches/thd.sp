potbandpass THD at 1.36 kHz, 300 mV peak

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

* input through 1 kOhm
vin in_src 0 sin({vdd/2} 0.3 1.36k)
rin in_src in 1k

* code through 1 kOhm
.param fsel=0
vfsel1 fsel1_src 0 {vdd*floor(fsel/2)}
rfsel1 fsel1_src fsel1 1k
vfsel0 fsel0_src 0 {vdd*(fsel-2*floor(fsel/2))}
rfsel0 fsel0_src fsel0 1k

xdut vdd 0 en fsel1 fsel0 clk iref vcm in out pbp_filter
cload out 0 1p

.save v(in) v(out) v(clk) v(xdut.rst)
.control
set wr_singlescale
set wr_vecnames
* record the valid samples and the reset for measure.py thd
tran 1u 8.95m
wrdata thd.txt v(in) v(out) v(clk) v(xdut.rst)
.endc
.end
