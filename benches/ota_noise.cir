* OTA input noise, one OTA as a follower at vcm

* supplies and reference
vnoise_dd noise_vdd 0 {vdd}
vnoise_ref noise_vref 0 {vdd}
inoise_ref noise_vref noise_iref 100n

* bias and the OTA under test, driven at its non-inverting input
xnoise_bias noise_vdd 0 noise_iref 0 noise_vbn noise_vbcn noise_vbp noise_vbcp pbp_bias
xnoise_ota noise_vdd 0 noise_in noise_out noise_out noise_vbn noise_vbcn noise_vbp noise_vbcp 0 pbp_ota
vnoise_in noise_in 0 dc {vdd/2} ac 1
cnoise_load noise_out 0 1p

* KLU gives wrong .noise results in ngspice 45, so the sparse solver is named here.
.options sparse

.control
set num_threads=1
noise v(noise_out) vnoise_in lin 161 1k 5k
setplot noise1
set wr_singlescale
wrdata ota_noise.txt inoise_spectrum
.endc
