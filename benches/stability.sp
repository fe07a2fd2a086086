potbandpass OTA loop stability

* supplies
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* bank enables of the code, every bank engaged at code 0 and none at code 3
.param stab_code=0
vbank1 bank1 0 {stab_code <= 2 ? vdd : 0}
vbank1_b bank1_b 0 {stab_code <= 2 ? 0 : vdd}
vbank2 bank2 0 {stab_code <= 1 ? vdd : 0}
vbank2_b bank2_b 0 {stab_code <= 1 ? 0 : vdd}
vbank3 bank3 0 {stab_code <= 0 ? vdd : 0}
vbank3_b bank3_b 0 {stab_code <= 0 ? 0 : vdd}

.include cells/pbp_biquad.spice

* first biquad with its own bias, loaded by the input switch and CI of the second
.subckt stab_bq1 vdd vss vcm p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b a_vg a_in b_vg b_in
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b
iref vdd iref 100n
xbias vdd vss iref vss vbn vbcn vbp vbcp pbp_bias
xbiquad vdd vss vcm vcm out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b vss vbn vbcn vbp vbcp
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b a_vg a_in va b_vg b_in stab_biquad1
ldc_a a_vg va 1e9
ldc_b b_vg out 1e9
xs_next_l1 next_ci out p1d p1d_b vdd vss pbp_tgate
xs_next_l2 next_ci vcm p2d p2d_b vdd vss pbp_tgate
xs_next_r1 next_r vcm p1 p1_b vdd vss pbp_tgate
xs_next_r2 next_r next_vg p2 p2_b vdd vss pbp_tgate
vnext_vg next_vg vcm 0
xnext vcm vcm vcm vcm vcm vcm next_r vcm next_ci vcm vcm vcm vcm vcm vcm vcm pbp_caps2
cw_mid out vss 30f
.ends stab_bq1

* second biquad with its own bias, loaded by the filter output
.subckt stab_bq2 vdd vss vcm p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b a_vg a_in b_vg b_in
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b
iref vdd iref 100n
xbias vdd vss iref vss vbn vbcn vbp vbcp pbp_bias
xbiquad vdd vss vcm vcm out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b vss vbn vbcn vbp vbcp
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b a_vg a_in va b_vg b_in stab_biquad2
ldc_a a_vg va 1e9
ldc_b b_vg out 1e9
cload out vss 1p
.ends stab_bq2

* one copy for each loop, pins p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b
* integrating: A in phase 1 and B in phase 2, the transfer phases
xint_a1 vdd 0 vcm vdd 0 vdd 0 0 vdd 0 vdd 0 vdd int_a1_r int_a1_f int_a1_x int_a1_x
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq1
xint_b1 vdd 0 vcm 0 vdd 0 vdd vdd 0 vdd 0 0 vdd int_b1_x int_b1_x int_b1_r int_b1_f
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq1
xint_a2 vdd 0 vcm vdd 0 vdd 0 0 vdd 0 vdd 0 vdd int_a2_r int_a2_f int_a2_x int_a2_x
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq2
xint_b2 vdd 0 vcm 0 vdd 0 vdd vdd 0 vdd 0 0 vdd int_b2_x int_b2_x int_b2_r int_b2_f
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq2
* hold: A in phase 2 and B in phase 1, summing node on its integrating capacitor alone
xhold_a1 vdd 0 vcm 0 vdd 0 vdd vdd 0 vdd 0 0 vdd hold_a1_r hold_a1_f hold_a1_x hold_a1_x
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq1
xhold_b1 vdd 0 vcm vdd 0 vdd 0 0 vdd 0 vdd 0 vdd hold_b1_x hold_b1_x hold_b1_r hold_b1_f
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq1
xhold_a2 vdd 0 vcm 0 vdd 0 vdd vdd 0 vdd 0 0 vdd hold_a2_r hold_a2_f hold_a2_x hold_a2_x
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq2
xhold_b2 vdd 0 vcm vdd 0 vdd 0 0 vdd 0 vdd 0 vdd hold_b2_x hold_b2_x hold_b2_r hold_b2_f
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq2
* reset: switch closed across the integrating capacitor, in either phase
xrst_a1p1 vdd 0 vcm vdd 0 vdd 0 0 vdd 0 vdd vdd 0 rst_a1p1_r rst_a1p1_f rst_a1p1_x rst_a1p1_x
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq1
xrst_a1p2 vdd 0 vcm 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 rst_a1p2_r rst_a1p2_f rst_a1p2_x rst_a1p2_x
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq1
xrst_b1p1 vdd 0 vcm vdd 0 vdd 0 0 vdd 0 vdd vdd 0 rst_b1p1_x rst_b1p1_x rst_b1p1_r rst_b1p1_f
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq1
xrst_b1p2 vdd 0 vcm 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 rst_b1p2_x rst_b1p2_x rst_b1p2_r rst_b1p2_f
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq1
xrst_a2p1 vdd 0 vcm vdd 0 vdd 0 0 vdd 0 vdd vdd 0 rst_a2p1_r rst_a2p1_f rst_a2p1_x rst_a2p1_x
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq2
xrst_a2p2 vdd 0 vcm 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 rst_a2p2_r rst_a2p2_f rst_a2p2_x rst_a2p2_x
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq2
xrst_b2p1 vdd 0 vcm vdd 0 vdd 0 0 vdd 0 vdd vdd 0 rst_b2p1_x rst_b2p1_x rst_b2p1_r rst_b2p1_f
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq2
xrst_b2p2 vdd 0 vcm 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 rst_b2p2_x rst_b2p2_x rst_b2p2_r rst_b2p2_f
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b stab_bq2

* loop probes, return side to forward side
vint_a1 int_a1_r int_a1_f dc 0 ac 1
iint_a1 0 int_a1_f dc 0 ac 0
vint_b1 int_b1_r int_b1_f dc 0 ac 1
iint_b1 0 int_b1_f dc 0 ac 0
vint_a2 int_a2_r int_a2_f dc 0 ac 1
iint_a2 0 int_a2_f dc 0 ac 0
vint_b2 int_b2_r int_b2_f dc 0 ac 1
iint_b2 0 int_b2_f dc 0 ac 0
vhold_a1 hold_a1_r hold_a1_f dc 0 ac 1
ihold_a1 0 hold_a1_f dc 0 ac 0
vhold_b1 hold_b1_r hold_b1_f dc 0 ac 1
ihold_b1 0 hold_b1_f dc 0 ac 0
vhold_a2 hold_a2_r hold_a2_f dc 0 ac 1
ihold_a2 0 hold_a2_f dc 0 ac 0
vhold_b2 hold_b2_r hold_b2_f dc 0 ac 1
ihold_b2 0 hold_b2_f dc 0 ac 0
vrst_a1p1 rst_a1p1_r rst_a1p1_f dc 0 ac 1
irst_a1p1 0 rst_a1p1_f dc 0 ac 0
vrst_a1p2 rst_a1p2_r rst_a1p2_f dc 0 ac 1
irst_a1p2 0 rst_a1p2_f dc 0 ac 0
vrst_b1p1 rst_b1p1_r rst_b1p1_f dc 0 ac 1
irst_b1p1 0 rst_b1p1_f dc 0 ac 0
vrst_b1p2 rst_b1p2_r rst_b1p2_f dc 0 ac 1
irst_b1p2 0 rst_b1p2_f dc 0 ac 0
vrst_a2p1 rst_a2p1_r rst_a2p1_f dc 0 ac 1
irst_a2p1 0 rst_a2p1_f dc 0 ac 0
vrst_a2p2 rst_a2p2_r rst_a2p2_f dc 0 ac 1
irst_a2p2 0 rst_a2p2_f dc 0 ac 0
vrst_b2p1 rst_b2p1_r rst_b2p1_f dc 0 ac 1
irst_b2p1 0 rst_b2p1_f dc 0 ac 0
vrst_b2p2 rst_b2p2_r rst_b2p2_f dc 0 ac 1
irst_b2p2 0 rst_b2p2_f dc 0 ac 0

.control
set num_threads=1
set loops = ( int_a1 int_b1 int_a2 int_b2 hold_a1 hold_b1 hold_a2 hold_b2 rst_a1p1 rst_a1p2 rst_b1p1 rst_b1p2 rst_a2p1 rst_a2p2 rst_b2p1 rst_b2p2 )

* run the voltage injection, then the current injection
ac dec 40 100 100meg
foreach k $loops
  alter v{$k} acmag=0
  alter i{$k} acmag=1
end
ac dec 40 100 100meg

* combine both runs into the loop gain, then find crossover and margin
foreach k $loops
  let tv = -ac1.v({$k}_r)/ac1.v({$k}_f)
  let ia = ac2.i(v{$k})
  let ti = -ia/(1+ia)
  let t_{$k} = (tv*ti-1)/(tv+ti+2)
  let tdb_{$k} = db(t_{$k})
  let tph_{$k} = 180/pi*cph(t_{$k})
  meas ac fc_{$k} when tdb_{$k}=0 fall=1
  meas ac ph_{$k} find tph_{$k} at=fc_{$k}
  let pm_{$k} = 180 + ph_{$k}
  print pm_{$k}
end

* report the worst loop of each configuration, integrating, hold and reset
let pm_int = min(min(pm_int_a1, pm_int_b1), min(pm_int_a2, pm_int_b2))
let pm_hold = min(min(pm_hold_a1, pm_hold_b1), min(pm_hold_a2, pm_hold_b2))
let pm_rst = min(min(min(pm_rst_a1p1, pm_rst_a1p2), min(pm_rst_b1p1, pm_rst_b1p2)), min(min(pm_rst_a2p1, pm_rst_a2p2), min(pm_rst_b2p1, pm_rst_b2p2)))
let fc_int = min(min(fc_int_a1, fc_int_b1), min(fc_int_a2, fc_int_b2))/1e3
echo configuration integrating
echo pm_deg = $&pm_int
echo configuration hold
echo pm_deg = $&pm_hold
echo configuration reset
echo pm_deg = $&pm_rst
echo ugbw_khz = $&fc_int
.endc
.end
