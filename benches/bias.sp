potbandpass bias generator alone, settling after power-down

.include build/netlist/pbp_ota.spice

* supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vref vref 0 {vdd}
iref vref iref 100n

* pd held for 10 us, then released through 1 kOhm with a 10 ns edge
vpd pd_src 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
rpd pd_src pd 1k

xbias vdd 0 iref pd vbn vbcn vbp vbcp pbp_bias

* load with the four OTAs of the filter, each a follower at vcm as its reset switch holds it while rst is high
xota1 vdd 0 vcm out1 out1 vbn vbcn vbp vbcp pd pbp_ota
xota2 vdd 0 vcm out2 out2 vbn vbcn vbp vbcp pd pbp_ota
xota3 vdd 0 vcm out3 out3 vbn vbcn vbp vbcp pd pbp_ota
xota4 vdd 0 vcm out4 out4 vbn vbcn vbp vbcp pd pbp_ota

* the filter's estimated wire loads of the bias lines
cw_vbn vbn 0 40f
cw_vbcn vbcn 0 40f
cw_vbp vbp 0 40f
cw_vbcp vbcp 0 40f

.save v(pd) v(vbn) v(vbcn) v(vbp) v(vbcp)
.control
set wr_singlescale
set wr_vecnames
tran 20n 60u 0 50n
wrdata bias.txt v(pd) v(vbn) v(vbcn) v(vbp) v(vbcp)
.endc
.end
