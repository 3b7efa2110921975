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
B 5 -62.5 -42.5 -57.5 -37.5 {name=ref dir=in}
L 4 -80 -40 -60 -40 {}
T {ref} -55 -44 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=fb dir=in}
L 4 -80 -20 -60 -20 {}
T {fb} -55 -24 0 0 0.2 0.2 {}
B 5 57.5 -42.5 62.5 -37.5 {name=bb dir=out}
L 4 60 -40 80 -40 {}
T {bb} 55 -44 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
T {vdd} 5 -56 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 5 44 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
