potbandpass gain at 1.36 kHz, 100 mV peak
* gain_db is the 1.36 kHz component of the valid samples of v(out), 0.2 us before each rising
* clk edge, over the last two whole input periods (8.95 ms run, window from 7.48 ms), divided by
* the component of v(in) at the same instants. Reset falls 0.19 ms after en, so the window opens
* more than five 1.45 ms envelope time constants later. The waveform file also holds
* v(xdut.rst), so that a run whose reset rises again fails.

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
vin in_src 0 sin({vdd/2} 0.1 1.36k)
rin in_src in 1k

xdut vdd 0 en clk iref vcm in out pbp_filter
cload out 0 1p

.save v(in) v(out) v(clk) v(xdut.rst)
.control
set wr_singlescale
set wr_vecnames
tran 1u 8.95m
wrdata gain.txt v(in) v(out) v(clk) v(xdut.rst)
.endc
.end
