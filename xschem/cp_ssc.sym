v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 460 {}
L 4 80 460 -80 460 {}
L 4 -80 460 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
L 4 -100 0 -80 0 {}
T {up} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=upb dir=in}
L 4 -100 20 -80 20 {}
T {upb} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dn dir=in}
L 4 -100 40 -80 40 {}
T {dn} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dnb dir=in}
L 4 -100 60 -80 60 {}
T {dnb} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=cp_en dir=in}
L 4 -100 80 -80 80 {}
T {cp_en} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ck4 dir=in}
L 4 -100 100 -80 100 {}
T {ck4} -75 96 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ck2 dir=in}
L 4 -100 120 -80 120 {}
T {ck2} -75 116 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=r0 dir=in}
L 4 -100 140 -80 140 {}
T {r0} -75 136 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=r1 dir=in}
L 4 -100 160 -80 160 {}
T {r1} -75 156 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=t0 dir=in}
L 4 -100 180 -80 180 {}
T {t0} -75 176 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=t1 dir=in}
L 4 -100 200 -80 200 {}
T {t1} -75 196 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=t2 dir=in}
L 4 -100 220 -80 220 {}
T {t2} -75 216 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=t3 dir=in}
L 4 -100 240 -80 240 {}
T {t3} -75 236 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=t4 dir=in}
L 4 -100 260 -80 260 {}
T {t4} -75 256 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=t5 dir=in}
L 4 -100 280 -80 280 {}
T {t5} -75 276 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=t6 dir=in}
L 4 -100 300 -80 300 {}
T {t6} -75 296 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=t7 dir=in}
L 4 -100 320 -80 320 {}
T {t7} -75 316 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=t8 dir=in}
L 4 -100 340 -80 340 {}
T {t8} -75 336 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=t9 dir=in}
L 4 -100 360 -80 360 {}
T {t9} -75 356 0 0 0.2 0.2 {}
B 5 -102.5 377.5 -97.5 382.5 {name=dsm dir=in}
L 4 -100 380 -80 380 {}
T {dsm} -75 376 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=en dir=in}
L 4 -100 400 -80 400 {}
T {en} -75 396 0 0 0.2 0.2 {}
B 5 -102.5 417.5 -97.5 422.5 {name=set dir=in}
L 4 -100 420 -80 420 {}
T {set} -75 416 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vc dir=inout}
L 4 80 0 100 0 {}
T {vc} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=icp dir=inout}
L 4 80 20 100 20 {}
T {icp} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=issc dir=inout}
L 4 80 40 100 40 {}
T {issc} 75 36 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 4 80 60 100 60 {}
T {vdd} 75 56 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 4 80 80 100 80 {}
T {vss} 75 76 0 1 0.2 0.2 {}
T {@symname} -30 200 0 0 0.2 0.2 {}
T {@name} -30 216 0 0 0.2 0.2 {}
