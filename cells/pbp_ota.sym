v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -40 {}
L 4 -20 40 -20 80 {}
L 4 0 -60 0 -30 {}
L 4 20 -50 20 -20 {}
L 4 0 30 0 60 {}
L 4 20 20 20 50 {}
L 4 40 10 40 30 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vbn dir=in}
B 5 17.5 47.5 22.5 52.5 {name=vbcn dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vbp dir=in}
B 5 17.5 -52.5 22.5 -47.5 {name=vbcp dir=in}
B 5 37.5 27.5 42.5 32.5 {name=pd dir=in}
T {+} -55 -40 0 0 0.2 0.2 {}
T {-} -55 20 0 0 0.2 0.2 {}
T {vdd} -17 -75 0 0 0.12 0.12 {}
T {vss} -17 65 0 0 0.12 0.12 {}
T {vbp} 3 -58 0 0 0.1 0.1 {}
T {vbcp} 23 -48 0 0 0.1 0.1 {}
T {vbn} 3 48 0 0 0.1 0.1 {}
T {vbcn} 23 38 0 0 0.1 0.1 {}
T {pd} 43 28 0 0 0.1 0.1 {}
T {@name} 30 -90 0 0 0.2 0.2 {}
T {@symname} 30 70 0 0 0.2 0.2 {}
