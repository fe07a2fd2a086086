* OTA DC figures for the filter model, one OTA at vcm on a bias that feeds four OTAs

* supplies and reference
vdc_dd dc_vdd 0 {vdd}
vdc_cm dc_vcm 0 {vdd/2}
vdc_ref dc_vref 0 {vdd}
idc_ref dc_vref dc_iref 100n

* bias, loaded by four OTAs as in the filter
xdc_bias dc_vdd 0 dc_iref 0 dc_vbn dc_vbcn dc_vbp dc_vbcp pbp_bias
xdc_load1 dc_vdd 0 dc_vcm dc_load1 dc_load1 dc_vbn dc_vbcn dc_vbp dc_vbcp 0 pbp_ota
xdc_load2 dc_vdd 0 dc_vcm dc_load2 dc_load2 dc_vbn dc_vbcn dc_vbp dc_vbcp 0 pbp_ota

* open loop: DC feedback through 1 TH, drive through 1 F, 1 pF filter load
xdc_gain dc_vdd 0 dc_vcm dc_gain_inn dc_gain_out dc_vbn dc_vbcn dc_vbp dc_vbcp 0 pbp_ota
ldc_gain dc_gain_out dc_gain_inn 1e12
cdc_gain dc_gain_inn dc_gain_ac 1
vdc_gain dc_gain_ac dc_vcm dc 0 ac 1
cdc_gain_load dc_gain_out 0 1p

* inverting gain of -1 with an ideal divider, input swept around vcm
xdc_range dc_vdd 0 dc_vcm dc_range_inn dc_range_out dc_vbn dc_vbcn dc_vbp dc_vbcp 0 pbp_ota
bdc_range dc_range_inn 0 v = (v(dc_range_in) + v(dc_range_out))/2
vdc_range dc_range_in 0 dc {vdd/2}
cdc_range_load dc_range_out 0 1p

.control
set num_threads=1

* offset of the follower formed through the inductor
op
let ota_vcm = v(dc_vcm)
let ota_follower = v(dc_gain_out)
print ota_vcm ota_follower
let sweep_low = ota_vcm - 0.8
let sweep_high = ota_vcm + 0.8

* transfer of the -1 stage
* Every point of this sweep falls back to gmin stepping under ngbehavior=hsa (about 40 ms of CPU),
* so the step is 5 mV rather than finer.
dc vdc_range $&sweep_low $&sweep_high 5m
set wr_singlescale
set wr_vecnames
wrdata ota_dc_sweep.txt v(dc_range_out)

* open-loop gain at 0.1 Hz
ac lin 1 0.1 0.1
let ota_gain = mag(v(dc_gain_out)/v(dc_gain_inn))
print ota_gain
.endc
