v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iref dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=pd dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=vbn dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=vbcn dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vbp dir=out}
B 5 77.5 57.5 82.5 62.5 {name=vbcp dir=out}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {iref} -55 -28 0 0 0.15 0.15 {}
T {pd} -55 12 0 0 0.15 0.15 {}
T {vbn} 25 -68 0 0 0.15 0.15 {}
T {vbcn} 20 -28 0 0 0.15 0.15 {}
T {vbp} 25 12 0 0 0.15 0.15 {}
T {vbcp} 20 52 0 0 0.15 0.15 {}
T {@name} -60 -115 0 0 0.2 0.2 {}
T {@symname} -60 85 0 0 0.2 0.2 {}
