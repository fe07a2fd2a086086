v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate} -200 -220 0 0 0.4 0.4 {}
T {L=0.15 both, so channel charge stays under 1 fC on picofarad capacitors} -200 160 0 0 0.25 0.25 {}
T {NMOS W=1 carries the low half of vcm +/- 0.35 V} -200 190 0 0 0.25 0.25 {}
T {PMOS W=2 offsets the lower hole mobility, so Ron stays under 200 kOhm at vcm + 0.1 V at ss_cold} -200 220 0 0 0.25 0.25 {}
C {devices/iopin.sym} -180 -160 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -180 -130 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -180 -100 0 0 {name=p3 lab=ctl}
C {devices/ipin.sym} -180 -70 0 0 {name=p4 lab=ctl_b}
C {devices/iopin.sym} -180 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -180 -10 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 -60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -90 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 40 -60 0 0 {name=l2 lab=ctl}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 40 60 0 0 {name=l6 lab=ctl_b}
C {devices/lab_pin.sym} 80 90 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 80 60 0 1 {name=l8 lab=vdd}
