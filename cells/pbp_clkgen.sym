v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -100 0 -120 {}
L 4 0 100 0 120 {}
L 4 -60 -20 -80 -20 {}
L 4 -60 20 -80 20 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 60 70 80 70 {}
B 4 -60 -100 60 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk_en dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=p1 dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=p1_b dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=p1d dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=p1d_b dir=out}
B 5 77.5 7.5 82.5 12.5 {name=p2 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=p2_b dir=out}
B 5 77.5 47.5 82.5 52.5 {name=p2d dir=out}
B 5 77.5 67.5 82.5 72.5 {name=p2d_b dir=out}
T {vdd} 5 -95 0 0 0.15 0.15 {}
T {vss} 5 85 0 0 0.15 0.15 {}
T {clk} -55 -25 0 0 0.15 0.15 {}
T {clk_en} -55 15 0 0 0.15 0.15 {}
T {p1} 55 -75 0 1 0.15 0.15 {}
T {p1_b} 55 -55 0 1 0.15 0.15 {}
T {p1d} 55 -35 0 1 0.15 0.15 {}
T {p1d_b} 55 -15 0 1 0.15 0.15 {}
T {p2} 55 5 0 1 0.15 0.15 {}
T {p2_b} 55 25 0 1 0.15 0.15 {}
T {p2d} 55 45 0 1 0.15 0.15 {}
T {p2d_b} 55 65 0 1 0.15 0.15 {}
T {@name} -60 -125 0 0 0.2 0.2 {}
T {@symname} -60 105 0 0 0.2 0.2 {}
