v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA} -900 -560 0 0 0.4 0.4 {}
T {lvt pair, W/L 20/2 in 4 fingers. The area keeps flicker noise low,
and lvt leaves 250 mV of tail headroom at ss_cold, vcm 0.81 V} -860 -60 0 0 0.2 0.2 {}
T {tail, 10 fingers of 1/4 at 100 nA each,
matched to the vbn diode of pbp_bias: 1 uA} -740 170 0 0 0.2 0.2 {}
T {sources, 10 fingers of 1/11 at 100 nA each,
matched to the vbp diode: 1 uA each.
Long channels keep gm and flicker noise low} -120 -460 0 0 0.2 0.2 {}
T {cascodes 2/1 in weak inversion, so Vdsat stays near 0.1 V} -120 -220 0 0 0.2 0.2 {}
T {cascodes 2/1, as above} -120 -70 0 0 0.2 0.2 {}
T {lvt mirror 2/16: low flicker noise.
Its gate area puts the mirror pole near 2 MHz} -120 210 0 0 0.2 0.2 {}
T {park switch 0.42/0.5: empties C1 within a microsecond
and leaks little while open} 380 -90 0 0 0.2 0.2 {}
T {1.5 pF load compensation (27 x 27 um MIM). It keeps the phase
margin above 70 deg where the OTA drives little more than C1,
in hold and in reset. Bottom plate on vss} 380 110 0 0 0.2 0.2 {}
C {devices/iopin.sym} -880 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -880 -470 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -880 -440 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -880 -410 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -880 -380 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -880 -350 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -880 -320 0 0 {name=p7 lab=vbcn}
C {devices/ipin.sym} -880 -290 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -880 -260 0 0 {name=p9 lab=vbcp}
C {devices/ipin.sym} -880 -230 0 0 {name=p10 lab=pd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -780 -120 0 0 {name=M1 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -760 -150 0 1 {name=l1 lab=fa}
C {devices/lab_pin.sym} -800 -120 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} -760 -90 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} -760 -120 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 -120 0 0 {name=M2 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -560 -150 0 1 {name=l5 lab=fb}
C {devices/lab_pin.sym} -600 -120 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} -560 -90 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} -560 -120 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -680 110 0 0 {name=M3 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -660 80 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} -700 110 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} -660 140 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -660 110 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -280 -380 0 0 {name=M4 L=11 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 -410 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -300 -380 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} -260 -350 0 1 {name=l15 lab=fa}
C {devices/lab_pin.sym} -260 -380 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 -380 0 0 {name=M5 L=11 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -410 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 100 -380 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 140 -350 0 1 {name=l19 lab=fb}
C {devices/lab_pin.sym} 140 -380 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -280 -240 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 -270 0 1 {name=l21 lab=fa}
C {devices/lab_pin.sym} -300 -240 0 0 {name=l22 lab=vbcp}
C {devices/lab_pin.sym} -260 -210 0 1 {name=l23 lab=mirror}
C {devices/lab_pin.sym} -260 -240 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 -240 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -270 0 1 {name=l25 lab=fb}
C {devices/lab_pin.sym} 100 -240 0 0 {name=l26 lab=vbcp}
C {devices/lab_pin.sym} 140 -210 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 140 -240 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -280 -90 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 -120 0 1 {name=l29 lab=mirror}
C {devices/lab_pin.sym} -300 -90 0 0 {name=l30 lab=vbcn}
C {devices/lab_pin.sym} -260 -60 0 1 {name=l31 lab=na}
C {devices/lab_pin.sym} -260 -90 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 -90 0 0 {name=M9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l34 lab=vbcn}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l35 lab=nb}
C {devices/lab_pin.sym} 140 -90 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -280 130 0 0 {name=M10 L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -260 100 0 1 {name=l37 lab=na}
C {devices/lab_pin.sym} -300 130 0 0 {name=l38 lab=mirror}
C {devices/lab_pin.sym} -260 160 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -260 130 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 130 0 0 {name=M11 L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 100 0 1 {name=l41 lab=nb}
C {devices/lab_pin.sym} 100 130 0 0 {name=l42 lab=mirror}
C {devices/lab_pin.sym} 140 160 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 140 130 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 -20 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 440 -20 0 0 {name=l46 lab=pd}
C {devices/lab_pin.sym} 480 10 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 220 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 190 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 460 250 0 1 {name=l50 lab=vss}
