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
B 5 -82.5 -42.5 -77.5 -37.5 {name=ck4 dir=in}
L 4 -80 -40 -60 -40 {}
T {ck4} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rstb dir=in}
L 4 -80 -20 -60 -20 {}
T {rstb} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ck16 dir=out}
L 4 60 -40 80 -40 {}
T {ck16} 55 -46 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 5 -86 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {vss} 5 66 0 0 0.2 0.2 {}
T {@symname} -50 30 0 0 0.2 0.2 {}
T {@name} -50 45 0 0 0.2 0.2 {}
