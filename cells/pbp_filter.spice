* potbandpass top level

.subckt pbp_filter vdd vss en clk iref vcm in out

* control and phases
xctrl clk en pd rst rst_b clk_en clk_gated vdd vss pbp_ctrl
xclkgen vdd vss clk_gated clk_en p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b pbp_clkgen

* bias
xbias vdd vss iref pd vbn vbcn vbp vbcp pbp_bias

* two sections, low pole first
xbq1 vdd vss vcm in mid p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ pbp_biquad1
xbq2 vdd vss vcm mid out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ pbp_biquad2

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
cw_mid mid vss 30f
cw_vcm vcm vss 80f
cw_bias_n vbn vss 40f
cw_bias_cn vbcn vss 40f
cw_bias_p vbp vss 40f
cw_bias_cp vbcp vss 40f
.ends pbp_filter
