v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -900 -560 0 0 0.4 0.4 {}
T {reference diode 1/4, one finger at 100 nA.
Every NMOS mirror uses this finger} -860 200 0 0 0.2 0.2 {}
T {4 fingers: 400 nA into the vbp diode,
so vbp slews its 5 pF of OTA gates within 10 us} -620 200 0 0 0.2 0.2 {}
T {vbp diode, 4 fingers of 1/11 at 100 nA each,
the finger of the OTA sources} -620 -470 0 0 0.2 0.2 {}
T {2 fingers of 1/11: 200 nA} -340 -470 0 0 0.2 0.2 {}
T {vbn diode, 2 fingers of 1/4 at 100 nA each,
the finger of the OTA tail} -340 200 0 0 0.2 0.2 {}
T {2 fingers of 1/11: 200 nA} -60 -470 0 0 0.2 0.2 {}
T {vbcn diode, two 0.5/16 in series. The low W/L leaves
0.26 V across the OTA mirror below its cascode.
Two 0.42/20 in series do not converge at ss, 0 C} -60 200 0 0 0.2 0.2 {}
T {2 fingers of 1/4: 200 nA} 260 200 0 0 0.2 0.2 {}
T {vbcp diode 0.5/16, leaves 0.26 V across the OTA sources} 260 -470 0 0 0.2 0.2 {}
T {pd inverter and park switches, all 0.42/0.5 to keep
their leakage low. pd pulls iref, vbn and vbcn to vss,
pd_b pulls vbp and vbcp to vdd} 560 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} -880 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -880 -470 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -880 -440 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -880 -410 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -880 -380 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -880 -350 0 0 {name=p6 lab=vbcn}
C {devices/opin.sym} -880 -320 0 0 {name=p7 lab=vbp}
C {devices/opin.sym} -880 -290 0 0 {name=p8 lab=vbcp}
C {sky130_fd_pr/nfet_01v8.sym} -780 120 0 0 {name=M1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 90 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -800 120 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} -760 150 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -760 120 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -540 120 0 0 {name=M2 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 90 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} -560 120 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} -520 150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -520 120 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -540 -380 0 0 {name=M3 L=11 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 -410 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -560 -380 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} -520 -350 0 1 {name=l11 lab=vbp}
C {devices/lab_pin.sym} -520 -380 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -260 -380 0 0 {name=M4 L=11 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -410 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -280 -380 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} -240 -350 0 1 {name=l15 lab=vbn}
C {devices/lab_pin.sym} -240 -380 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -260 120 0 0 {name=M5 L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 90 0 1 {name=l17 lab=vbn}
C {devices/lab_pin.sym} -280 120 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} -240 150 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -240 120 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 20 -380 0 0 {name=M6 L=11 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -410 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 0 -380 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 40 -350 0 1 {name=l23 lab=vbcn}
C {devices/lab_pin.sym} 40 -380 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 20 0 0 0 {name=M7 L=16 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l25 lab=vbcn}
C {devices/lab_pin.sym} 0 0 0 0 {name=l26 lab=vbcn}
C {devices/lab_pin.sym} 40 30 0 1 {name=l27 lab=vbcn_mid}
C {devices/lab_pin.sym} 40 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 120 0 0 {name=M8 L=16 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 90 0 1 {name=l29 lab=vbcn_mid}
C {devices/lab_pin.sym} 0 120 0 0 {name=l30 lab=vbcn}
C {devices/lab_pin.sym} 40 150 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 40 120 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M9 L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 1 {name=l33 lab=vbcp}
C {devices/lab_pin.sym} 280 120 0 0 {name=l34 lab=iref}
C {devices/lab_pin.sym} 320 150 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 120 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=M10 L=16 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l38 lab=vbcp}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l39 lab=vbcp}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -360 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l42 lab=pd}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l43 lab=pd_b}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -240 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l45 lab=pd_b}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l46 lab=pd}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l49 lab=iref}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 580 20 0 0 {name=l54 lab=pd}
C {devices/lab_pin.sym} 620 50 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 20 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 110 0 1 {name=l57 lab=vbcn}
C {devices/lab_pin.sym} 580 140 0 0 {name=l58 lab=pd}
C {devices/lab_pin.sym} 620 170 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 620 140 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 -360 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -390 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 800 -360 0 0 {name=l62 lab=pd_b}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l63 lab=vbp}
C {devices/lab_pin.sym} 840 -360 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 -220 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -250 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l66 lab=pd_b}
C {devices/lab_pin.sym} 840 -190 0 1 {name=l67 lab=vbcp}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l68 lab=vdd}
