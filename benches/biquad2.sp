potbandpass biquad 2 alone, gain at 1.36 kHz, 100 mV peak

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

* gated clock and controls through 1 kOhm with 10 ns edges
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

* source: the output of biquad 1
* Biquad 2 samples its input in phase 1, while biquad 1's output OTA holds with CB across it at a
* feedback factor near one. The source is therefore that OTA as a follower, loaded as in the
* filter by the sampling of CF and CQ of biquad 1 and by the estimated top-level wire of mid.
vsig sig 0 sin({vdd/2} 0.1 1.36k)
xsource vdd 0 sig in in vbn vbcn vbp vbcp pd pbp_ota
xs_prev_cf1 prev_cf in p1d p1d_b vdd 0 pbp_tgate
xs_prev_cf2 prev_cf vcm p2d p2d_b vdd 0 pbp_tgate
xs_prev_cq1 prev_cq vcm p1d p1d_b vdd 0 pbp_tgate
xs_prev_cq2 prev_cq in p2d p2d_b vdd 0 pbp_tgate
xprev vcm vcm vcm prev_cf vcm vcm vcm vcm vcm prev_cq vcm vcm vcm vcm vcm vcm vcm pbp_caps1
cw_mid in 0 30f

xdut vdd 0 vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b pbp_biquad2

* output load of the specification
cload out 0 1p

.save v(in) v(out) v(rst) v(clk_gated)
.control
set wr_singlescale
set wr_vecnames
tran 1u 8.7m
wrdata biquad2.txt v(in) v(out) v(rst) v(clk_gated)
.endc
.end
