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
B 5 -62.5 -82.5 -57.5 -77.5 {name=ref dir=in}
L 4 -80 -80 -60 -80 {}
T {ref} -55 -84 0 0 0.2 0.2 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=fb dir=in}
L 4 -80 -60 -60 -60 {}
T {fb} -55 -64 0 0 0.2 0.2 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=rst dir=in}
L 4 -80 -40 -60 -40 {}
T {rst} -55 -44 0 0 0.2 0.2 {}
B 5 57.5 -82.5 62.5 -77.5 {name=up dir=out}
L 4 60 -80 80 -80 {}
T {up} 55 -84 0 1 0.2 0.2 {}
B 5 57.5 -62.5 62.5 -57.5 {name=upb dir=out}
L 4 60 -60 80 -60 {}
T {upb} 55 -64 0 1 0.2 0.2 {}
B 5 57.5 -42.5 62.5 -37.5 {name=dn dir=out}
L 4 60 -40 80 -40 {}
T {dn} 55 -44 0 1 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=dnb dir=out}
L 4 60 -20 80 -20 {}
T {dnb} 55 -24 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 5 -96 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 5 84 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
