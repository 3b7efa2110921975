v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 60 -200 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -200 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=up dir=in}
L 4 -80 -180 -60 -180 {}
T {up} -55 -184 0 0 0.2 0.2 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=upb dir=in}
L 4 -80 -160 -60 -160 {}
T {upb} -55 -164 0 0 0.2 0.2 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=dn dir=in}
L 4 -80 -140 -60 -140 {}
T {dn} -55 -144 0 0 0.2 0.2 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=dnb dir=in}
L 4 -80 -120 -60 -120 {}
T {dnb} -55 -124 0 0 0.2 0.2 {}
B 5 77.5 -182.5 82.5 -177.5 {name=vc dir=inout}
L 4 60 -180 80 -180 {}
T {vc} 55 -184 0 1 0.2 0.2 {}
B 5 77.5 -162.5 82.5 -157.5 {name=icp dir=inout}
L 4 60 -160 80 -160 {}
T {icp} 55 -164 0 1 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=r0 dir=in}
L 4 -80 -100 -60 -100 {}
T {r0} -55 -104 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=r1 dir=in}
L 4 -80 -80 -60 -80 {}
T {r1} -55 -84 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=en dir=in}
L 4 -80 -60 -60 -60 {}
T {en} -55 -64 0 0 0.2 0.2 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
L 4 0 -220 0 -200 {}
T {vdd} 4 -198 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 220 0 200 {}
T {vss} 4 184 0 0 0.2 0.2 {}
T {@symname} -30 -8 0 0 0.2 0.2 {}
T {@name} -30 8 0 0 0.2 0.2 {}
