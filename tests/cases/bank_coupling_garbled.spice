* pbp_biquad1, extracted by Magic
.subckt pbp_biquad1 vdd vss
C0 ca_b1 va 40e-15
C1 ca_b1 b_vg 3.0fx
.ends
