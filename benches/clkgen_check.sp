pbp_ctrl and pbp_clkgen at 50 kHz from power-down through wake-up

* supply each block through its own sense source
vsupply vdd 0 {vdd}
vsense_ctrl vdd vdd_ctrl 0
vsense_clkgen vdd vdd_clkgen 0

* drive clock and enable through 1 kOhm with 10 ns edges
* en rises 2 us into a low clk half-period and falls while clk is high.
vclk clk_src 0 pulse(0 {vdd} 5u 10n 10n 9.99u 20u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 217u 0 217.01u {vdd} 790u {vdd} 790.01u 0)
ren en_src en 1k

* hold the code at 0 through 1 kOhm
rfsel1 fsel1 0 1k
rfsel0 fsel0 0 1k

* place the blocks under test
xctrl clk en fsel1 fsel0 pd rst rst_b clk_en clk_gated bank1 bank1_b bank2 bank2_b bank3 bank3_b vdd_ctrl 0
+ pbp_ctrl
xclkgen vdd_clkgen 0 clk_gated clk_en p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b pbp_clkgen

* load every phase with its transmission gates and wiring
cp1 p1 0 100f
cp1_b p1_b 0 100f
cp1d p1d 0 100f
cp1d_b p1d_b 0 100f
cp2 p2 0 100f
cp2_b p2_b 0 100f
cp2d p2d 0 100f
cp2d_b p2d_b 0 100f

* load the control outputs lightly
cpd pd 0 50f
crst rst 0 50f
crst_b rst_b 0 50f
cbank1 bank1 0 50f
cbank1_b bank1_b 0 50f
cbank2 bank2 0 50f
cbank2_b bank2_b 0 50f
cbank3 bank3 0 50f
cbank3_b bank3_b 0 50f

* tighten the charge tolerance for the kit's standard cells
* The default chgtol of 10 fC exceeds the gate charge of a small cell, so time
* steps grow across clock edges and a flip-flop can pass data on both edges.
.options reltol=1e-4 chgtol=1e-17

.save v(vdd) v(clk) v(en) v(clk_gated) v(clk_en) v(pd) v(rst) v(rst_b)
.save v(p1) v(p1_b) v(p1d) v(p1d_b) v(p2) v(p2_b) v(p2d) v(p2d_b)
.save i(vsense_ctrl) i(vsense_clkgen)

.control
set num_threads=1
tran 5n 800u 0 20n
if length(time) lt 10
  echo "error: transient failed"
  quit 1
end

meas tran supply_level find v(vdd) at=1u
let vhalf = supply_level / 2
let vlow = 0.1 * supply_level
let vhigh = 0.9 * supply_level

* preset every measured time so that a failed meas cannot pass as a result
* ngspice keeps the old value of a meas that fails.
let valid = 1
foreach name f1 f1d f1b f1db r2 r2d r2b r2db f2 f2d f2b f2db r1 r1d r1b r1db w1 w2 tr tf
  let $name = -1
end

foreach name t_en t_clk_en t_rst t_p1_fall t_p1d_fall t_en_fall t_rst_rise t_pd_rise t_clk_en_fall
  let $name = -1
end

* check the held phases in power-down
meas tran p1_held find v(p1) at=150u
meas tran p1d_held find v(p1d) at=150u
meas tran p2_held find v(p2) at=150u
meas tran p2d_held find v(p2d) at=150u
let held_ok = (p1_held gt vhigh) and (p1d_held gt vhigh) and (p2_held lt vlow) and (p2d_held lt vlow)
echo "held_p1_v = $&p1_held"
echo "held_p2_v = $&p2_held"
echo "held_ok = $&held_ok"

* measure the wake-up sequence
meas tran t_en when v(en)=vhalf rise=1
meas tran t_clk_en when v(clk_en)=vhalf rise=1
meas tran t_rst when v(rst)=vhalf fall=1
let en_to_clk_en_us = (t_clk_en - t_en) * 1e6
let en_to_rst_fall_us = (t_rst - t_en) * 1e6
echo "en_to_clk_en_us = $&en_to_clk_en_us"
let reset_periods = (t_rst - t_clk_en) / 20u
echo "en_to_rst_fall_us = $&en_to_rst_fall_us"
echo "reset_periods = $&reset_periods"

* measure non-overlap at 10 and 90 percent over five periods after reset
* A phase counts as off once it is below 10 percent (its inverse above 90),
* and as on from 10 percent (its inverse from 90), so the figure is conservative.
let gap_fall = 1
let gap_rise = 1
let width_p1 = 1
let width_p2 = 1
let edge_max = 0
let k = 0
repeat 5
  let t_start = 450u + k * 20u
  let t_mid = t_start + 10u
  let t_stop = t_start + 20u

  meas tran f1 when v(p1)=vlow fall=1 from=$&t_start
  meas tran f1d when v(p1d)=vlow fall=1 from=$&t_start
  meas tran f1b when v(p1_b)=vhigh rise=1 from=$&t_start
  meas tran f1db when v(p1d_b)=vhigh rise=1 from=$&t_start
  meas tran r2 when v(p2)=vlow rise=1 from=$&t_start
  meas tran r2d when v(p2d)=vlow rise=1 from=$&t_start
  meas tran r2b when v(p2_b)=vhigh fall=1 from=$&t_start
  meas tran r2db when v(p2d_b)=vhigh fall=1 from=$&t_start
  let first = min(min(min(f1, f1d), min(f1b, f1db)), min(min(r2, r2d), min(r2b, r2db)))
  let valid = valid * (first gt t_start)
  let on2 = min(min(r2, r2d), min(r2b, r2db))
  let off1 = max(max(f1, f1d), max(f1b, f1db))
  let gap_fall = min(gap_fall, on2 - off1)

  meas tran f2 when v(p2)=vlow fall=1 from=$&t_mid
  meas tran f2d when v(p2d)=vlow fall=1 from=$&t_mid
  meas tran f2b when v(p2_b)=vhigh rise=1 from=$&t_mid
  meas tran f2db when v(p2d_b)=vhigh rise=1 from=$&t_mid
  meas tran r1 when v(p1)=vlow rise=1 from=$&t_mid
  meas tran r1d when v(p1d)=vlow rise=1 from=$&t_mid
  meas tran r1b when v(p1_b)=vhigh fall=1 from=$&t_mid
  meas tran r1db when v(p1d_b)=vhigh fall=1 from=$&t_mid
  let first = min(min(min(f2, f2d), min(f2b, f2db)), min(min(r1, r1d), min(r1b, r1db)))
  let valid = valid * (first gt t_mid)
  let off2 = max(max(f2, f2d), max(f2b, f2db))
  let on1 = min(min(r1, r1d), min(r1b, r1db))
  let gap_rise = min(gap_rise, on1 - off2)

  meas tran w1 trig v(p1) val=vhalf rise=1 td=$&t_mid targ v(p1) val=vhalf fall=1 td=$&t_stop
  meas tran w2 trig v(p2) val=vhalf rise=1 td=$&t_start targ v(p2) val=vhalf fall=1 td=$&t_mid
  let valid = valid * (min(w1, w2) gt 5u)
  let width_p1 = min(width_p1, w1)
  let width_p2 = min(width_p2, w2)

  let k = k + 1
end

* measure 10 to 90 percent edges of every phase in the last period
let t_start = 530u
foreach node p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
  let tr = -1
  let tf = -1
  meas tran tr trig v($node) val=vlow rise=1 td=$&t_start targ v($node) val=vhigh rise=1 td=$&t_start
  meas tran tf trig v($node) val=vhigh fall=1 td=$&t_start targ v($node) val=vlow fall=1 td=$&t_start
  let valid = valid * (min(tr, tf) gt 0)
  let edge_max = max(edge_max, max(tr, tf))
end

let nonoverlap_fall_ns = gap_fall * 1e9
let nonoverlap_rise_ns = gap_rise * 1e9
let nonoverlap_ns = min(nonoverlap_fall_ns, nonoverlap_rise_ns)
let width_p1_us = width_p1 * 1e6
let width_p2_us = width_p2 * 1e6
let edge_max_ns = edge_max * 1e9
echo "nonoverlap_fall_ns = $&nonoverlap_fall_ns"
echo "nonoverlap_rise_ns = $&nonoverlap_rise_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "width_p1_us = $&width_p1_us"
echo "width_p2_us = $&width_p2_us"
echo "edge_max_ns = $&edge_max_ns"

* measure p1d delay behind p1 on its falling edge
meas tran t_p1_fall when v(p1)=vhalf fall=1 from=450u
meas tran t_p1d_fall when v(p1d)=vhalf fall=1 from=450u
let p1d_lag_ns = (t_p1d_fall - t_p1_fall) * 1e9
echo "p1d_lag_ns = $&p1d_lag_ns"

* average supply current over whole clock periods
meas tran i_pd_ctrl avg i(vsense_ctrl) from=100u to=200u
meas tran i_pd_clkgen avg i(vsense_clkgen) from=100u to=200u
meas tran i_on_ctrl avg i(vsense_ctrl) from=445u to=745u
meas tran i_on_clkgen avg i(vsense_clkgen) from=445u to=745u
let idd_pd_ctrl_na = i_pd_ctrl * 1e9
let idd_pd_clkgen_na = i_pd_clkgen * 1e9
let idd_pd_na = idd_pd_ctrl_na + idd_pd_clkgen_na
let idd_active_ctrl_ua = i_on_ctrl * 1e6
let idd_active_clkgen_ua = i_on_clkgen * 1e6
let idd_active_ua = idd_active_ctrl_ua + idd_active_clkgen_ua
echo "idd_pd_ctrl_na = $&idd_pd_ctrl_na"
echo "idd_pd_clkgen_na = $&idd_pd_clkgen_na"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_active_ctrl_ua = $&idd_active_ctrl_ua"
echo "idd_active_clkgen_ua = $&idd_active_clkgen_ua"
echo "idd_active_ua = $&idd_active_ua"

* check that en falling acts at once
meas tran t_en_fall when v(en)=vhalf fall=1
meas tran t_rst_rise when v(rst)=vhalf rise=1 from=700u
meas tran t_pd_rise when v(pd)=vhalf rise=1 from=700u
meas tran t_clk_en_fall when v(clk_en)=vhalf fall=1 from=700u
let en_fall_to_rst_ns = (t_rst_rise - t_en_fall) * 1e9
let en_fall_to_pd_ns = (t_pd_rise - t_en_fall) * 1e9
let en_fall_to_clk_en_ns = (t_clk_en_fall - t_en_fall) * 1e9
echo "en_fall_to_rst_ns = $&en_fall_to_rst_ns"
echo "en_fall_to_pd_ns = $&en_fall_to_pd_ns"
echo "en_fall_to_clk_en_ns = $&en_fall_to_clk_en_ns"
meas tran p1_after find v(p1) at=799u
meas tran p2_after find v(p2) at=799u
echo "after_en_fall_p1_v = $&p1_after"
echo "after_en_fall_p2_v = $&p2_after"

* fail on any missing measurement
let times_valid = (t_en gt 0) and (t_clk_en gt t_en) and (t_rst gt t_clk_en) and (t_p1d_fall gt t_p1_fall)
let times_valid = times_valid and (t_rst_rise gt t_en_fall) and (t_pd_rise gt t_en_fall) and (t_clk_en_fall gt t_en_fall)
let valid = valid * times_valid * (reset_periods gt 7.9) * (reset_periods lt 8.1)
if valid eq 0
  echo "error: a measurement failed"
  quit 1
end
quit 0
.endc

.end
