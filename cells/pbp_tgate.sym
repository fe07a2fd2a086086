v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 0 -50 0 {}
L 4 30 0 50 0 {}
L 4 0 -30 0 -50 {}
L 4 0 30 0 50 {}
B 4 -30 -30 30 30 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=a dir=inout}
B 5 47.5 -2.5 52.5 2.5 {name=b dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=ctl dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=ctl_b dir=in}
B 5 27.5 -32.5 32.5 -27.5 {name=vdd dir=inout}
B 5 27.5 27.5 32.5 32.5 {name=vss dir=inout}
T {a} -25 -5 0 0 0.15 0.15 {}
T {b} 15 -5 0 0 0.15 0.15 {}
T {ctl} 5 -45 0 0 0.15 0.15 {}
T {ctl_b} 5 35 0 0 0.15 0.15 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
T {@symname} -30 32 0 0 0.2 0.2 {}
