potbandpass OTA design figures

* supplies, each block on its own so that its current can be read
vdd vdd 0 {vdd}
vdd_gain vdd_gain 0 {vdd}
vdd_range vdd_range 0 {vdd}
vdd_park vdd_park 0 {vdd}
vcm vcm 0 {vdd/2}
vref vref 0 {vdd}
iref vref iref 100n

* bias, loaded by four OTAs as in the filter
xbias vdd 0 iref 0 vbn vbcn vbp vbcp pbp_bias
xload1 vdd 0 vcm load1 load1 vbn vbcn vbp vbcp 0 pbp_ota
xload2 vdd 0 vcm load2 load2 vbn vbcn vbp vbcp 0 pbp_ota

* open loop: DC feedback through 1 TH, drive through 1 F, 1 pF load
xgain vdd_gain 0 vcm gain_in gain_out vbn vbcn vbp vbcp 0 pbp_ota
lgain gain_out gain_in 1e12
cgain gain_in gain_ac 1
vgain gain_ac vcm dc 0 ac 1
cgain_load gain_out 0 1p

* inverting gain of -1 with an ideal divider, input swept around vcm
xrange vdd_range 0 vcm range_inn range_out vbn vbcn vbp vbcp 0 pbp_ota
brange range_inn 0 v = (v(range_in) + v(range_out))/2
vrange range_in 0 dc {vdd/2}

* power-down: output switch closed, bias nodes at their parked levels
xpark vdd_park 0 vcm park_out park_out 0 0 vdd_park vdd_park vdd_park pbp_ota

.control
set num_threads=1

* operating point
op
let idd_ota_ua = -i(vdd_gain)*1e6
let tail_vds_mv = v(xgain.tail)*1e3
let ota_pd_na = -i(vdd_park)*1e9
print idd_ota_ua tail_vds_mv ota_pd_na
let sweep_low = v(vcm) - 0.8
let sweep_high = v(vcm) + 0.8

* output range of the -1 stage, from the slope of its transfer
dc vrange $&sweep_low $&sweep_high 4m
let vmid = v(vcm)[0]
let slope = -deriv(v(range_out))
meas dc out_high find v(range_out) when slope=0.99 rise=1
meas dc out_low find v(range_out) when slope=0.99 fall=1
let range_high_mv = (out_high - vmid)*1e3
let range_low_mv = (vmid - out_low)*1e3
print range_low_mv range_high_mv

* open-loop gain at 0.1 Hz and its unity-gain frequency with 1 pF
ac dec 10 0.1 100meg
let gain = -v(gain_out)/v(gain_in)
let dc_gain_db = db(gain[0])
print dc_gain_db
meas ac ugf_hz when vdb(gain_out)=0 fall=1
let ugbw_1p_khz = ugf_hz/1e3
print ugbw_1p_khz
.endc
.end
