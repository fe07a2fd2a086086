v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping two-phase generator} -420 -720 0 0 0.4 0.4 {}
T {clk_en low forces request1 high, so p1 and p1d are held high and p2 and p2d low} -420 -670 0 0 0.25 0.25 {}
T {Logic: nfet 0.42/0.15 and pfet_01v8_hvt 0.84/0.15, because pfet_01v8 at L=0.15 leaks about 30 nA/um at ff_hot} -420 -640 0 0 0.25 0.25 {}
T {Phase 2 below uses the same sizes as phase 1} -420 180 0 0 0.25 0.25 {}
T {Drivers: nfet 0.84, pfet 1.68, edges near 1.4 ns into 100 fF at ss_cold} 760 -250 0 0 0.25 0.25 {}
T {Bottom-plate delay: pfet 0.42/4 into a 2/2 pfet cap, p1d falls 9 to 19 ns after p1} 1280 -280 0 0 0.25 0.25 {}
T {Sense inverters L=1 keep crowbar current low on the slow ramps} 1800 -250 0 0 0.25 0.25 {}
T {Non-overlap: pfet 0.42/15 into a 4/4 pfet cap, 100 ns at ff_hot and 210 ns at ss_cold} 2840 -280 0 0 0.25 0.25 {}
T {L=20 would be slower, but the ss model bin at that length is invalid} 2840 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -410 0 0 {name=p4 lab=clk_en}
C {devices/opin.sym} -400 -380 0 0 {name=p5 lab=p1}
C {devices/opin.sym} -400 -350 0 0 {name=p6 lab=p1_b}
C {devices/opin.sym} -400 -320 0 0 {name=p7 lab=p1d}
C {devices/opin.sym} -400 -290 0 0 {name=p8 lab=p1d_b}
C {devices/opin.sym} -400 -260 0 0 {name=p9 lab=p2}
C {devices/opin.sym} -400 -230 0 0 {name=p10 lab=p2_b}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=p2d}
C {devices/opin.sym} -400 -170 0 0 {name=p12 lab=p2d_b}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -500 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=lMP1s lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=lMP1g lab=clk}
C {devices/lab_pin.sym} 20 -470 0 1 {name=lMP1d lab=clk_b}
C {devices/lab_pin.sym} 20 -500 0 1 {name=lMP1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=lMN1d lab=clk_b}
C {devices/lab_pin.sym} -20 -400 0 0 {name=lMN1g lab=clk}
C {devices/lab_pin.sym} 20 -370 0 1 {name=lMN1s lab=vss}
C {devices/lab_pin.sym} 20 -400 0 1 {name=lMN1b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -500 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -530 0 1 {name=lMP2s lab=vdd}
C {devices/lab_pin.sym} 240 -500 0 0 {name=lMP2g lab=clk_b}
C {devices/lab_pin.sym} 280 -470 0 1 {name=lMP2d lab=request1}
C {devices/lab_pin.sym} 280 -500 0 1 {name=lMP2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 -400 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -430 0 1 {name=lMN2d lab=request1}
C {devices/lab_pin.sym} 240 -400 0 0 {name=lMN2g lab=clk_b}
C {devices/lab_pin.sym} 280 -370 0 1 {name=lMN2s lab=nand_mid}
C {devices/lab_pin.sym} 280 -400 0 1 {name=lMN2b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 -500 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -530 0 1 {name=lMP3s lab=vdd}
C {devices/lab_pin.sym} 500 -500 0 0 {name=lMP3g lab=clk_en}
C {devices/lab_pin.sym} 540 -470 0 1 {name=lMP3d lab=request1}
C {devices/lab_pin.sym} 540 -500 0 1 {name=lMP3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 -400 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -430 0 1 {name=lMN3d lab=nand_mid}
C {devices/lab_pin.sym} 500 -400 0 0 {name=lMN3g lab=clk_en}
C {devices/lab_pin.sym} 540 -370 0 1 {name=lMN3s lab=vss}
C {devices/lab_pin.sym} 540 -400 0 1 {name=lMN3b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 -500 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -530 0 1 {name=lMP4s lab=vdd}
C {devices/lab_pin.sym} 760 -500 0 0 {name=lMP4g lab=request1}
C {devices/lab_pin.sym} 800 -470 0 1 {name=lMP4d lab=request2}
C {devices/lab_pin.sym} 800 -500 0 1 {name=lMP4b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 -400 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -430 0 1 {name=lMN4d lab=request2}
C {devices/lab_pin.sym} 760 -400 0 0 {name=lMN4g lab=request1}
C {devices/lab_pin.sym} 800 -370 0 1 {name=lMN4s lab=vss}
C {devices/lab_pin.sym} 800 -400 0 1 {name=lMN4b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -150 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=lMP5s lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=lMP5g lab=request2}
C {devices/lab_pin.sym} 20 -120 0 1 {name=lMP5d lab=nor1_mid}
C {devices/lab_pin.sym} 20 -150 0 1 {name=lMP5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=lMN5d lab=on1}
C {devices/lab_pin.sym} -20 -50 0 0 {name=lMN5g lab=request2}
C {devices/lab_pin.sym} 20 -20 0 1 {name=lMN5s lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=lMN5b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -150 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -180 0 1 {name=lMP6s lab=nor1_mid}
C {devices/lab_pin.sym} 240 -150 0 0 {name=lMP6g lab=busy2}
C {devices/lab_pin.sym} 280 -120 0 1 {name=lMP6d lab=on1}
C {devices/lab_pin.sym} 280 -150 0 1 {name=lMP6b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 -50 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -80 0 1 {name=lMN6d lab=on1}
C {devices/lab_pin.sym} 240 -50 0 0 {name=lMN6g lab=busy2}
C {devices/lab_pin.sym} 280 -20 0 1 {name=lMN6s lab=vss}
C {devices/lab_pin.sym} 280 -50 0 1 {name=lMN6b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 -150 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -180 0 1 {name=lMP7s lab=vdd}
C {devices/lab_pin.sym} 500 -150 0 0 {name=lMP7g lab=on1}
C {devices/lab_pin.sym} 540 -120 0 1 {name=lMP7d lab=on1_b}
C {devices/lab_pin.sym} 540 -150 0 1 {name=lMP7b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 -50 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -80 0 1 {name=lMN7d lab=on1_b}
C {devices/lab_pin.sym} 500 -50 0 0 {name=lMN7g lab=on1}
C {devices/lab_pin.sym} 540 -20 0 1 {name=lMN7s lab=vss}
C {devices/lab_pin.sym} 540 -50 0 1 {name=lMN7b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 -150 0 0 {name=MP8 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -180 0 1 {name=lMP8s lab=vdd}
C {devices/lab_pin.sym} 760 -150 0 0 {name=lMP8g lab=on1_b}
C {devices/lab_pin.sym} 800 -120 0 1 {name=lMP8d lab=p1}
C {devices/lab_pin.sym} 800 -150 0 1 {name=lMP8b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 -50 0 0 {name=MN8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -80 0 1 {name=lMN8d lab=p1}
C {devices/lab_pin.sym} 760 -50 0 0 {name=lMN8g lab=on1_b}
C {devices/lab_pin.sym} 800 -20 0 1 {name=lMN8s lab=vss}
C {devices/lab_pin.sym} 800 -50 0 1 {name=lMN8b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 -150 0 0 {name=MP9 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -180 0 1 {name=lMP9s lab=vdd}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=lMP9g lab=on1}
C {devices/lab_pin.sym} 1060 -120 0 1 {name=lMP9d lab=p1_b}
C {devices/lab_pin.sym} 1060 -150 0 1 {name=lMP9b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -50 0 0 {name=MN9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -80 0 1 {name=lMN9d lab=p1_b}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=lMN9g lab=on1}
C {devices/lab_pin.sym} 1060 -20 0 1 {name=lMN9s lab=vss}
C {devices/lab_pin.sym} 1060 -50 0 1 {name=lMN9b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=MP10 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=lMP10s lab=vdd}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=lMP10g lab=on1}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=lMP10d lab=slow1}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=lMP10b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -50 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=lMN10d lab=slow1}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=lMN10g lab=on1}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=lMN10s lab=vss}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=lMN10b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -150 0 0 {name=MC1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -180 0 1 {name=lMC1s lab=vdd}
C {devices/lab_pin.sym} 1540 -150 0 0 {name=lMC1g lab=slow1}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=lMC1d lab=vdd}
C {devices/lab_pin.sym} 1580 -150 0 1 {name=lMC1b lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 -150 0 0 {name=MP11 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -180 0 1 {name=lMP11s lab=vdd}
C {devices/lab_pin.sym} 1800 -150 0 0 {name=lMP11g lab=slow1}
C {devices/lab_pin.sym} 1840 -120 0 1 {name=lMP11d lab=ond1}
C {devices/lab_pin.sym} 1840 -150 0 1 {name=lMP11b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -50 0 0 {name=MN11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -80 0 1 {name=lMN11d lab=ond1}
C {devices/lab_pin.sym} 1800 -50 0 0 {name=lMN11g lab=slow1}
C {devices/lab_pin.sym} 1840 -20 0 1 {name=lMN11s lab=vss}
C {devices/lab_pin.sym} 1840 -50 0 1 {name=lMN11b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 -150 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -180 0 1 {name=lMP12s lab=vdd}
C {devices/lab_pin.sym} 2060 -150 0 0 {name=lMP12g lab=ond1}
C {devices/lab_pin.sym} 2100 -120 0 1 {name=lMP12d lab=ond1_b}
C {devices/lab_pin.sym} 2100 -150 0 1 {name=lMP12b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -50 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=lMN12d lab=ond1_b}
C {devices/lab_pin.sym} 2060 -50 0 0 {name=lMN12g lab=ond1}
C {devices/lab_pin.sym} 2100 -20 0 1 {name=lMN12s lab=vss}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=lMN12b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2340 -150 0 0 {name=MP13 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 -180 0 1 {name=lMP13s lab=vdd}
C {devices/lab_pin.sym} 2320 -150 0 0 {name=lMP13g lab=ond1_b}
C {devices/lab_pin.sym} 2360 -120 0 1 {name=lMP13d lab=p1d}
C {devices/lab_pin.sym} 2360 -150 0 1 {name=lMP13b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -50 0 0 {name=MN13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -80 0 1 {name=lMN13d lab=p1d}
C {devices/lab_pin.sym} 2320 -50 0 0 {name=lMN13g lab=ond1_b}
C {devices/lab_pin.sym} 2360 -20 0 1 {name=lMN13s lab=vss}
C {devices/lab_pin.sym} 2360 -50 0 1 {name=lMN13b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 -150 0 0 {name=MP14 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=lMP14s lab=vdd}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=lMP14g lab=ond1}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=lMP14d lab=p1d_b}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=lMP14b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -50 0 0 {name=MN14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -80 0 1 {name=lMN14d lab=p1d_b}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=lMN14g lab=ond1}
C {devices/lab_pin.sym} 2620 -20 0 1 {name=lMN14s lab=vss}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=lMN14b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -150 0 0 {name=MP15 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -180 0 1 {name=lMP15s lab=vdd}
C {devices/lab_pin.sym} 2840 -150 0 0 {name=lMP15g lab=p1d}
C {devices/lab_pin.sym} 2880 -120 0 1 {name=lMP15d lab=guard1}
C {devices/lab_pin.sym} 2880 -150 0 1 {name=lMP15b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -50 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -80 0 1 {name=lMN15d lab=guard1}
C {devices/lab_pin.sym} 2840 -50 0 0 {name=lMN15g lab=p1d}
C {devices/lab_pin.sym} 2880 -20 0 1 {name=lMN15s lab=vss}
C {devices/lab_pin.sym} 2880 -50 0 1 {name=lMN15b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -150 0 0 {name=MC2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 -180 0 1 {name=lMC2s lab=vdd}
C {devices/lab_pin.sym} 3100 -150 0 0 {name=lMC2g lab=guard1}
C {devices/lab_pin.sym} 3140 -120 0 1 {name=lMC2d lab=vdd}
C {devices/lab_pin.sym} 3140 -150 0 1 {name=lMC2b lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3380 -150 0 0 {name=MP16 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3400 -180 0 1 {name=lMP16s lab=vdd}
C {devices/lab_pin.sym} 3360 -150 0 0 {name=lMP16g lab=guard1}
C {devices/lab_pin.sym} 3400 -120 0 1 {name=lMP16d lab=busy1}
C {devices/lab_pin.sym} 3400 -150 0 1 {name=lMP16b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -50 0 0 {name=MN16 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -80 0 1 {name=lMN16d lab=busy1}
C {devices/lab_pin.sym} 3360 -50 0 0 {name=lMN16g lab=guard1}
C {devices/lab_pin.sym} 3400 -20 0 1 {name=lMN16s lab=vss}
C {devices/lab_pin.sym} 3400 -50 0 1 {name=lMN16b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 250 0 0 {name=MP17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=lMP17s lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=lMP17g lab=request1}
C {devices/lab_pin.sym} 20 280 0 1 {name=lMP17d lab=nor2_mid}
C {devices/lab_pin.sym} 20 250 0 1 {name=lMP17b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=lMN17d lab=on2}
C {devices/lab_pin.sym} -20 350 0 0 {name=lMN17g lab=request1}
C {devices/lab_pin.sym} 20 380 0 1 {name=lMN17s lab=vss}
C {devices/lab_pin.sym} 20 350 0 1 {name=lMN17b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 250 0 0 {name=MP18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 220 0 1 {name=lMP18s lab=nor2_mid}
C {devices/lab_pin.sym} 240 250 0 0 {name=lMP18g lab=busy1}
C {devices/lab_pin.sym} 280 280 0 1 {name=lMP18d lab=on2}
C {devices/lab_pin.sym} 280 250 0 1 {name=lMP18b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 350 0 0 {name=MN18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 320 0 1 {name=lMN18d lab=on2}
C {devices/lab_pin.sym} 240 350 0 0 {name=lMN18g lab=busy1}
C {devices/lab_pin.sym} 280 380 0 1 {name=lMN18s lab=vss}
C {devices/lab_pin.sym} 280 350 0 1 {name=lMN18b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 250 0 0 {name=MP19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 220 0 1 {name=lMP19s lab=vdd}
C {devices/lab_pin.sym} 500 250 0 0 {name=lMP19g lab=on2}
C {devices/lab_pin.sym} 540 280 0 1 {name=lMP19d lab=on2_b}
C {devices/lab_pin.sym} 540 250 0 1 {name=lMP19b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 350 0 0 {name=MN19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 1 {name=lMN19d lab=on2_b}
C {devices/lab_pin.sym} 500 350 0 0 {name=lMN19g lab=on2}
C {devices/lab_pin.sym} 540 380 0 1 {name=lMN19s lab=vss}
C {devices/lab_pin.sym} 540 350 0 1 {name=lMN19b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 250 0 0 {name=MP20 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 800 220 0 1 {name=lMP20s lab=vdd}
C {devices/lab_pin.sym} 760 250 0 0 {name=lMP20g lab=on2_b}
C {devices/lab_pin.sym} 800 280 0 1 {name=lMP20d lab=p2}
C {devices/lab_pin.sym} 800 250 0 1 {name=lMP20b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 350 0 0 {name=MN20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 320 0 1 {name=lMN20d lab=p2}
C {devices/lab_pin.sym} 760 350 0 0 {name=lMN20g lab=on2_b}
C {devices/lab_pin.sym} 800 380 0 1 {name=lMN20s lab=vss}
C {devices/lab_pin.sym} 800 350 0 1 {name=lMN20b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 250 0 0 {name=MP21 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 220 0 1 {name=lMP21s lab=vdd}
C {devices/lab_pin.sym} 1020 250 0 0 {name=lMP21g lab=on2}
C {devices/lab_pin.sym} 1060 280 0 1 {name=lMP21d lab=p2_b}
C {devices/lab_pin.sym} 1060 250 0 1 {name=lMP21b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 350 0 0 {name=MN21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 320 0 1 {name=lMN21d lab=p2_b}
C {devices/lab_pin.sym} 1020 350 0 0 {name=lMN21g lab=on2}
C {devices/lab_pin.sym} 1060 380 0 1 {name=lMN21s lab=vss}
C {devices/lab_pin.sym} 1060 350 0 1 {name=lMN21b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 250 0 0 {name=MP22 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 220 0 1 {name=lMP22s lab=vdd}
C {devices/lab_pin.sym} 1280 250 0 0 {name=lMP22g lab=on2}
C {devices/lab_pin.sym} 1320 280 0 1 {name=lMP22d lab=slow2}
C {devices/lab_pin.sym} 1320 250 0 1 {name=lMP22b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=MN22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 1 {name=lMN22d lab=slow2}
C {devices/lab_pin.sym} 1280 350 0 0 {name=lMN22g lab=on2}
C {devices/lab_pin.sym} 1320 380 0 1 {name=lMN22s lab=vss}
C {devices/lab_pin.sym} 1320 350 0 1 {name=lMN22b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 250 0 0 {name=MC3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 220 0 1 {name=lMC3s lab=vdd}
C {devices/lab_pin.sym} 1540 250 0 0 {name=lMC3g lab=slow2}
C {devices/lab_pin.sym} 1580 280 0 1 {name=lMC3d lab=vdd}
C {devices/lab_pin.sym} 1580 250 0 1 {name=lMC3b lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 250 0 0 {name=MP23 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 220 0 1 {name=lMP23s lab=vdd}
C {devices/lab_pin.sym} 1800 250 0 0 {name=lMP23g lab=slow2}
C {devices/lab_pin.sym} 1840 280 0 1 {name=lMP23d lab=ond2}
C {devices/lab_pin.sym} 1840 250 0 1 {name=lMP23b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 350 0 0 {name=MN23 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 320 0 1 {name=lMN23d lab=ond2}
C {devices/lab_pin.sym} 1800 350 0 0 {name=lMN23g lab=slow2}
C {devices/lab_pin.sym} 1840 380 0 1 {name=lMN23s lab=vss}
C {devices/lab_pin.sym} 1840 350 0 1 {name=lMN23b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 250 0 0 {name=MP24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 220 0 1 {name=lMP24s lab=vdd}
C {devices/lab_pin.sym} 2060 250 0 0 {name=lMP24g lab=ond2}
C {devices/lab_pin.sym} 2100 280 0 1 {name=lMP24d lab=ond2_b}
C {devices/lab_pin.sym} 2100 250 0 1 {name=lMP24b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 350 0 0 {name=MN24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 320 0 1 {name=lMN24d lab=ond2_b}
C {devices/lab_pin.sym} 2060 350 0 0 {name=lMN24g lab=ond2}
C {devices/lab_pin.sym} 2100 380 0 1 {name=lMN24s lab=vss}
C {devices/lab_pin.sym} 2100 350 0 1 {name=lMN24b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2340 250 0 0 {name=MP25 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 220 0 1 {name=lMP25s lab=vdd}
C {devices/lab_pin.sym} 2320 250 0 0 {name=lMP25g lab=ond2_b}
C {devices/lab_pin.sym} 2360 280 0 1 {name=lMP25d lab=p2d}
C {devices/lab_pin.sym} 2360 250 0 1 {name=lMP25b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 350 0 0 {name=MN25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 320 0 1 {name=lMN25d lab=p2d}
C {devices/lab_pin.sym} 2320 350 0 0 {name=lMN25g lab=ond2_b}
C {devices/lab_pin.sym} 2360 380 0 1 {name=lMN25s lab=vss}
C {devices/lab_pin.sym} 2360 350 0 1 {name=lMN25b lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 250 0 0 {name=MP26 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 220 0 1 {name=lMP26s lab=vdd}
C {devices/lab_pin.sym} 2580 250 0 0 {name=lMP26g lab=ond2}
C {devices/lab_pin.sym} 2620 280 0 1 {name=lMP26d lab=p2d_b}
C {devices/lab_pin.sym} 2620 250 0 1 {name=lMP26b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 350 0 0 {name=MN26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 320 0 1 {name=lMN26d lab=p2d_b}
C {devices/lab_pin.sym} 2580 350 0 0 {name=lMN26g lab=ond2}
C {devices/lab_pin.sym} 2620 380 0 1 {name=lMN26s lab=vss}
C {devices/lab_pin.sym} 2620 350 0 1 {name=lMN26b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2860 250 0 0 {name=MP27 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 220 0 1 {name=lMP27s lab=vdd}
C {devices/lab_pin.sym} 2840 250 0 0 {name=lMP27g lab=p2d}
C {devices/lab_pin.sym} 2880 280 0 1 {name=lMP27d lab=guard2}
C {devices/lab_pin.sym} 2880 250 0 1 {name=lMP27b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2860 350 0 0 {name=MN27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 320 0 1 {name=lMN27d lab=guard2}
C {devices/lab_pin.sym} 2840 350 0 0 {name=lMN27g lab=p2d}
C {devices/lab_pin.sym} 2880 380 0 1 {name=lMN27s lab=vss}
C {devices/lab_pin.sym} 2880 350 0 1 {name=lMN27b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 250 0 0 {name=MC4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 220 0 1 {name=lMC4s lab=vdd}
C {devices/lab_pin.sym} 3100 250 0 0 {name=lMC4g lab=guard2}
C {devices/lab_pin.sym} 3140 280 0 1 {name=lMC4d lab=vdd}
C {devices/lab_pin.sym} 3140 250 0 1 {name=lMC4b lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3380 250 0 0 {name=MP28 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3400 220 0 1 {name=lMP28s lab=vdd}
C {devices/lab_pin.sym} 3360 250 0 0 {name=lMP28g lab=guard2}
C {devices/lab_pin.sym} 3400 280 0 1 {name=lMP28d lab=busy2}
C {devices/lab_pin.sym} 3400 250 0 1 {name=lMP28b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3380 350 0 0 {name=MN28 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 320 0 1 {name=lMN28d lab=busy2}
C {devices/lab_pin.sym} 3360 350 0 0 {name=lMN28g lab=guard2}
C {devices/lab_pin.sym} 3400 380 0 1 {name=lMN28s lab=vss}
C {devices/lab_pin.sym} 3400 350 0 1 {name=lMN28b lab=vss}
