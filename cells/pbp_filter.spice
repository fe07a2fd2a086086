* potbandpass top level

.subckt pbp_filter vdd vss en fsel1 fsel0 clk iref vcm in out

* control, bank enables and phases
xctrl clk en fsel1 fsel0 pd rst rst_b clk_en clk_gated bank1 bank1_b bank2 bank2_b bank3 bank3_b
+ vdd vss pbp_ctrl
xclkgen vdd vss clk_gated clk_en p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b pbp_clkgen

* bias
xbias vdd vss iref pd vbn vbcn vbp vbcp pbp_bias

* two sections, low pole first
xbq1 vdd vss vcm in mid p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b pbp_biquad1
xbq2 vdd vss vcm mid out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b pbp_biquad2

* estimated wire loads
* Phase lines cross both biquads, about 400 um of metal 1 and 2 each, so 60 fF.
cw_p1 p1 vss 60f
cw_p1_b p1_b vss 60f
cw_p1d p1d vss 60f
cw_p1d_b p1d_b vss 60f
cw_p2 p2 vss 60f
cw_p2_b p2_b vss 60f
cw_p2d p2d vss 60f
cw_p2d_b p2d_b vss 60f
cw_rst rst vss 40f
cw_rst_b rst_b vss 40f
* Bank enables run along the far side of both arrays to their switches, about 300 um, so 40 fF.
cw_bank1 bank1 vss 40f
cw_bank1_b bank1_b vss 40f
cw_bank2 bank2 vss 40f
cw_bank2_b bank2_b vss 40f
cw_bank3 bank3 vss 40f
cw_bank3_b bank3_b vss 40f
cw_mid mid vss 30f
cw_vcm vcm vss 80f
cw_bias_n vbn vss 40f
cw_bias_cn vbcn vss 40f
cw_bias_p vbp vss 40f
cw_bias_cp vbcp vss 40f
.ends pbp_filter
