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
B 5 -82.5 -82.5 -77.5 -77.5 {name=en dir=in}
L 4 -80 -80 -60 -80 {}
T {en} -55 -84 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=icp dir=out}
L 4 60 -80 80 -80 {}
T {icp} 55 -84 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=issc dir=out}
L 4 60 -60 80 -60 {}
T {issc} 55 -64 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ibias dir=out}
L 4 60 -40 80 -40 {}
T {ibias} 55 -44 0 1 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=t5 dir=in}
L 4 -80 -40 -60 -40 {}
T {t5} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t6 dir=in}
L 4 -80 -20 -60 -20 {}
T {t6} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=t7 dir=in}
L 4 -80 0 -60 0 {}
T {t7} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t8 dir=in}
L 4 -80 20 -60 20 {}
T {t8} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t9 dir=in}
L 4 -80 40 -60 40 {}
T {t9} -55 36 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 4 -98 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 120 0 100 {}
T {vss} 4 84 0 0 0.2 0.2 {}
T {@symname} -30 -8 0 0 0.2 0.2 {}
T {@name} -30 8 0 0 0.2 0.2 {}
