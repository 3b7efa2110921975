v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -220 60 -220 {}
L 4 60 -220 60 220 {}
L 4 60 220 -60 220 {}
L 4 -60 220 -60 -220 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=ck4 dir=in}
L 4 -80 -200 -60 -200 {}
T {ck4} -55 -204 0 0 0.2 0.2 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=ck2 dir=in}
L 4 -80 -180 -60 -180 {}
T {ck2} -55 -184 0 0 0.2 0.2 {}
B 5 77.5 -162.5 82.5 -157.5 {name=vc dir=inout}
L 4 60 -160 80 -160 {}
T {vc} 55 -164 0 1 0.2 0.2 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=issc dir=inout}
L 4 -80 -140 -60 -140 {}
T {issc} -55 -144 0 0 0.2 0.2 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=r0 dir=in}
L 4 -80 -120 -60 -120 {}
T {r0} -55 -124 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=r1 dir=in}
L 4 -80 -100 -60 -100 {}
T {r1} -55 -104 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=t0 dir=in}
L 4 -80 -80 -60 -80 {}
T {t0} -55 -84 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=t1 dir=in}
L 4 -80 -60 -60 -60 {}
T {t1} -55 -64 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=t2 dir=in}
L 4 -80 -40 -60 -40 {}
T {t2} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t3 dir=in}
L 4 -80 -20 -60 -20 {}
T {t3} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=t4 dir=in}
L 4 -80 0 -60 0 {}
T {t4} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t5 dir=in}
L 4 -80 20 -60 20 {}
T {t5} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t6 dir=in}
L 4 -80 40 -60 40 {}
T {t6} -55 36 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=t7 dir=in}
L 4 -80 60 -60 60 {}
T {t7} -55 56 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=t8 dir=in}
L 4 -80 80 -60 80 {}
T {t8} -55 76 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=t9 dir=in}
L 4 -80 100 -60 100 {}
T {t9} -55 96 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=dsm dir=in}
L 4 -80 120 -60 120 {}
T {dsm} -55 116 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=en dir=in}
L 4 -80 140 -60 140 {}
T {en} -55 136 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=set dir=in}
L 4 -80 160 -60 160 {}
T {set} -55 156 0 0 0.2 0.2 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
L 4 0 -240 0 -220 {}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
L 4 0 220 0 240 {}
T {@symname} -20 -10 0 0 0.2 0.2 {}
T {@name} -20 10 0 0 0.2 0.2 {}
