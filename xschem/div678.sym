v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ck4 dir=in}
L 4 -80 -80 -60 -80 {}
T {ck4} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=r0 dir=in}
L 4 -80 -60 -60 -60 {}
T {r0} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=r1 dir=in}
L 4 -80 -40 -60 -40 {}
T {r1} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rstb dir=in}
L 4 -80 -20 -60 -20 {}
T {rstb} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=fb dir=out}
L 4 60 -80 80 -80 {}
T {fb} 55 -86 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 5 -126 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 120 0 100 {}
T {vss} 5 106 0 0 0.2 0.2 {}
T {@symname} -50 70 0 0 0.2 0.2 {}
T {@name} -50 85 0 0 0.2 0.2 {}
