potbandpass power-down current

.include cells/pbp_filter.spice
.include cells/pbp_biquad.spice
.include build/ctrl/pbp_ctrl.spice

* supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vref vref 0 {vdd}
iref vref iref 100n

* clock running, enable held low, through 1 kOhm
* Each edge is given in 1 ns points so that a time point falls on it. The kit flip-flops of
* pbp_ctrl take the wrong edge when one time step straddles a clock edge.
vclk clk_src 0 pwl(0n 0 1n {0.1*vdd} 2n {0.2*vdd} 3n {0.3*vdd} 4n {0.4*vdd} 5n {0.5*vdd}
+ 6n {0.6*vdd} 7n {0.7*vdd} 8n {0.8*vdd} 9n {0.9*vdd} 10n {vdd} 10.000u {vdd}
+ 10.001u {0.9*vdd} 10.002u {0.8*vdd} 10.003u {0.7*vdd} 10.004u {0.6*vdd} 10.005u {0.5*vdd} 10.006u {0.4*vdd}
+ 10.007u {0.3*vdd} 10.008u {0.2*vdd} 10.009u {0.1*vdd} 10.010u 0 20.000u 0) r=0
rclk clk_src clk 1k
ven en_src 0 0
ren en_src en 1k

* input at vcm through 1 kOhm
vin in_src 0 {vdd/2}
rin in_src in 1k

* code through 1 kOhm
.param fsel=0
vfsel1 fsel1_src 0 {vdd*floor(fsel/2)}
rfsel1 fsel1_src fsel1 1k
vfsel0 fsel0_src 0 {vdd*(fsel-2*floor(fsel/2))}
rfsel0 fsel0_src fsel0 1k

xdut vdd 0 en fsel1 fsel0 clk iref vcm in out pbp_filter
cload out 0 1p

* four OTAs alone, parked as the bias generator and reset switches leave them
vdd_ota vdd_ota 0 {vdd}
xota1 vdd_ota 0 vcm ota_out1 ota_out1 0 0 vdd_ota vdd_ota vdd_ota pbp_ota
xota2 vdd_ota 0 vcm ota_out2 ota_out2 0 0 vdd_ota vdd_ota vdd_ota pbp_ota
xota3 vdd_ota 0 vcm ota_out3 ota_out3 0 0 vdd_ota vdd_ota vdd_ota pbp_ota
xota4 vdd_ota 0 vcm ota_out4 ota_out4 0 0 vdd_ota vdd_ota vdd_ota pbp_ota

* bias generator alone, its reference clamped
vdd_bias vdd_bias 0 {vdd}
vref_bias vref_bias 0 {vdd}
iref_bias vref_bias iref_bias 100n
xbias_alone vdd_bias 0 iref_bias vdd_bias b_vbn b_vbcn b_vbp b_vbcp pbp_bias

* clock generator alone, stopped
vdd_clkgen vdd_clkgen 0 {vdd}
xclkgen_alone vdd_clkgen 0 0 0 g_p1 g_p1_b g_p1d g_p1d_b g_p2 g_p2_b g_p2d g_p2d_b pbp_clkgen

* control logic alone, clk running at its pin
vdd_ctrl vdd_ctrl 0 {vdd}
rclk_ctrl clk_src clk_ctrl 1k
xctrl_alone clk_ctrl 0 0 0 c_pd c_rst c_rst_b c_clk_en c_clk_gated c_bank1 c_bank1_b c_bank2 c_bank2_b
+ c_bank3 c_bank3_b vdd_ctrl 0 pbp_ctrl

.save v(clk) i(vdd) i(vdd_ota) i(vdd_bias) i(vdd_clkgen) i(vdd_ctrl)
.control
set wr_singlescale
set wr_vecnames
* record each supply current for measure.py powerdown
tran 1u 0.55m
wrdata powerdown.txt v(clk) i(vdd) i(vdd_ota) i(vdd_bias) i(vdd_clkgen) i(vdd_ctrl)
.endc
.end
