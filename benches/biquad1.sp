potbandpass biquad 1 alone, gain at 1.36 kHz, 100 mV peak
* gain_error_db is the gain of biquad 1 from in to out over the last two whole input periods
* (8.7 ms run, window from 7.23 ms, 7 ms after reset falls) less the gain that the capacitor
* plan predicts. The output is taken at the end of each phase 2, where it is valid. Biquad 1 is
* the extracted layout, the clock generator and the bias are schematics, and the controls that
* pbp_ctrl makes come from sources with its sequence.

.include build/netlist/pbp_clkgen.spice
.include build/netlist/pbp_bias.spice
.include build/netlist/pbp_tgate.spice
.include build/netlist/pbp_ota.spice
.include cells/pbp_caps.spice
.csparam vdd={vdd}

* supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vref vref 0 {vdd}
iref vref iref 100n

* gated clock, controls and input through 1 kOhm with 10 ns edges
* pd falls at 10 us, clk_en rises just after the clock edge at 40 us, rst falls eight periods later.
vclk clk_src 0 pulse(0 {vdd} 0 10n 10n 9.99u 20u)
rclk clk_src clk_gated 1k
vpd pd_src 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
rpd pd_src pd 1k
vclk_en clk_en_src 0 pwl(0 0 40.1u 0 40.11u {vdd})
rclk_en clk_en_src clk_en 1k
vrst rst_src 0 pwl(0 {vdd} 200.1u {vdd} 200.11u 0)
rrst rst_src rst 1k
vrst_b rst_b_src 0 pwl(0 0 200.1u 0 200.11u {vdd})
rrst_b rst_b_src rst_b 1k
vin in_src 0 sin({vdd/2} 0.1 1.36k)
rin in_src in 1k

* phases and bias
xclkgen vdd 0 clk_gated clk_en p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b pbp_clkgen
xbias vdd 0 iref pd vbn vbcn vbp vbcp pbp_bias

xdut vdd 0 vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ pbp_biquad1

* load: the input switches and CI of biquad 2
* The summing-side plate of CI sits on vcm, where biquad 2 holds it in both phases.
xs_next_l1 next_ci out p1d p1d_b vdd 0 pbp_tgate
xs_next_l2 next_ci vcm p2d p2d_b vdd 0 pbp_tgate
xnext vcm vcm vcm vcm vcm vcm vcm vcm next_ci vcm pbp_caps2

.save v(in) v(out) v(rst) v(clk_gated)
.control
set wr_singlescale
set wr_vecnames
tran 1u 8.7m
wrdata biquad1.txt v(in) v(out) v(rst) v(clk_gated)
.endc
.end
