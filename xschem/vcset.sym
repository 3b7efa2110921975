v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vc dir=inout}
L 4 -80 -40 -60 -40 {}
T {vc} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=set dir=in}
L 4 -80 -20 -60 -20 {}
T {set} -55 -24 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 4 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {vss} 4 44 0 0 0.2 0.2 {}
T {@symname} -50 -8 0 0 0.2 0.2 {}
T {@name} -50 8 0 0 0.2 0.2 {}
