v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4_tspc: two TSPC toggle stages, ck2 = ck/2, ck4 = ck2/2 toggling on the falling edge of ck2} 0 -380 0 0 0.4 0.4 {}
T {ck -> inverter cki (squares slow edges) -> TSPC 1 (toggles on cki rising = ck falling) -> q1 -> n1 = !q1 -> ck2 = q1 buffered. TSPC 2 is clocked by n1: it toggles when n1 rises, i.e. when ck2 falls. ck4 = q2 buffered. rstb low: A nodes held low, B nodes high, Q nodes pulled low (assert asynchronous; release acts on the next clock edge).} 0 -340 0 0 0.25 0.25 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=ck}
C {ipin.sym} 0 -220 0 0 {name=p2 lab=rstb}
C {opin.sym} 0 -200 0 0 {name=p3 lab=ck4}
C {opin.sym} 0 -180 0 0 {name=p4 lab=ck2}
C {iopin.sym} 0 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -140 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MNcki W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=cki}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
T {ck squarer: the only load on ck (3 um of gate, 3.6 fF measured, limit 10 fF); sharpens slow ring edges for TSPC 1} 190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 140 0 0 {name=MPcki W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 110 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 80 140 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 120 170 0 0 {name=l7 lab=cki}
C {lab_pin.sym} 120 140 0 0 {name=l8 lab=vdd}
T {ck squarer: the only load on ck (3 um of gate, 3.6 fF measured, limit 10 fF); sharpens slow ring edges for TSPC 1} 190 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 280 0 0 {name=MNrst W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 250 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 80 280 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} 120 310 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 280 0 0 {name=l12 lab=vss}
T {reset inverter (static, slow is fine)} 190 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=MPrst W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 390 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 80 420 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 120 450 0 0 {name=l15 lab=rst}
C {lab_pin.sym} 120 420 0 0 {name=l16 lab=vdd}
T {reset inverter (static, slow is fine)} 190 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 560 0 0 {name=MP1r W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 530 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 80 560 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 120 590 0 0 {name=l19 lab=u1}
C {lab_pin.sym} 120 560 0 0 {name=l20 lab=vdd}
T {A pull-up, reset gate: off in reset so A stays low; 3 pfets in series, each 1.5 um so A rises in the clock-low half at 3 GHz (ss)} 190 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MP1d W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l21 lab=u1}
C {lab_pin.sym} 80 700 0 0 {name=l22 lab=q1}
C {lab_pin.sym} 120 730 0 0 {name=l23 lab=v1}
C {lab_pin.sym} 120 700 0 0 {name=l24 lab=vdd}
T {A pull-up, D input (D = Q: toggle)} 190 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 840 0 0 {name=MP1c W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 0 0 {name=l25 lab=v1}
C {lab_pin.sym} 80 840 0 0 {name=l26 lab=cki}
C {lab_pin.sym} 120 870 0 0 {name=l27 lab=a1}
C {lab_pin.sym} 120 840 0 0 {name=l28 lab=vdd}
T {A pull-up, clock gate: A only rises while the clock is low} 190 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 980 0 0 {name=MN1d W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 950 0 0 {name=l29 lab=a1}
C {lab_pin.sym} 80 980 0 0 {name=l30 lab=q1}
C {lab_pin.sym} 120 1010 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 120 980 0 0 {name=l32 lab=vss}
T {A pull-down, D input: minimum lvt; A falls only after B is evaluated (self-timed)} 190 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1120 0 0 {name=MN1r W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1090 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 80 1120 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 120 1150 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 120 1120 0 0 {name=l36 lab=vss}
T {holds A low in reset, so B cannot evaluate: release acts on a clock edge} 190 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1260 0 0 {name=MP1p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 80 1260 0 0 {name=l38 lab=cki}
C {lab_pin.sym} 120 1290 0 0 {name=l39 lab=b1}
C {lab_pin.sym} 120 1260 0 0 {name=l40 lab=vdd}
T {B precharge in the clock-low half} 190 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MP1r2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 80 1400 0 0 {name=l42 lab=rstb}
C {lab_pin.sym} 120 1430 0 0 {name=l43 lab=b1}
C {lab_pin.sym} 120 1400 0 0 {name=l44 lab=vdd}
T {holds B high in reset even with the clock stopped high (Q pull-up off)} 190 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1540 0 0 {name=MN1a W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1510 0 0 {name=l45 lab=b1}
C {lab_pin.sym} 80 1540 0 0 {name=l46 lab=a1}
C {lab_pin.sym} 120 1570 0 0 {name=l47 lab=e1}
C {lab_pin.sym} 120 1540 0 0 {name=l48 lab=vss}
T {B evaluate, A input: 1.2 um lvt so that Q rising (two stages after the edge) is as fast as Q falling (one stage): ck2 duty} 190 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1203 0 0 0 {name=MN1c W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1223 -30 0 0 {name=l49 lab=e1}
C {lab_pin.sym} 1183 0 0 0 {name=l50 lab=cki}
C {lab_pin.sym} 1223 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1223 0 0 0 {name=l52 lab=vss}
T {B evaluate, clock foot, same width as the A input} 1293 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1203 140 0 0 {name=MP1q W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1223 110 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1183 140 0 0 {name=l54 lab=b1}
C {lab_pin.sym} 1223 170 0 0 {name=l55 lab=q1}
C {lab_pin.sym} 1223 140 0 0 {name=l56 lab=vdd}
T {Q pull-up: 1.8 um, wide for the same rise/fall balance} 1293 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1203 280 0 0 {name=MN1c2 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1223 250 0 0 {name=l57 lab=q1}
C {lab_pin.sym} 1183 280 0 0 {name=l58 lab=cki}
C {lab_pin.sym} 1223 310 0 0 {name=l59 lab=f1}
C {lab_pin.sym} 1223 280 0 0 {name=l60 lab=vss}
T {Q pull-down 2-stack, clock gate: 0.8 um, narrow to slow the fast (one-stage) fall} 1293 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1203 420 0 0 {name=MN1b W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1223 390 0 0 {name=l61 lab=f1}
C {lab_pin.sym} 1183 420 0 0 {name=l62 lab=b1}
C {lab_pin.sym} 1223 450 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1223 420 0 0 {name=l64 lab=vss}
T {Q pull-down 2-stack, B input} 1293 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1203 560 0 0 {name=MN1r3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1223 530 0 0 {name=l65 lab=q1}
C {lab_pin.sym} 1183 560 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 1223 590 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1223 560 0 0 {name=l68 lab=vss}
T {forces Q low in reset (asynchronous assert); B high keeps the pull-up off, no contention} 1293 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1203 700 0 0 {name=MNn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1223 670 0 0 {name=l69 lab=n1}
C {lab_pin.sym} 1183 700 0 0 {name=l70 lab=q1}
C {lab_pin.sym} 1223 730 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1223 700 0 0 {name=l72 lab=vss}
T {buffers the dynamic q1; drives the TSPC 2 clock (6 gates, 8 fF wire) and the ck2 driver} 1293 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1203 840 0 0 {name=MPn1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1223 810 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1183 840 0 0 {name=l74 lab=q1}
C {lab_pin.sym} 1223 870 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 1223 840 0 0 {name=l76 lab=vdd}
T {buffers the dynamic q1; drives the TSPC 2 clock (6 gates, 8 fF wire) and the ck2 driver} 1293 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1203 980 0 0 {name=MNck2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1223 950 0 0 {name=l77 lab=ck2}
C {lab_pin.sym} 1183 980 0 0 {name=l78 lab=n1}
C {lab_pin.sym} 1223 1010 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1223 980 0 0 {name=l80 lab=vss}
T {ck2 driver: 2 fF wire + one SSC gate; p = 2 n} 1293 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1203 1120 0 0 {name=MPck2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1223 1090 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1183 1120 0 0 {name=l82 lab=n1}
C {lab_pin.sym} 1223 1150 0 0 {name=l83 lab=ck2}
C {lab_pin.sym} 1223 1120 0 0 {name=l84 lab=vdd}
T {ck2 driver: 2 fF wire + one SSC gate; p = 2 n} 1293 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1203 1260 0 0 {name=MP2r W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1223 1230 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1183 1260 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 1223 1290 0 0 {name=l87 lab=u2}
C {lab_pin.sym} 1223 1260 0 0 {name=l88 lab=vdd}
T {A pull-up, reset gate: off in reset so A stays low; 3 pfets in series, each 1 um so A rises in the clock-low half at 1.5 GHz (ss)} 1293 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1203 1400 0 0 {name=MP2d W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1223 1370 0 0 {name=l89 lab=u2}
C {lab_pin.sym} 1183 1400 0 0 {name=l90 lab=q2}
C {lab_pin.sym} 1223 1430 0 0 {name=l91 lab=v2}
C {lab_pin.sym} 1223 1400 0 0 {name=l92 lab=vdd}
T {A pull-up, D input (D = Q: toggle)} 1293 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1203 1540 0 0 {name=MP2c W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1223 1510 0 0 {name=l93 lab=v2}
C {lab_pin.sym} 1183 1540 0 0 {name=l94 lab=n1}
C {lab_pin.sym} 1223 1570 0 0 {name=l95 lab=a2}
C {lab_pin.sym} 1223 1540 0 0 {name=l96 lab=vdd}
T {A pull-up, clock gate: A only rises while the clock is low} 1293 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2306 0 0 0 {name=MN2d W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2326 -30 0 0 {name=l97 lab=a2}
C {lab_pin.sym} 2286 0 0 0 {name=l98 lab=q2}
C {lab_pin.sym} 2326 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2326 0 0 0 {name=l100 lab=vss}
T {A pull-down, D input: minimum lvt; A falls only after B is evaluated (self-timed)} 2396 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2306 140 0 0 {name=MN2r W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2326 110 0 0 {name=l101 lab=a2}
C {lab_pin.sym} 2286 140 0 0 {name=l102 lab=rst}
C {lab_pin.sym} 2326 170 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2326 140 0 0 {name=l104 lab=vss}
T {holds A low in reset, so B cannot evaluate: release acts on a clock edge} 2396 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2306 280 0 0 {name=MP2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2326 250 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2286 280 0 0 {name=l106 lab=n1}
C {lab_pin.sym} 2326 310 0 0 {name=l107 lab=b2}
C {lab_pin.sym} 2326 280 0 0 {name=l108 lab=vdd}
T {B precharge in the clock-low half} 2396 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2306 420 0 0 {name=MP2r2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2326 390 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2286 420 0 0 {name=l110 lab=rstb}
C {lab_pin.sym} 2326 450 0 0 {name=l111 lab=b2}
C {lab_pin.sym} 2326 420 0 0 {name=l112 lab=vdd}
T {holds B high in reset even with the clock stopped high (Q pull-up off)} 2396 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2306 560 0 0 {name=MN2a W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2326 530 0 0 {name=l113 lab=b2}
C {lab_pin.sym} 2286 560 0 0 {name=l114 lab=a2}
C {lab_pin.sym} 2326 590 0 0 {name=l115 lab=e2}
C {lab_pin.sym} 2326 560 0 0 {name=l116 lab=vss}
T {B evaluate, A input: 1.5 um lvt so that Q rising (two stages after the edge) is as fast as Q falling (one stage): ck4 duty} 2396 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2306 700 0 0 {name=MN2c W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2326 670 0 0 {name=l117 lab=e2}
C {lab_pin.sym} 2286 700 0 0 {name=l118 lab=n1}
C {lab_pin.sym} 2326 730 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2326 700 0 0 {name=l120 lab=vss}
T {B evaluate, clock foot, same width as the A input} 2396 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2306 840 0 0 {name=MP2q W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2326 810 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2286 840 0 0 {name=l122 lab=b2}
C {lab_pin.sym} 2326 870 0 0 {name=l123 lab=q2}
C {lab_pin.sym} 2326 840 0 0 {name=l124 lab=vdd}
T {Q pull-up: 2 um, wide for the same rise/fall balance} 2396 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2306 980 0 0 {name=MN2c2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2326 950 0 0 {name=l125 lab=q2}
C {lab_pin.sym} 2286 980 0 0 {name=l126 lab=n1}
C {lab_pin.sym} 2326 1010 0 0 {name=l127 lab=f2}
C {lab_pin.sym} 2326 980 0 0 {name=l128 lab=vss}
T {Q pull-down 2-stack, clock gate: 0.6 um, narrow to slow the fast (one-stage) fall} 2396 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2306 1120 0 0 {name=MN2b W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2326 1090 0 0 {name=l129 lab=f2}
C {lab_pin.sym} 2286 1120 0 0 {name=l130 lab=b2}
C {lab_pin.sym} 2326 1150 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2326 1120 0 0 {name=l132 lab=vss}
T {Q pull-down 2-stack, B input} 2396 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2306 1260 0 0 {name=MN2r3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2326 1230 0 0 {name=l133 lab=q2}
C {lab_pin.sym} 2286 1260 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 2326 1290 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2326 1260 0 0 {name=l136 lab=vss}
T {forces Q low in reset (asynchronous assert); B high keeps the pull-up off, no contention} 2396 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2306 1400 0 0 {name=MNm2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2326 1370 0 0 {name=l137 lab=m2}
C {lab_pin.sym} 2286 1400 0 0 {name=l138 lab=q2}
C {lab_pin.sym} 2326 1430 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2326 1400 0 0 {name=l140 lab=vss}
T {buffers the dynamic q2; p = 2.8 n so its rising edge (q2 falling) matches its falling edge: ck4 duty 50 %} 2396 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2306 1540 0 0 {name=MPm2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2326 1510 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2286 1540 0 0 {name=l142 lab=q2}
C {lab_pin.sym} 2326 1570 0 0 {name=l143 lab=m2}
C {lab_pin.sym} 2326 1540 0 0 {name=l144 lab=vdd}
T {buffers the dynamic q2; p = 2.8 n so its rising edge (q2 falling) matches its falling edge: ck4 duty 50 %} 2396 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3409 0 0 0 {name=MNck4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3429 -30 0 0 {name=l145 lab=ck4}
C {lab_pin.sym} 3389 0 0 0 {name=l146 lab=m2}
C {lab_pin.sym} 3429 30 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 3429 0 0 0 {name=l148 lab=vss}
T {ck4 driver: 6 fF wire + three inputs (about 15 fF); p = 2 n} 3499 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3409 140 0 0 {name=MPck4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3429 110 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 3389 140 0 0 {name=l150 lab=m2}
C {lab_pin.sym} 3429 170 0 0 {name=l151 lab=ck4}
C {lab_pin.sym} 3429 140 0 0 {name=l152 lab=vdd}
T {ck4 driver: 6 fF wire + three inputs (about 15 fF); p = 2 n} 3499 120 0 0 0.2 0.2 {}
C {capa.sym} 3409 280 0 0 {name=cw_cki m=1 value=6f}
C {lab_pin.sym} 3409 250 0 0 {name=l153 lab=cki}
C {lab_pin.sym} 3409 310 0 0 {name=l154 lab=vss}
T {wire: TSPC 1 clock to its three stages (3 fan-outs x 2 fF)} 3499 260 0 0 0.2 0.2 {}
C {capa.sym} 3409 420 0 0 {name=cw_a1 m=1 value=2f}
C {lab_pin.sym} 3409 390 0 0 {name=l155 lab=a1}
C {lab_pin.sym} 3409 450 0 0 {name=l156 lab=vss}
T {wire: 1 fan-out} 3499 400 0 0 0.2 0.2 {}
C {capa.sym} 3409 560 0 0 {name=cw_b1 m=1 value=2f}
C {lab_pin.sym} 3409 530 0 0 {name=l157 lab=b1}
C {lab_pin.sym} 3409 590 0 0 {name=l158 lab=vss}
T {wire: 1 fan-out} 3499 540 0 0 0.2 0.2 {}
C {capa.sym} 3409 700 0 0 {name=cw_q1 m=1 value=4f}
C {lab_pin.sym} 3409 670 0 0 {name=l159 lab=q1}
C {lab_pin.sym} 3409 730 0 0 {name=l160 lab=vss}
T {wire: D input + n1 (2 fan-outs)} 3499 680 0 0 0.2 0.2 {}
C {capa.sym} 3409 840 0 0 {name=cw_n1 m=1 value=8f}
C {lab_pin.sym} 3409 810 0 0 {name=l161 lab=n1}
C {lab_pin.sym} 3409 870 0 0 {name=l162 lab=vss}
T {wire: TSPC 2 three stages + ck2 driver (4 fan-outs)} 3499 820 0 0 0.2 0.2 {}
C {capa.sym} 3409 980 0 0 {name=cw_a2 m=1 value=2f}
C {lab_pin.sym} 3409 950 0 0 {name=l163 lab=a2}
C {lab_pin.sym} 3409 1010 0 0 {name=l164 lab=vss}
T {wire: 1 fan-out} 3499 960 0 0 0.2 0.2 {}
C {capa.sym} 3409 1120 0 0 {name=cw_b2 m=1 value=2f}
C {lab_pin.sym} 3409 1090 0 0 {name=l165 lab=b2}
C {lab_pin.sym} 3409 1150 0 0 {name=l166 lab=vss}
T {wire: 1 fan-out} 3499 1100 0 0 0.2 0.2 {}
C {capa.sym} 3409 1260 0 0 {name=cw_q2 m=1 value=4f}
C {lab_pin.sym} 3409 1230 0 0 {name=l167 lab=q2}
C {lab_pin.sym} 3409 1290 0 0 {name=l168 lab=vss}
T {wire: D input + m2 (2 fan-outs)} 3499 1240 0 0 0.2 0.2 {}
C {capa.sym} 3409 1400 0 0 {name=cw_m2 m=1 value=2f}
C {lab_pin.sym} 3409 1370 0 0 {name=l169 lab=m2}
C {lab_pin.sym} 3409 1430 0 0 {name=l170 lab=vss}
T {wire: 1 fan-out} 3499 1380 0 0 0.2 0.2 {}
C {capa.sym} 3409 1540 0 0 {name=cw_rst m=1 value=8f}
C {lab_pin.sym} 3409 1510 0 0 {name=l171 lab=rst}
C {lab_pin.sym} 3409 1570 0 0 {name=l172 lab=vss}
T {wire: reset to both stages (4 fan-outs)} 3499 1520 0 0 0.2 0.2 {}
C {capa.sym} 4512 0 0 0 {name=cw_ck4 m=1 value=6f}
C {lab_pin.sym} 4512 -30 0 0 {name=l173 lab=ck4}
C {lab_pin.sym} 4512 30 0 0 {name=l174 lab=vss}
T {wire: ck4 to div678, div4_mon, ssc (3 loads x 2 fF)} 4602 -20 0 0 0.2 0.2 {}
C {capa.sym} 4512 140 0 0 {name=cw_ck2 m=1 value=2f}
C {lab_pin.sym} 4512 110 0 0 {name=l175 lab=ck2}
C {lab_pin.sym} 4512 170 0 0 {name=l176 lab=vss}
T {wire: ck2 to ssc (1 load)} 4602 120 0 0 0.2 0.2 {}
