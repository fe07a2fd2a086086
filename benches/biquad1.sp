potbandpass biquad 1 alone, gain at 1.36 kHz, 100 mV peak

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

* bank enables of code 0, every bank engaged
vbank bank_src 0 {vdd}
vbank_b bank_b_src 0 0
rbank1 bank_src bank1 1k
rbank2 bank_src bank2 1k
rbank3 bank_src bank3 1k
rbank1_b bank_b_src bank1_b 1k
rbank2_b bank_b_src bank2_b 1k
rbank3_b bank_b_src bank3_b 1k

* phases and bias
xclkgen vdd 0 clk_gated clk_en p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b pbp_clkgen
xbias vdd 0 iref pd vbn vbcn vbp vbcp pbp_bias

xdut vdd 0 vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b pbp_biquad1

* load: the input switches and CI of biquad 2
* The summing-side plate of CI sits on vcm, where biquad 2 holds it in both phases. Its bank
* plates join the summing nodes at code 0, so they sit on vcm too.
xs_next_l1 next_ci out p1d p1d_b vdd 0 pbp_tgate
xs_next_l2 next_ci vcm p2d p2d_b vdd 0 pbp_tgate
xnext vcm vcm vcm vcm vcm vcm vcm vcm next_ci vcm vcm vcm vcm vcm vcm vcm pbp_caps2

.save v(in) v(out) v(rst) v(clk_gated)
.control
set wr_singlescale
set wr_vecnames
tran 1u 8.7m
wrdata biquad1.txt v(in) v(out) v(rst) v(clk_gated)
.endc
.end
