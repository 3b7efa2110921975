v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vc dir=in}
L 4 -80 -60 -60 -60 {}
T {vc} -55 -64 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=band0 dir=in}
L 4 -80 -40 -60 -40 {}
T {band0} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=band1 dir=in}
L 4 -80 -20 -60 -20 {}
T {band1} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=band2 dir=in}
L 4 -80 0 -60 0 {}
T {band2} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=band3 dir=in}
L 4 -80 20 -60 20 {}
T {band3} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
L 4 -80 40 -60 40 {}
T {en} -55 36 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=ck dir=out}
L 4 60 0 80 0 {}
T {ck} 55 -4 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {@symname} -20 -75 0 0 0.2 0.2 {}
T {@name} -20 60 0 0 0.2 0.2 {}
