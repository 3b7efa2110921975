v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vc dir=inout}
L 4 -80 -20 -60 -20 {}
T {vc} -55 -24 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 60 0 40 {}
T {vss} 4 24 0 0 0.2 0.2 {}
T {@symname} -50 -8 0 0 0.2 0.2 {}
T {@name} -50 8 0 0 0.2 0.2 {}
