pbp_ctrl wake-up sequence and code change, kit cells beside the event-driven netlist
* The kit cells count right only with reltol=1e-4, chgtol=1e-17 and a 20 ns maximum step,
* so the run stops two periods after the code change loads.

.include build/ctrl/pbp_ctrl.spice
.include build/ctrl/pbp_ctrl_events.spice

* supply
vdd vdd 0 {vdd}

* clock, enable and code through 1 kOhm with 10 ns edges
* fsel reads 3 in power-down, 0 when en rises 3 us into a low half period, and 3 again
* 5 us after the release, while clk is high.
vclk clk_src 0 pulse(0 {vdd} 0 10n 10n 9.99u 20u)
ven en_src 0 pwl(0 0 13u 0 13.01u {vdd})
vfsel fsel_src 0 pwl(0 {vdd} 8u {vdd} 8.01u 0 205u 0 205.01u {vdd})
rclk_cells clk_src clk_cells 1k
ren_cells en_src en_cells 1k
rfsel1_cells fsel_src fsel1_cells 1k
rfsel0_cells fsel_src fsel0_cells 1k
rclk_events clk_src clk_events 1k
ren_events en_src en_events 1k
rfsel1_events fsel_src fsel1_events 1k
rfsel0_events fsel_src fsel0_events 1k

* kit cells at transistor level
xctrl_cells clk_cells en_cells fsel1_cells fsel0_cells pd_cells rst_cells rst_b_cells clk_en_cells
+ clk_gated_cells bank1_cells bank1_b_cells bank2_cells bank2_b_cells bank3_cells bank3_b_cells vdd 0
+ pbp_ctrl
xclkgen_cells vdd 0 clk_gated_cells clk_en_cells p1_cells p1_b_cells p1d_cells p1d_b_cells
+ p2_cells p2_b_cells p2d_cells p2d_b_cells pbp_clkgen

* synthesised netlist in Icarus
xctrl_events clk_events en_events fsel1_events fsel0_events pd_events rst_events rst_b_events
+ clk_en_events clk_gated_events bank1_events bank1_b_events bank2_events bank2_b_events bank3_events
+ bank3_b_events vdd 0 pbp_ctrl_events
xclkgen_events vdd 0 clk_gated_events clk_en_events p1_events p1_b_events p1d_events
+ p1d_b_events p2_events p2_b_events p2d_events p2d_b_events pbp_clkgen

* load each phase with its transmission gates and wiring
cp1_cells p1_cells 0 100f
cp1_b_cells p1_b_cells 0 100f
cp1d_cells p1d_cells 0 100f
cp1d_b_cells p1d_b_cells 0 100f
cp2_cells p2_cells 0 100f
cp2_b_cells p2_b_cells 0 100f
cp2d_cells p2d_cells 0 100f
cp2d_b_cells p2d_b_cells 0 100f
cp1_events p1_events 0 100f
cp1_b_events p1_b_events 0 100f
cp1d_events p1d_events 0 100f
cp1d_b_events p1d_b_events 0 100f
cp2_events p2_events 0 100f
cp2_b_events p2_b_events 0 100f
cp2d_events p2d_events 0 100f
cp2d_b_events p2d_b_events 0 100f

* load the control outputs with the reset, bank and bias switch gates
cpd_cells pd_cells 0 50f
crst_cells rst_cells 0 50f
crst_b_cells rst_b_cells 0 50f
cbank1_cells bank1_cells 0 50f
cbank1_b_cells bank1_b_cells 0 50f
cbank2_cells bank2_cells 0 50f
cbank2_b_cells bank2_b_cells 0 50f
cbank3_cells bank3_cells 0 50f
cbank3_b_cells bank3_b_cells 0 50f
cpd_events pd_events 0 50f
crst_events rst_events 0 50f
crst_b_events rst_b_events 0 50f
cbank1_events bank1_events 0 50f
cbank1_b_events bank1_b_events 0 50f
cbank2_events bank2_events 0 50f
cbank2_b_events bank2_b_events 0 50f
cbank3_events bank3_events 0 50f
cbank3_b_events bank3_b_events 0 50f

* tighten the tolerances for the kit cells
.option reltol=1e-4
.option chgtol=1e-17

.save v(en_cells) v(clk_cells) v(fsel1_cells) v(fsel0_cells) v(clk_en_cells) v(rst_cells) v(p1_cells) v(p2_cells)
.save v(bank1_cells) v(bank1_b_cells) v(bank2_cells) v(bank2_b_cells) v(bank3_cells) v(bank3_b_cells)
.save v(en_events) v(clk_events) v(fsel1_events) v(fsel0_events) v(clk_en_events) v(rst_events) v(p1_events) v(p2_events)
.save v(bank1_events) v(bank1_b_events) v(bank2_events) v(bank2_b_events) v(bank3_events) v(bank3_b_events)
.control
set wr_singlescale
set wr_vecnames
tran 5n 320u 0 20n
if length(time) lt 10
  echo "error: transient failed"
  quit 1
end
wrdata ctrl_sequence.txt v(en_cells) v(clk_cells) v(fsel1_cells) v(fsel0_cells) v(clk_en_cells) v(rst_cells) v(p1_cells) v(p2_cells) v(bank1_cells) v(bank1_b_cells) v(bank2_cells) v(bank2_b_cells) v(bank3_cells) v(bank3_b_cells) v(en_events) v(clk_events) v(fsel1_events) v(fsel0_events) v(clk_en_events) v(rst_events) v(p1_events) v(p2_events) v(bank1_events) v(bank1_b_events) v(bank2_events) v(bank2_b_events) v(bank3_events) v(bank3_b_events)
.endc
.end
