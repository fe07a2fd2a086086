potbandpass clock generator extracted, non-overlap under the load of both biquads

.include build/netlist/pbp_bias.spice
.csparam vdd={vdd}

* supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vref vref 0 {vdd}
iref vref iref 100n

* gated clock and controls through 1 kOhm with 10 ns edges, in the order of a wake-up
* pd falls at 2 us, clk_en rises just after the rising clock edge at 40 us and rst falls four
* periods later. At 255 us, inside phase 2, en falls, so clk_en falls and pd and rst rise at once.
vclk clk_src 0 pulse(0 {vdd} 0 10n 10n 9.99u 20u)
rclk clk_src clk_gated 1k
vclk_en clk_en_src 0 pwl(0 0 40.1u 0 40.11u {vdd} 255u {vdd} 255.01u 0)
rclk_en clk_en_src clk_en 1k
vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 255u 0 255.01u {vdd})
rpd pd_src pd 1k
vrst rst_src 0 pwl(0 {vdd} 120.1u {vdd} 120.11u 0 255u 0 255.01u {vdd})
rrst rst_src rst 1k
vrst_b rst_b_src 0 pwl(0 0 120.1u 0 120.11u {vdd} 255u {vdd} 255.01u 0)
rrst_b rst_b_src rst_b 1k
rin vcm in 1k

* bank enables of code 0, every bank engaged
vbank bank_src 0 {vdd}
vbank_b bank_b_src 0 0
rbank1 bank_src bank1 1k
rbank2 bank_src bank2 1k
rbank3 bank_src bank3 1k
rbank1_b bank_b_src bank1_b 1k
rbank2_b bank_b_src bank2_b 1k
rbank3_b bank_b_src bank3_b 1k

* generator and bias
xclkgen vdd 0 clk_gated clk_en p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b pbp_clkgen
xbias vdd 0 iref pd vbn vbcn vbp vbcp pbp_bias

* load: both extracted biquads in cascade, as in the filter
xbq1 vdd 0 vcm in mid p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b pbp_biquad1
xbq2 vdd 0 vcm mid out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b pbp_biquad2
cout out 0 1p

* top-level phase lines between the generator and the biquads, at the filter's estimate
cw_p1 p1 0 60f
cw_p1_b p1_b 0 60f
cw_p1d p1d 0 60f
cw_p1d_b p1d_b 0 60f
cw_p2 p2 0 60f
cw_p2_b p2_b 0 60f
cw_p2d p2d 0 60f
cw_p2d_b p2d_b 0 60f

.save v(vdd) v(clk_gated) v(clk_en)
.save v(p1) v(p1_b) v(p1d) v(p1d_b) v(p2) v(p2_b) v(p2d) v(p2d_b)
.control
set wr_singlescale
set wr_vecnames
tran 1n 260u 0 10n
wrdata clkgen.txt v(vdd) v(clk_gated) v(clk_en) v(p1) v(p1_b) v(p1d) v(p1d_b) v(p2) v(p2_b) v(p2d) v(p2d_b)
.endc
.end
