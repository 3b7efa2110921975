v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=clk_out dir=in}
L 4 -80 -60 -60 -60 {}
T {clk_out} -55 -64 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ck dir=in}
L 4 -80 -40 -60 -40 {}
T {ck} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sel0 dir=in}
L 4 -80 -20 -60 -20 {}
T {sel0} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sel1 dir=in}
L 4 -80 0 -60 0 {}
T {sel1} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=sel2 dir=in}
L 4 -80 20 -60 20 {}
T {sel2} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sel3 dir=in}
L 4 -80 40 -60 40 {}
T {sel3} -55 36 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=sel4 dir=in}
L 4 -80 60 -60 60 {}
T {sel4} -55 56 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=cmp dir=out}
L 4 60 -60 80 -60 {}
T {cmp} 55 -64 0 1 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 -110 0 -90 {}
T {vdd} 4 -88 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 0 110 0 90 {}
T {vss} 4 74 0 0 0.2 0.2 {}
T {@symname} -50 -8 0 0 0.2 0.2 {}
T {@name} -50 8 0 0 0.2 0.2 {}
