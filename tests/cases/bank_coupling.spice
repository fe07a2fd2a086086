* pbp_biquad1, extracted by Magic
.subckt pbp_biquad1 vdd vss vcm in out bank1 bank1_b
X0 cb_b1 bank1_b out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 ca_b1 va sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 ca_b1 va 40e-15
C1 ca_b1 b_vg 3.0e-15
C2 b_vg ca_b1 1.5f
C3 cb_b1 out 20f
C4 cb_b1 vss 100f
C5 ca_b2 bank2 2f
C6 ca_b3 cb_b2 0.5p
C7 cb_b2 ca_b3 0.25e-12
C8 cb_b3 a_vg 6e-15
C9 va out 300f
C10 ca_b2 ca_b2 9f
.ends
.subckt other ca_b1 b_vg
C0 ca_b1 b_vg 1p
.ends
