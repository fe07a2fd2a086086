* potbandpass biquads

* Fleischer-Laker biquad core
* Integrator A transfers in p1, integrator B in p2. Summing-side switches open on p1/p2,
* signal-side switches on the later-falling p1d/p2d (bottom-plate sampling).
* a_inn and b_inn are the OTAs' inverting inputs. The biquads tie them to the summing nodes
* a_vg and b_vg, and the stability bench opens them for its loop probes.
.subckt pbp_biquad_core vdd vss vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd
+ vbn vbcn vbp vbcp a_vg a_inn va cf_r cf_l b_vg b_inn b_r cc_l ci_l cq_l
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b ca_b1 ca_b2 ca_b3 cb_b1 cb_b2 cb_b3

* OTAs
xota_a vdd vss vcm a_inn va vbn vbcn vbp vbcp pd pbp_ota
xota_b vdd vss vcm b_inn out vbn vbcn vbp vbcp pd pbp_ota

* CF, inverting non-delayed into A
xs_cf_l1 cf_l out p1d p1d_b vdd vss pbp_tgate
xs_cf_l2 cf_l vcm p2d p2d_b vdd vss pbp_tgate
xs_cf_r1 cf_r a_vg p1 p1_b vdd vss pbp_tgate
xs_cf_r2 cf_r vcm p2 p2_b vdd vss pbp_tgate

* shared summing-side plate of CC, CI, CQ into B
xs_b_r1 b_r vcm p1 p1_b vdd vss pbp_tgate
xs_b_r2 b_r b_vg p2 p2_b vdd vss pbp_tgate

* CC, non-inverting delayed from A
xs_cc_l1 cc_l va p1d p1d_b vdd vss pbp_tgate
xs_cc_l2 cc_l vcm p2d p2d_b vdd vss pbp_tgate

* CI, non-inverting delayed from the input
xs_ci_l1 ci_l in p1d p1d_b vdd vss pbp_tgate
xs_ci_l2 ci_l vcm p2d p2d_b vdd vss pbp_tgate

* CQ, inverting non-delayed damping of B
xs_cq_l1 cq_l vcm p1d p1d_b vdd vss pbp_tgate
xs_cq_l2 cq_l out p2d p2d_b vdd vss pbp_tgate

* reset across both integrating capacitors
xs_rst_a a_vg va rst rst_b vdd vss pbp_tgate
xs_rst_b b_vg out rst rst_b vdd vss pbp_tgate

* banks of CA and CB
* A series gate joins each bank's top plate to its summing node. Its pbp_tgate stays under
* 200 kOhm, so the doublet with the bank sits near 0.5 us and costs about a degree at
* crossover. A disengaged bank's top plate is shorted to its OTA output instead of vcm, so
* the bank keeps no charge and loads the output only with its bottom-plate parasitic.
xs_ca_b1 ca_b1 a_vg bank1 bank1_b vdd vss pbp_tgate
xs_ca_p1 ca_b1 va bank1_b bank1 vdd vss pbp_tgate
xs_ca_b2 ca_b2 a_vg bank2 bank2_b vdd vss pbp_tgate
xs_ca_p2 ca_b2 va bank2_b bank2 vdd vss pbp_tgate
xs_ca_b3 ca_b3 a_vg bank3 bank3_b vdd vss pbp_tgate
xs_ca_p3 ca_b3 va bank3_b bank3 vdd vss pbp_tgate
xs_cb_b1 cb_b1 b_vg bank1 bank1_b vdd vss pbp_tgate
xs_cb_p1 cb_b1 out bank1_b bank1 vdd vss pbp_tgate
xs_cb_b2 cb_b2 b_vg bank2 bank2_b vdd vss pbp_tgate
xs_cb_p2 cb_b2 out bank2_b bank2 vdd vss pbp_tgate
xs_cb_b3 cb_b3 b_vg bank3 bank3_b vdd vss pbp_tgate
xs_cb_p3 cb_b3 out bank3_b bank3 vdd vss pbp_tgate
.ends pbp_biquad_core

* first biquad, low pole
* This is the schematic that the layout of biquad 1 is compared with, so it holds no wire load.
* Its wiring comes from the extracted layout.
.subckt pbp_biquad1 vdd vss vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd
+ vbn vbcn vbp vbcp bank1 bank1_b bank2 bank2_b bank3 bank3_b
xcore vdd vss vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ a_vg a_vg va cf_r cf_l b_vg b_vg b_r cc_l ci_l cq_l
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b ca_b1 ca_b2 ca_b3 cb_b1 cb_b2 cb_b3 pbp_biquad_core
xcaps a_vg va cf_r cf_l b_vg out b_r cc_l ci_l cq_l ca_b1 ca_b2 ca_b3 cb_b1 cb_b2 cb_b3 ci_b2
+ pbp_caps1

* bank of CI1, engaged at codes 0 and 1
* Its bottom plate follows ci_l through a static gate. While disengaged it is shorted to its
* top plate b_r, not parked at vcm, because a unit held on one plate still samples kT/C onto b_r
* every period. Both are pbp_tgate, whose resistance adds to the input switch's.
xs_ci_b2 ci_b2 ci_l bank2 bank2_b vdd vss pbp_tgate
xs_ci_p2 ci_b2 b_r bank2_b bank2 vdd vss pbp_tgate
.ends pbp_biquad1

* second biquad, high pole
* Like biquad 1, it is the schematic of its layout and holds no wire load.
.subckt pbp_biquad2 vdd vss vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd
+ vbn vbcn vbp vbcp bank1 bank1_b bank2 bank2_b bank3 bank3_b
xcore vdd vss vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
+ a_vg a_vg va cf_r cf_l b_vg b_vg b_r cc_l ci_l cq_l
+ bank1 bank1_b bank2 bank2_b bank3 bank3_b ca_b1 ca_b2 ca_b3 cb_b1 cb_b2 cb_b3 pbp_biquad_core
xcaps a_vg va cf_r cf_l b_vg out b_r cc_l ci_l cq_l ca_b1 ca_b2 ca_b3 cb_b1 cb_b2 cb_b3 pbp_caps2
.ends pbp_biquad2

* estimated wire loads of a biquad simulated as schematic, for the stability bench
* Summing nodes are kept short beside their OTA, so 10 fF. OTA outputs run to the array and
* the next stage, so 40 fF. Switch-to-plate nets, bank plates included, are 15 fF.
.subckt pbp_biquad_wires vss a_vg va cf_r cf_l b_vg out b_r cc_l ci_l cq_l
+ ca_b1 ca_b2 ca_b3 cb_b1 cb_b2 cb_b3
cw_a_vg a_vg vss 10f
cw_b_vg b_vg vss 10f
cw_va va vss 40f
cw_out out vss 40f
cw_cf_r cf_r vss 15f
cw_cf_l cf_l vss 15f
cw_b_r b_r vss 15f
cw_cc_l cc_l vss 15f
cw_ci_l ci_l vss 15f
cw_cq_l cq_l vss 15f
cw_ca_b1 ca_b1 vss 15f
cw_ca_b2 ca_b2 vss 15f
cw_ca_b3 ca_b3 vss 15f
cw_cb_b1 cb_b1 vss 15f
cw_cb_b2 cb_b2 vss 15f
cw_cb_b3 cb_b3 vss 15f
.ends pbp_biquad_wires
