potbandpass bias design figures

* supplies and reference
vdd vdd 0 {vdd}
vdd_ota vdd_ota 0 {vdd}
vcm vcm 0 {vdd/2}
vref vref 0 {vdd}
iref vref iref 100n

* power-down held for 10 us, then released with a 10 ns edge
vpd pd 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)

* bias cell with the filter's four OTAs as followers and its wire loads
xbias vdd 0 iref pd vbn vbcn vbp vbcp pbp_bias
xota1 vdd_ota 0 vcm out1 out1 vbn vbcn vbp vbcp pd pbp_ota
xota2 vdd_ota 0 vcm out2 out2 vbn vbcn vbp vbcp pd pbp_ota
xota3 vdd_ota 0 vcm out3 out3 vbn vbcn vbp vbcp pd pbp_ota
xota4 vdd_ota 0 vcm out4 out4 vbn vbcn vbp vbcp pd pbp_ota
cw_vbn vbn 0 40f
cw_vbcn vbcn 0 40f
cw_vbp vbp 0 40f
cw_vbcp vbcp 0 40f

.control
set num_threads=1
tran 20n 160u 0 50n

* currents while parked and at the end of the run
meas tran i_bias_parked avg i(vdd) from=8u to=10u
meas tran i_ota_parked avg i(vdd_ota) from=8u to=10u
meas tran i_bias avg i(vdd) from=150u to=160u
meas tran i_ota avg i(vdd_ota) from=150u to=160u
let bias_pd_na = -i_bias_parked*1e9
let ota4_pd_na = -i_ota_parked*1e9
let bias_ua = -i_bias*1e6
let ota4_ua = -i_ota*1e6
print bias_pd_na ota4_pd_na bias_ua ota4_ua

* settling of each node after pd falls
let worst = 0
foreach node vbn vbcn vbp vbcp
  meas tran parked find v($node) at=9.9u
  meas tran final find v($node) at=160u
  let band = 0.02*abs(final - parked)
  let outside = abs(v($node) - final) gt band
  let settle_{$node}_us = (vecmax(time*outside) - 10.01u)*1e6
  print settle_{$node}_us
  let worst = max(worst, settle_{$node}_us)
end
let bias_settle_us = worst
print bias_settle_us
.endc
.end
