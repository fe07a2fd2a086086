* The cells of a bench
* pbp_biquad1, extracted by Magic
.subckt pbp_biquad1 vdd vss
.ends pbp_biquad1
* pbp_ota
.subckt pbp_ota vdd vss
.ends pbp_ota
