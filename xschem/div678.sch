v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div678: 4-bit Johnson counter of static reset flip-flops, feedback d0 = !((q2 | r1) & (q3 | e) | q0b & (q1 | q2)), e = !(r0 | r1)} 0 -380 0 0 0.4 0.4 {}
T {r1r0 = 00: d0 = !q2 (3-stage Johnson, /6); 01: d0 = !(q2 & q3) (/7, 4 high + 3 low); 10 or 11: d0 = !q3 (/8). d1 = q0, d2 = q1, d3 = q2; fb = q3 buffered, so each fb edge is a flip-flop output on a ck4 rising edge. The term q0b & (q1 | q2) is never true where d0 would be 1 in the counting loops; from any other state it clears d0, so every one of the 16 states reaches the loop (self-starting). rstb low: all flip-flops 0 (asynchronous), fb low; the first fb rising edge is the 4th ck4 rising edge after release.} 0 -340 0 0 0.25 0.25 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=ck4}
C {ipin.sym} 0 -220 0 0 {name=p2 lab=r0}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=r1}
C {ipin.sym} 0 -180 0 0 {name=p4 lab=rstb}
C {opin.sym} 0 -160 0 0 {name=p5 lab=fb}
C {iopin.sym} 0 -140 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=MNckb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -10 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 80 20 0 0 {name=l2 lab=ck4}
C {lab_pin.sym} 120 50 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 20 0 0 {name=l4 lab=vss}
T {clock input inverter: the only gate on the input (3.1 fF measured); drives 16 TG gates} 190 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 160 0 0 {name=MPckb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 80 160 0 0 {name=l6 lab=ck4}
C {lab_pin.sym} 120 190 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 120 160 0 0 {name=l8 lab=vdd}
T {clock input inverter: the only gate on the input (3.1 fF measured); drives 16 TG gates} 190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MNckd W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l9 lab=ckd}
C {lab_pin.sym} 80 300 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 120 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 300 0 0 {name=l12 lab=vss}
T {true clock for the TGs, one inverter after ckb (small skew)} 190 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MPckd W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 80 440 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 120 470 0 0 {name=l15 lab=ckd}
C {lab_pin.sym} 120 440 0 0 {name=l16 lab=vdd}
T {true clock for the TGs, one inverter after ckb (small skew)} 190 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=MNrst W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 550 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 80 580 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 120 610 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 580 0 0 {name=l20 lab=vss}
T {reset inverter: rst for the NOR gates (static, slow is fine)} 190 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 720 0 0 {name=MPrst W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 690 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 80 720 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 120 750 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 120 720 0 0 {name=l24 lab=vdd}
T {reset inverter: rst for the NOR gates (static, slow is fine)} 190 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 860 0 0 {name=MNe W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 830 0 0 {name=l25 lab=e}
C {lab_pin.sym} 80 860 0 0 {name=l26 lab=r01}
C {lab_pin.sym} 120 890 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 860 0 0 {name=l28 lab=vss}
T {e = !(r0 | r1): second half of the NOR (static control, minimum)} 190 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MPe W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 80 1000 0 0 {name=l30 lab=r01}
C {lab_pin.sym} 120 1030 0 0 {name=l31 lab=e}
C {lab_pin.sym} 120 1000 0 0 {name=l32 lab=vdd}
T {e = !(r0 | r1): second half of the NOR (static control, minimum)} 190 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1140 0 0 {name=MPor0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1110 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 80 1140 0 0 {name=l34 lab=r0}
C {lab_pin.sym} 120 1170 0 0 {name=l35 lab=o1}
C {lab_pin.sym} 120 1140 0 0 {name=l36 lab=vdd}
T {r01b = !(r0 | r1): NOR p stack, 2x} 190 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1280 0 0 {name=MPor1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1250 0 0 {name=l37 lab=o1}
C {lab_pin.sym} 80 1280 0 0 {name=l38 lab=r1}
C {lab_pin.sym} 120 1310 0 0 {name=l39 lab=r01b}
C {lab_pin.sym} 120 1280 0 0 {name=l40 lab=vdd}
T {r01b NOR p stack} 190 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1420 0 0 {name=MNor0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1390 0 0 {name=l41 lab=r01b}
C {lab_pin.sym} 80 1420 0 0 {name=l42 lab=r0}
C {lab_pin.sym} 120 1450 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 120 1420 0 0 {name=l44 lab=vss}
T {r01b NOR n (static control, minimum)} 190 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1560 0 0 {name=MNor1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1530 0 0 {name=l45 lab=r01b}
C {lab_pin.sym} 80 1560 0 0 {name=l46 lab=r1}
C {lab_pin.sym} 120 1590 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 120 1560 0 0 {name=l48 lab=vss}
T {r01b NOR n (static control, minimum)} 190 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1070 20 0 0 {name=MNr01 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 -10 0 0 {name=l49 lab=r01}
C {lab_pin.sym} 1050 20 0 0 {name=l50 lab=r01b}
C {lab_pin.sym} 1090 50 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1090 20 0 0 {name=l52 lab=vss}
T {r01 = r0 | r1 (minimum, static)} 1160 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1070 160 0 0 {name=MPr01 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 130 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1050 160 0 0 {name=l54 lab=r01b}
C {lab_pin.sym} 1090 190 0 0 {name=l55 lab=r01}
C {lab_pin.sym} 1090 160 0 0 {name=l56 lab=vdd}
T {r01 = r0 | r1 (minimum, static)} 1160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1070 300 0 0 {name=MNo1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 270 0 0 {name=l57 lab=d0}
C {lab_pin.sym} 1050 300 0 0 {name=l58 lab=q2}
C {lab_pin.sym} 1090 330 0 0 {name=l59 lab=k1}
C {lab_pin.sym} 1090 300 0 0 {name=l60 lab=vss}
T {ratio branch n: (q2 | r1) in series with (q3 | e); 2x for the 2-stack} 1160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1070 440 0 0 {name=MNo2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 410 0 0 {name=l61 lab=d0}
C {lab_pin.sym} 1050 440 0 0 {name=l62 lab=r1}
C {lab_pin.sym} 1090 470 0 0 {name=l63 lab=k1}
C {lab_pin.sym} 1090 440 0 0 {name=l64 lab=vss}
T {ratio branch n, r1: bypasses q2 for /8} 1160 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1070 580 0 0 {name=MNo3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 550 0 0 {name=l65 lab=k1}
C {lab_pin.sym} 1050 580 0 0 {name=l66 lab=q3}
C {lab_pin.sym} 1090 610 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1090 580 0 0 {name=l68 lab=vss}
T {ratio branch n, q3} 1160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1070 720 0 0 {name=MNo4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 690 0 0 {name=l69 lab=k1}
C {lab_pin.sym} 1050 720 0 0 {name=l70 lab=e}
C {lab_pin.sym} 1090 750 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1090 720 0 0 {name=l72 lab=vss}
T {ratio branch n, e: bypasses q3 for /6} 1160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1070 860 0 0 {name=MNo5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 830 0 0 {name=l73 lab=d0}
C {lab_pin.sym} 1050 860 0 0 {name=l74 lab=q0b}
C {lab_pin.sym} 1090 890 0 0 {name=l75 lab=k2}
C {lab_pin.sym} 1090 860 0 0 {name=l76 lab=vss}
T {self-start branch n: q0b in series with (q1 | q2); in the counting loops it conducts only where d0 is 0 anyway} 1160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1070 1000 0 0 {name=MNo6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 970 0 0 {name=l77 lab=k2}
C {lab_pin.sym} 1050 1000 0 0 {name=l78 lab=q1}
C {lab_pin.sym} 1090 1030 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1090 1000 0 0 {name=l80 lab=vss}
T {self-start branch n, q1} 1160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1070 1140 0 0 {name=MNo7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 1110 0 0 {name=l81 lab=k2}
C {lab_pin.sym} 1050 1140 0 0 {name=l82 lab=q2}
C {lab_pin.sym} 1090 1170 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1090 1140 0 0 {name=l84 lab=vss}
T {self-start branch n, q2} 1160 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1070 1280 0 0 {name=MPo5 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 1250 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1050 1280 0 0 {name=l86 lab=q0b}
C {lab_pin.sym} 1090 1310 0 0 {name=l87 lab=j0}
C {lab_pin.sym} 1090 1280 0 0 {name=l88 lab=vdd}
T {self-start branch p: q0b parallel to (q1, q2 in series); p stacks up to 4 deep, 1.26 um (500 MHz at ss)} 1160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1070 1420 0 0 {name=MPo6 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 1390 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1050 1420 0 0 {name=l90 lab=q1}
C {lab_pin.sym} 1090 1450 0 0 {name=l91 lab=j3}
C {lab_pin.sym} 1090 1420 0 0 {name=l92 lab=vdd}
T {self-start branch p, q1} 1160 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1070 1560 0 0 {name=MPo7 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 1530 0 0 {name=l93 lab=j3}
C {lab_pin.sym} 1050 1560 0 0 {name=l94 lab=q2}
C {lab_pin.sym} 1090 1590 0 0 {name=l95 lab=j0}
C {lab_pin.sym} 1090 1560 0 0 {name=l96 lab=vdd}
T {self-start branch p, q2} 1160 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 20 0 0 {name=MPo1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -10 0 0 {name=l97 lab=j0}
C {lab_pin.sym} 2020 20 0 0 {name=l98 lab=q2}
C {lab_pin.sym} 2060 50 0 0 {name=l99 lab=j1}
C {lab_pin.sym} 2060 20 0 0 {name=l100 lab=vdd}
T {ratio branch p: q2 and r1 in series} 2130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 160 0 0 {name=MPo2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 130 0 0 {name=l101 lab=j1}
C {lab_pin.sym} 2020 160 0 0 {name=l102 lab=r1}
C {lab_pin.sym} 2060 190 0 0 {name=l103 lab=d0}
C {lab_pin.sym} 2060 160 0 0 {name=l104 lab=vdd}
T {ratio branch p, r1} 2130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 300 0 0 {name=MPo3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 270 0 0 {name=l105 lab=j0}
C {lab_pin.sym} 2020 300 0 0 {name=l106 lab=q3}
C {lab_pin.sym} 2060 330 0 0 {name=l107 lab=j2}
C {lab_pin.sym} 2060 300 0 0 {name=l108 lab=vdd}
T {ratio branch p: q3 and e in series} 2130 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 440 0 0 {name=MPo4 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 410 0 0 {name=l109 lab=j2}
C {lab_pin.sym} 2020 440 0 0 {name=l110 lab=e}
C {lab_pin.sym} 2060 470 0 0 {name=l111 lab=d0}
C {lab_pin.sym} 2060 440 0 0 {name=l112 lab=vdd}
T {ratio branch p, e} 2130 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 580 0 0 {name=MNq0b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 550 0 0 {name=l113 lab=q0b}
C {lab_pin.sym} 2020 580 0 0 {name=l114 lab=q0}
C {lab_pin.sym} 2060 610 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2060 580 0 0 {name=l116 lab=vss}
T {q0b = !q0 for the self-start term (minimum)} 2130 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 720 0 0 {name=MPq0b W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 690 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2020 720 0 0 {name=l118 lab=q0}
C {lab_pin.sym} 2060 750 0 0 {name=l119 lab=q0b}
C {lab_pin.sym} 2060 720 0 0 {name=l120 lab=vdd}
T {q0b = !q0 for the self-start term (minimum)} 2130 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 860 0 0 {name=MN0t1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 830 0 0 {name=l121 lab=m1_0}
C {lab_pin.sym} 2020 860 0 0 {name=l122 lab=ckb}
C {lab_pin.sym} 2060 890 0 0 {name=l123 lab=d0}
C {lab_pin.sym} 2060 860 0 0 {name=l124 lab=vss}
T {F0 master input TG (open while ck low); minimum: 500 MHz is slow for it} 2130 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1000 0 0 {name=MP0t1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 970 0 0 {name=l125 lab=d0}
C {lab_pin.sym} 2020 1000 0 0 {name=l126 lab=ckd}
C {lab_pin.sym} 2060 1030 0 0 {name=l127 lab=m1_0}
C {lab_pin.sym} 2060 1000 0 0 {name=l128 lab=vdd}
T {F0 master input TG, p side} 2130 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1140 0 0 {name=MP0g1a W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1110 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2020 1140 0 0 {name=l130 lab=m1_0}
C {lab_pin.sym} 2060 1170 0 0 {name=l131 lab=m2_0}
C {lab_pin.sym} 2060 1140 0 0 {name=l132 lab=vdd}
T {F0 master NAND(m1, rstb) p} 2130 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1280 0 0 {name=MP0g1b W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1250 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2020 1280 0 0 {name=l134 lab=rstb}
C {lab_pin.sym} 2060 1310 0 0 {name=l135 lab=m2_0}
C {lab_pin.sym} 2060 1280 0 0 {name=l136 lab=vdd}
T {F0 master NAND p, reset: m2 = 1, the master holds a 0 like the slave} 2130 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1420 0 0 {name=MN0g1a W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1390 0 0 {name=l137 lab=m2_0}
C {lab_pin.sym} 2020 1420 0 0 {name=l138 lab=m1_0}
C {lab_pin.sym} 2060 1450 0 0 {name=l139 lab=g0}
C {lab_pin.sym} 2060 1420 0 0 {name=l140 lab=vss}
T {F0 master NAND n stack, 2x for the 2-stack} 2130 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1560 0 0 {name=MN0g1b W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1530 0 0 {name=l141 lab=g0}
C {lab_pin.sym} 2020 1560 0 0 {name=l142 lab=rstb}
C {lab_pin.sym} 2060 1590 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2060 1560 0 0 {name=l144 lab=vss}
T {F0 master NAND n stack, reset} 2130 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3010 20 0 0 {name=MN0fa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 -10 0 0 {name=l145 lab=mf0}
C {lab_pin.sym} 2990 20 0 0 {name=l146 lab=m2_0}
C {lab_pin.sym} 3030 50 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 3030 20 0 0 {name=l148 lab=vss}
T {F0 master keeper inverter, minimum (only holds m1)} 3100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3010 160 0 0 {name=MP0fa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 130 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 2990 160 0 0 {name=l150 lab=m2_0}
C {lab_pin.sym} 3030 190 0 0 {name=l151 lab=mf0}
C {lab_pin.sym} 3030 160 0 0 {name=l152 lab=vdd}
T {F0 master keeper inverter p} 3100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3010 300 0 0 {name=MN0t2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 270 0 0 {name=l153 lab=m1_0}
C {lab_pin.sym} 2990 300 0 0 {name=l154 lab=ckd}
C {lab_pin.sym} 3030 330 0 0 {name=l155 lab=mf0}
C {lab_pin.sym} 3030 300 0 0 {name=l156 lab=vss}
T {F0 master keeper TG (closed while ck high)} 3100 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3010 440 0 0 {name=MP0t2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 410 0 0 {name=l157 lab=mf0}
C {lab_pin.sym} 2990 440 0 0 {name=l158 lab=ckb}
C {lab_pin.sym} 3030 470 0 0 {name=l159 lab=m1_0}
C {lab_pin.sym} 3030 440 0 0 {name=l160 lab=vdd}
T {F0 master keeper TG, p side} 3100 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3010 580 0 0 {name=MN0t3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 550 0 0 {name=l161 lab=s1_0}
C {lab_pin.sym} 2990 580 0 0 {name=l162 lab=ckd}
C {lab_pin.sym} 3030 610 0 0 {name=l163 lab=m2_0}
C {lab_pin.sym} 3030 580 0 0 {name=l164 lab=vss}
T {F0 slave input TG (open while ck high)} 3100 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3010 720 0 0 {name=MP0t3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 690 0 0 {name=l165 lab=m2_0}
C {lab_pin.sym} 2990 720 0 0 {name=l166 lab=ckb}
C {lab_pin.sym} 3030 750 0 0 {name=l167 lab=s1_0}
C {lab_pin.sym} 3030 720 0 0 {name=l168 lab=vdd}
T {F0 slave input TG, p side} 3100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3010 860 0 0 {name=MP0g2a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 830 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2990 860 0 0 {name=l170 lab=s1_0}
C {lab_pin.sym} 3030 890 0 0 {name=l171 lab=h0}
C {lab_pin.sym} 3030 860 0 0 {name=l172 lab=vdd}
T {F0 slave NOR(s1, rst) = Q; p stack 2x} 3100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3010 1000 0 0 {name=MP0g2b W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 970 0 0 {name=l173 lab=h0}
C {lab_pin.sym} 2990 1000 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 3030 1030 0 0 {name=l175 lab=q0}
C {lab_pin.sym} 3030 1000 0 0 {name=l176 lab=vdd}
T {F0 slave NOR, reset p} 3100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3010 1140 0 0 {name=MN0g2a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 1110 0 0 {name=l177 lab=q0}
C {lab_pin.sym} 2990 1140 0 0 {name=l178 lab=s1_0}
C {lab_pin.sym} 3030 1170 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 3030 1140 0 0 {name=l180 lab=vss}
T {F0 slave NOR n} 3100 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3010 1280 0 0 {name=MN0g2b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 1250 0 0 {name=l181 lab=q0}
C {lab_pin.sym} 2990 1280 0 0 {name=l182 lab=rst}
C {lab_pin.sym} 3030 1310 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 3030 1280 0 0 {name=l184 lab=vss}
T {F0 slave NOR n, reset: Q = 0 at once (asynchronous)} 3100 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3010 1420 0 0 {name=MN0fb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 1390 0 0 {name=l185 lab=sf0}
C {lab_pin.sym} 2990 1420 0 0 {name=l186 lab=q0}
C {lab_pin.sym} 3030 1450 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 3030 1420 0 0 {name=l188 lab=vss}
T {F0 slave keeper inverter} 3100 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3010 1560 0 0 {name=MP0fb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 1530 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2990 1560 0 0 {name=l190 lab=q0}
C {lab_pin.sym} 3030 1590 0 0 {name=l191 lab=sf0}
C {lab_pin.sym} 3030 1560 0 0 {name=l192 lab=vdd}
T {F0 slave keeper inverter p} 3100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 20 0 0 {name=MN0t4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 -10 0 0 {name=l193 lab=s1_0}
C {lab_pin.sym} 3960 20 0 0 {name=l194 lab=ckb}
C {lab_pin.sym} 4000 50 0 0 {name=l195 lab=sf0}
C {lab_pin.sym} 4000 20 0 0 {name=l196 lab=vss}
T {F0 slave keeper TG (closed while ck low)} 4070 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3980 160 0 0 {name=MP0t4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 130 0 0 {name=l197 lab=sf0}
C {lab_pin.sym} 3960 160 0 0 {name=l198 lab=ckd}
C {lab_pin.sym} 4000 190 0 0 {name=l199 lab=s1_0}
C {lab_pin.sym} 4000 160 0 0 {name=l200 lab=vdd}
T {F0 slave keeper TG, p side} 4070 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 300 0 0 {name=MN1t1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 270 0 0 {name=l201 lab=m1_1}
C {lab_pin.sym} 3960 300 0 0 {name=l202 lab=ckb}
C {lab_pin.sym} 4000 330 0 0 {name=l203 lab=q0}
C {lab_pin.sym} 4000 300 0 0 {name=l204 lab=vss}
T {F1 master input TG (open while ck low); minimum: 500 MHz is slow for it} 4070 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3980 440 0 0 {name=MP1t1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 410 0 0 {name=l205 lab=q0}
C {lab_pin.sym} 3960 440 0 0 {name=l206 lab=ckd}
C {lab_pin.sym} 4000 470 0 0 {name=l207 lab=m1_1}
C {lab_pin.sym} 4000 440 0 0 {name=l208 lab=vdd}
T {F1 master input TG, p side} 4070 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3980 580 0 0 {name=MP1g1a W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 550 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 3960 580 0 0 {name=l210 lab=m1_1}
C {lab_pin.sym} 4000 610 0 0 {name=l211 lab=m2_1}
C {lab_pin.sym} 4000 580 0 0 {name=l212 lab=vdd}
T {F1 master NAND(m1, rstb) p} 4070 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3980 720 0 0 {name=MP1g1b W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 690 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 3960 720 0 0 {name=l214 lab=rstb}
C {lab_pin.sym} 4000 750 0 0 {name=l215 lab=m2_1}
C {lab_pin.sym} 4000 720 0 0 {name=l216 lab=vdd}
T {F1 master NAND p, reset: m2 = 1, the master holds a 0 like the slave} 4070 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 860 0 0 {name=MN1g1a W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 830 0 0 {name=l217 lab=m2_1}
C {lab_pin.sym} 3960 860 0 0 {name=l218 lab=m1_1}
C {lab_pin.sym} 4000 890 0 0 {name=l219 lab=g1}
C {lab_pin.sym} 4000 860 0 0 {name=l220 lab=vss}
T {F1 master NAND n stack, 2x for the 2-stack} 4070 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 1000 0 0 {name=MN1g1b W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 970 0 0 {name=l221 lab=g1}
C {lab_pin.sym} 3960 1000 0 0 {name=l222 lab=rstb}
C {lab_pin.sym} 4000 1030 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 4000 1000 0 0 {name=l224 lab=vss}
T {F1 master NAND n stack, reset} 4070 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 1140 0 0 {name=MN1fa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 1110 0 0 {name=l225 lab=mf1}
C {lab_pin.sym} 3960 1140 0 0 {name=l226 lab=m2_1}
C {lab_pin.sym} 4000 1170 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 4000 1140 0 0 {name=l228 lab=vss}
T {F1 master keeper inverter, minimum (only holds m1)} 4070 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3980 1280 0 0 {name=MP1fa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 1250 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 3960 1280 0 0 {name=l230 lab=m2_1}
C {lab_pin.sym} 4000 1310 0 0 {name=l231 lab=mf1}
C {lab_pin.sym} 4000 1280 0 0 {name=l232 lab=vdd}
T {F1 master keeper inverter p} 4070 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 1420 0 0 {name=MN1t2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 1390 0 0 {name=l233 lab=m1_1}
C {lab_pin.sym} 3960 1420 0 0 {name=l234 lab=ckd}
C {lab_pin.sym} 4000 1450 0 0 {name=l235 lab=mf1}
C {lab_pin.sym} 4000 1420 0 0 {name=l236 lab=vss}
T {F1 master keeper TG (closed while ck high)} 4070 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3980 1560 0 0 {name=MP1t2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 1530 0 0 {name=l237 lab=mf1}
C {lab_pin.sym} 3960 1560 0 0 {name=l238 lab=ckb}
C {lab_pin.sym} 4000 1590 0 0 {name=l239 lab=m1_1}
C {lab_pin.sym} 4000 1560 0 0 {name=l240 lab=vdd}
T {F1 master keeper TG, p side} 4070 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 20 0 0 {name=MN1t3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 -10 0 0 {name=l241 lab=s1_1}
C {lab_pin.sym} 4930 20 0 0 {name=l242 lab=ckd}
C {lab_pin.sym} 4970 50 0 0 {name=l243 lab=m2_1}
C {lab_pin.sym} 4970 20 0 0 {name=l244 lab=vss}
T {F1 slave input TG (open while ck high)} 5040 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4950 160 0 0 {name=MP1t3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 130 0 0 {name=l245 lab=m2_1}
C {lab_pin.sym} 4930 160 0 0 {name=l246 lab=ckb}
C {lab_pin.sym} 4970 190 0 0 {name=l247 lab=s1_1}
C {lab_pin.sym} 4970 160 0 0 {name=l248 lab=vdd}
T {F1 slave input TG, p side} 5040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4950 300 0 0 {name=MP1g2a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 270 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 4930 300 0 0 {name=l250 lab=s1_1}
C {lab_pin.sym} 4970 330 0 0 {name=l251 lab=h1}
C {lab_pin.sym} 4970 300 0 0 {name=l252 lab=vdd}
T {F1 slave NOR(s1, rst) = Q; p stack 2x} 5040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4950 440 0 0 {name=MP1g2b W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 410 0 0 {name=l253 lab=h1}
C {lab_pin.sym} 4930 440 0 0 {name=l254 lab=rst}
C {lab_pin.sym} 4970 470 0 0 {name=l255 lab=q1}
C {lab_pin.sym} 4970 440 0 0 {name=l256 lab=vdd}
T {F1 slave NOR, reset p} 5040 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 580 0 0 {name=MN1g2a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 550 0 0 {name=l257 lab=q1}
C {lab_pin.sym} 4930 580 0 0 {name=l258 lab=s1_1}
C {lab_pin.sym} 4970 610 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 4970 580 0 0 {name=l260 lab=vss}
T {F1 slave NOR n} 5040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 720 0 0 {name=MN1g2b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 690 0 0 {name=l261 lab=q1}
C {lab_pin.sym} 4930 720 0 0 {name=l262 lab=rst}
C {lab_pin.sym} 4970 750 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 4970 720 0 0 {name=l264 lab=vss}
T {F1 slave NOR n, reset: Q = 0 at once (asynchronous)} 5040 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 860 0 0 {name=MN1fb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 830 0 0 {name=l265 lab=sf1}
C {lab_pin.sym} 4930 860 0 0 {name=l266 lab=q1}
C {lab_pin.sym} 4970 890 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 4970 860 0 0 {name=l268 lab=vss}
T {F1 slave keeper inverter} 5040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4950 1000 0 0 {name=MP1fb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 970 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 4930 1000 0 0 {name=l270 lab=q1}
C {lab_pin.sym} 4970 1030 0 0 {name=l271 lab=sf1}
C {lab_pin.sym} 4970 1000 0 0 {name=l272 lab=vdd}
T {F1 slave keeper inverter p} 5040 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 1140 0 0 {name=MN1t4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 1110 0 0 {name=l273 lab=s1_1}
C {lab_pin.sym} 4930 1140 0 0 {name=l274 lab=ckb}
C {lab_pin.sym} 4970 1170 0 0 {name=l275 lab=sf1}
C {lab_pin.sym} 4970 1140 0 0 {name=l276 lab=vss}
T {F1 slave keeper TG (closed while ck low)} 5040 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4950 1280 0 0 {name=MP1t4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 1250 0 0 {name=l277 lab=sf1}
C {lab_pin.sym} 4930 1280 0 0 {name=l278 lab=ckd}
C {lab_pin.sym} 4970 1310 0 0 {name=l279 lab=s1_1}
C {lab_pin.sym} 4970 1280 0 0 {name=l280 lab=vdd}
T {F1 slave keeper TG, p side} 5040 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 1420 0 0 {name=MN2t1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 1390 0 0 {name=l281 lab=m1_2}
C {lab_pin.sym} 4930 1420 0 0 {name=l282 lab=ckb}
C {lab_pin.sym} 4970 1450 0 0 {name=l283 lab=q1}
C {lab_pin.sym} 4970 1420 0 0 {name=l284 lab=vss}
T {F2 master input TG (open while ck low); minimum: 500 MHz is slow for it} 5040 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4950 1560 0 0 {name=MP2t1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 1530 0 0 {name=l285 lab=q1}
C {lab_pin.sym} 4930 1560 0 0 {name=l286 lab=ckd}
C {lab_pin.sym} 4970 1590 0 0 {name=l287 lab=m1_2}
C {lab_pin.sym} 4970 1560 0 0 {name=l288 lab=vdd}
T {F2 master input TG, p side} 5040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5920 20 0 0 {name=MP2g1a W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 -10 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 5900 20 0 0 {name=l290 lab=m1_2}
C {lab_pin.sym} 5940 50 0 0 {name=l291 lab=m2_2}
C {lab_pin.sym} 5940 20 0 0 {name=l292 lab=vdd}
T {F2 master NAND(m1, rstb) p} 6010 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5920 160 0 0 {name=MP2g1b W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 130 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 5900 160 0 0 {name=l294 lab=rstb}
C {lab_pin.sym} 5940 190 0 0 {name=l295 lab=m2_2}
C {lab_pin.sym} 5940 160 0 0 {name=l296 lab=vdd}
T {F2 master NAND p, reset: m2 = 1, the master holds a 0 like the slave} 6010 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5920 300 0 0 {name=MN2g1a W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 270 0 0 {name=l297 lab=m2_2}
C {lab_pin.sym} 5900 300 0 0 {name=l298 lab=m1_2}
C {lab_pin.sym} 5940 330 0 0 {name=l299 lab=g2}
C {lab_pin.sym} 5940 300 0 0 {name=l300 lab=vss}
T {F2 master NAND n stack, 2x for the 2-stack} 6010 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5920 440 0 0 {name=MN2g1b W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 410 0 0 {name=l301 lab=g2}
C {lab_pin.sym} 5900 440 0 0 {name=l302 lab=rstb}
C {lab_pin.sym} 5940 470 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 5940 440 0 0 {name=l304 lab=vss}
T {F2 master NAND n stack, reset} 6010 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5920 580 0 0 {name=MN2fa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 550 0 0 {name=l305 lab=mf2}
C {lab_pin.sym} 5900 580 0 0 {name=l306 lab=m2_2}
C {lab_pin.sym} 5940 610 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 5940 580 0 0 {name=l308 lab=vss}
T {F2 master keeper inverter, minimum (only holds m1)} 6010 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5920 720 0 0 {name=MP2fa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 690 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 5900 720 0 0 {name=l310 lab=m2_2}
C {lab_pin.sym} 5940 750 0 0 {name=l311 lab=mf2}
C {lab_pin.sym} 5940 720 0 0 {name=l312 lab=vdd}
T {F2 master keeper inverter p} 6010 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5920 860 0 0 {name=MN2t2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 830 0 0 {name=l313 lab=m1_2}
C {lab_pin.sym} 5900 860 0 0 {name=l314 lab=ckd}
C {lab_pin.sym} 5940 890 0 0 {name=l315 lab=mf2}
C {lab_pin.sym} 5940 860 0 0 {name=l316 lab=vss}
T {F2 master keeper TG (closed while ck high)} 6010 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5920 1000 0 0 {name=MP2t2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 970 0 0 {name=l317 lab=mf2}
C {lab_pin.sym} 5900 1000 0 0 {name=l318 lab=ckb}
C {lab_pin.sym} 5940 1030 0 0 {name=l319 lab=m1_2}
C {lab_pin.sym} 5940 1000 0 0 {name=l320 lab=vdd}
T {F2 master keeper TG, p side} 6010 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5920 1140 0 0 {name=MN2t3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 1110 0 0 {name=l321 lab=s1_2}
C {lab_pin.sym} 5900 1140 0 0 {name=l322 lab=ckd}
C {lab_pin.sym} 5940 1170 0 0 {name=l323 lab=m2_2}
C {lab_pin.sym} 5940 1140 0 0 {name=l324 lab=vss}
T {F2 slave input TG (open while ck high)} 6010 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5920 1280 0 0 {name=MP2t3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 1250 0 0 {name=l325 lab=m2_2}
C {lab_pin.sym} 5900 1280 0 0 {name=l326 lab=ckb}
C {lab_pin.sym} 5940 1310 0 0 {name=l327 lab=s1_2}
C {lab_pin.sym} 5940 1280 0 0 {name=l328 lab=vdd}
T {F2 slave input TG, p side} 6010 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5920 1420 0 0 {name=MP2g2a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 1390 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 5900 1420 0 0 {name=l330 lab=s1_2}
C {lab_pin.sym} 5940 1450 0 0 {name=l331 lab=h2}
C {lab_pin.sym} 5940 1420 0 0 {name=l332 lab=vdd}
T {F2 slave NOR(s1, rst) = Q; p stack 2x} 6010 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5920 1560 0 0 {name=MP2g2b W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 1530 0 0 {name=l333 lab=h2}
C {lab_pin.sym} 5900 1560 0 0 {name=l334 lab=rst}
C {lab_pin.sym} 5940 1590 0 0 {name=l335 lab=q2}
C {lab_pin.sym} 5940 1560 0 0 {name=l336 lab=vdd}
T {F2 slave NOR, reset p} 6010 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6890 20 0 0 {name=MN2g2a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 -10 0 0 {name=l337 lab=q2}
C {lab_pin.sym} 6870 20 0 0 {name=l338 lab=s1_2}
C {lab_pin.sym} 6910 50 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 6910 20 0 0 {name=l340 lab=vss}
T {F2 slave NOR n} 6980 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6890 160 0 0 {name=MN2g2b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 130 0 0 {name=l341 lab=q2}
C {lab_pin.sym} 6870 160 0 0 {name=l342 lab=rst}
C {lab_pin.sym} 6910 190 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 6910 160 0 0 {name=l344 lab=vss}
T {F2 slave NOR n, reset: Q = 0 at once (asynchronous)} 6980 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6890 300 0 0 {name=MN2fb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 270 0 0 {name=l345 lab=sf2}
C {lab_pin.sym} 6870 300 0 0 {name=l346 lab=q2}
C {lab_pin.sym} 6910 330 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 6910 300 0 0 {name=l348 lab=vss}
T {F2 slave keeper inverter} 6980 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6890 440 0 0 {name=MP2fb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 410 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 6870 440 0 0 {name=l350 lab=q2}
C {lab_pin.sym} 6910 470 0 0 {name=l351 lab=sf2}
C {lab_pin.sym} 6910 440 0 0 {name=l352 lab=vdd}
T {F2 slave keeper inverter p} 6980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6890 580 0 0 {name=MN2t4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 550 0 0 {name=l353 lab=s1_2}
C {lab_pin.sym} 6870 580 0 0 {name=l354 lab=ckb}
C {lab_pin.sym} 6910 610 0 0 {name=l355 lab=sf2}
C {lab_pin.sym} 6910 580 0 0 {name=l356 lab=vss}
T {F2 slave keeper TG (closed while ck low)} 6980 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6890 720 0 0 {name=MP2t4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 690 0 0 {name=l357 lab=sf2}
C {lab_pin.sym} 6870 720 0 0 {name=l358 lab=ckd}
C {lab_pin.sym} 6910 750 0 0 {name=l359 lab=s1_2}
C {lab_pin.sym} 6910 720 0 0 {name=l360 lab=vdd}
T {F2 slave keeper TG, p side} 6980 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6890 860 0 0 {name=MN3t1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 830 0 0 {name=l361 lab=m1_3}
C {lab_pin.sym} 6870 860 0 0 {name=l362 lab=ckb}
C {lab_pin.sym} 6910 890 0 0 {name=l363 lab=q2}
C {lab_pin.sym} 6910 860 0 0 {name=l364 lab=vss}
T {F3 master input TG (open while ck low); minimum: 500 MHz is slow for it} 6980 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6890 1000 0 0 {name=MP3t1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 970 0 0 {name=l365 lab=q2}
C {lab_pin.sym} 6870 1000 0 0 {name=l366 lab=ckd}
C {lab_pin.sym} 6910 1030 0 0 {name=l367 lab=m1_3}
C {lab_pin.sym} 6910 1000 0 0 {name=l368 lab=vdd}
T {F3 master input TG, p side} 6980 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6890 1140 0 0 {name=MP3g1a W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 1110 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 6870 1140 0 0 {name=l370 lab=m1_3}
C {lab_pin.sym} 6910 1170 0 0 {name=l371 lab=m2_3}
C {lab_pin.sym} 6910 1140 0 0 {name=l372 lab=vdd}
T {F3 master NAND(m1, rstb) p} 6980 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6890 1280 0 0 {name=MP3g1b W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 1250 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} 6870 1280 0 0 {name=l374 lab=rstb}
C {lab_pin.sym} 6910 1310 0 0 {name=l375 lab=m2_3}
C {lab_pin.sym} 6910 1280 0 0 {name=l376 lab=vdd}
T {F3 master NAND p, reset: m2 = 1, the master holds a 0 like the slave} 6980 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6890 1420 0 0 {name=MN3g1a W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 1390 0 0 {name=l377 lab=m2_3}
C {lab_pin.sym} 6870 1420 0 0 {name=l378 lab=m1_3}
C {lab_pin.sym} 6910 1450 0 0 {name=l379 lab=g3}
C {lab_pin.sym} 6910 1420 0 0 {name=l380 lab=vss}
T {F3 master NAND n stack, 2x for the 2-stack} 6980 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6890 1560 0 0 {name=MN3g1b W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6910 1530 0 0 {name=l381 lab=g3}
C {lab_pin.sym} 6870 1560 0 0 {name=l382 lab=rstb}
C {lab_pin.sym} 6910 1590 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 6910 1560 0 0 {name=l384 lab=vss}
T {F3 master NAND n stack, reset} 6980 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7860 20 0 0 {name=MN3fa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 -10 0 0 {name=l385 lab=mf3}
C {lab_pin.sym} 7840 20 0 0 {name=l386 lab=m2_3}
C {lab_pin.sym} 7880 50 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 7880 20 0 0 {name=l388 lab=vss}
T {F3 master keeper inverter, minimum (only holds m1)} 7950 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7860 160 0 0 {name=MP3fa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 130 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 7840 160 0 0 {name=l390 lab=m2_3}
C {lab_pin.sym} 7880 190 0 0 {name=l391 lab=mf3}
C {lab_pin.sym} 7880 160 0 0 {name=l392 lab=vdd}
T {F3 master keeper inverter p} 7950 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7860 300 0 0 {name=MN3t2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 270 0 0 {name=l393 lab=m1_3}
C {lab_pin.sym} 7840 300 0 0 {name=l394 lab=ckd}
C {lab_pin.sym} 7880 330 0 0 {name=l395 lab=mf3}
C {lab_pin.sym} 7880 300 0 0 {name=l396 lab=vss}
T {F3 master keeper TG (closed while ck high)} 7950 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7860 440 0 0 {name=MP3t2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 410 0 0 {name=l397 lab=mf3}
C {lab_pin.sym} 7840 440 0 0 {name=l398 lab=ckb}
C {lab_pin.sym} 7880 470 0 0 {name=l399 lab=m1_3}
C {lab_pin.sym} 7880 440 0 0 {name=l400 lab=vdd}
T {F3 master keeper TG, p side} 7950 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7860 580 0 0 {name=MN3t3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 550 0 0 {name=l401 lab=s1_3}
C {lab_pin.sym} 7840 580 0 0 {name=l402 lab=ckd}
C {lab_pin.sym} 7880 610 0 0 {name=l403 lab=m2_3}
C {lab_pin.sym} 7880 580 0 0 {name=l404 lab=vss}
T {F3 slave input TG (open while ck high)} 7950 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7860 720 0 0 {name=MP3t3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 690 0 0 {name=l405 lab=m2_3}
C {lab_pin.sym} 7840 720 0 0 {name=l406 lab=ckb}
C {lab_pin.sym} 7880 750 0 0 {name=l407 lab=s1_3}
C {lab_pin.sym} 7880 720 0 0 {name=l408 lab=vdd}
T {F3 slave input TG, p side} 7950 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7860 860 0 0 {name=MP3g2a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 830 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 7840 860 0 0 {name=l410 lab=s1_3}
C {lab_pin.sym} 7880 890 0 0 {name=l411 lab=h3}
C {lab_pin.sym} 7880 860 0 0 {name=l412 lab=vdd}
T {F3 slave NOR(s1, rst) = Q; p stack 2x} 7950 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7860 1000 0 0 {name=MP3g2b W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 970 0 0 {name=l413 lab=h3}
C {lab_pin.sym} 7840 1000 0 0 {name=l414 lab=rst}
C {lab_pin.sym} 7880 1030 0 0 {name=l415 lab=q3}
C {lab_pin.sym} 7880 1000 0 0 {name=l416 lab=vdd}
T {F3 slave NOR, reset p} 7950 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7860 1140 0 0 {name=MN3g2a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 1110 0 0 {name=l417 lab=q3}
C {lab_pin.sym} 7840 1140 0 0 {name=l418 lab=s1_3}
C {lab_pin.sym} 7880 1170 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 7880 1140 0 0 {name=l420 lab=vss}
T {F3 slave NOR n} 7950 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7860 1280 0 0 {name=MN3g2b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 1250 0 0 {name=l421 lab=q3}
C {lab_pin.sym} 7840 1280 0 0 {name=l422 lab=rst}
C {lab_pin.sym} 7880 1310 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 7880 1280 0 0 {name=l424 lab=vss}
T {F3 slave NOR n, reset: Q = 0 at once (asynchronous)} 7950 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7860 1420 0 0 {name=MN3fb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 1390 0 0 {name=l425 lab=sf3}
C {lab_pin.sym} 7840 1420 0 0 {name=l426 lab=q3}
C {lab_pin.sym} 7880 1450 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 7880 1420 0 0 {name=l428 lab=vss}
T {F3 slave keeper inverter} 7950 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7860 1560 0 0 {name=MP3fb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 1530 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 7840 1560 0 0 {name=l430 lab=q3}
C {lab_pin.sym} 7880 1590 0 0 {name=l431 lab=sf3}
C {lab_pin.sym} 7880 1560 0 0 {name=l432 lab=vdd}
T {F3 slave keeper inverter p} 7950 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8830 20 0 0 {name=MN3t4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8850 -10 0 0 {name=l433 lab=s1_3}
C {lab_pin.sym} 8810 20 0 0 {name=l434 lab=ckb}
C {lab_pin.sym} 8850 50 0 0 {name=l435 lab=sf3}
C {lab_pin.sym} 8850 20 0 0 {name=l436 lab=vss}
T {F3 slave keeper TG (closed while ck low)} 8920 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8830 160 0 0 {name=MP3t4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8850 130 0 0 {name=l437 lab=sf3}
C {lab_pin.sym} 8810 160 0 0 {name=l438 lab=ckd}
C {lab_pin.sym} 8850 190 0 0 {name=l439 lab=s1_3}
C {lab_pin.sym} 8850 160 0 0 {name=l440 lab=vdd}
T {F3 slave keeper TG, p side} 8920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8830 300 0 0 {name=MNfbb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8850 270 0 0 {name=l441 lab=fbb}
C {lab_pin.sym} 8810 300 0 0 {name=l442 lab=q3}
C {lab_pin.sym} 8850 330 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 8850 300 0 0 {name=l444 lab=vss}
T {fb buffer, first inverter: isolates q3 from the fb wire} 8920 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8830 440 0 0 {name=MPfbb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8850 410 0 0 {name=l445 lab=vdd}
C {lab_pin.sym} 8810 440 0 0 {name=l446 lab=q3}
C {lab_pin.sym} 8850 470 0 0 {name=l447 lab=fbb}
C {lab_pin.sym} 8850 440 0 0 {name=l448 lab=vdd}
T {fb buffer, first inverter: isolates q3 from the fb wire} 8920 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8830 580 0 0 {name=MNfb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8850 550 0 0 {name=l449 lab=fb}
C {lab_pin.sym} 8810 580 0 0 {name=l450 lab=fbb}
C {lab_pin.sym} 8850 610 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 8850 580 0 0 {name=l452 lab=vss}
T {fb driver: PFD + BBPD inputs and 4 fF wire, sharp rising edge} 8920 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8830 720 0 0 {name=MPfb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8850 690 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} 8810 720 0 0 {name=l454 lab=fbb}
C {lab_pin.sym} 8850 750 0 0 {name=l455 lab=fb}
C {lab_pin.sym} 8850 720 0 0 {name=l456 lab=vdd}
T {fb driver: PFD + BBPD inputs and 4 fF wire, sharp rising edge} 8920 700 0 0 0.2 0.2 {}
C {capa.sym} 8830 860 0 0 {name=cw_ckb m=1 value=8f}
C {lab_pin.sym} 8830 830 0 0 {name=l457 lab=ckb}
C {lab_pin.sym} 8830 890 0 0 {name=l458 lab=vss}
T {wire: ckb to four flip-flops (4 fan-outs x 2 fF)} 8920 840 0 0 0.2 0.2 {}
C {capa.sym} 8830 1000 0 0 {name=cw_ckd m=1 value=8f}
C {lab_pin.sym} 8830 970 0 0 {name=l459 lab=ckd}
C {lab_pin.sym} 8830 1030 0 0 {name=l460 lab=vss}
T {wire: ckd to four flip-flops} 8920 980 0 0 0.2 0.2 {}
C {capa.sym} 8830 1140 0 0 {name=cw_rst m=1 value=8f}
C {lab_pin.sym} 8830 1110 0 0 {name=l461 lab=rst}
C {lab_pin.sym} 8830 1170 0 0 {name=l462 lab=vss}
T {wire: rst to four flip-flops} 8920 1120 0 0 0.2 0.2 {}
C {capa.sym} 8830 1280 0 0 {name=cw_q0 m=1 value=4f}
C {lab_pin.sym} 8830 1250 0 0 {name=l463 lab=q0}
C {lab_pin.sym} 8830 1310 0 0 {name=l464 lab=vss}
T {wire: next flip-flop + q0b inverter} 8920 1260 0 0 0.2 0.2 {}
C {capa.sym} 8830 1420 0 0 {name=cw_q1 m=1 value=4f}
C {lab_pin.sym} 8830 1390 0 0 {name=l465 lab=q1}
C {lab_pin.sym} 8830 1450 0 0 {name=l466 lab=vss}
T {wire: next flip-flop + feedback gate} 8920 1400 0 0 0.2 0.2 {}
C {capa.sym} 8830 1560 0 0 {name=cw_q2 m=1 value=4f}
C {lab_pin.sym} 8830 1530 0 0 {name=l467 lab=q2}
C {lab_pin.sym} 8830 1590 0 0 {name=l468 lab=vss}
T {wire: next flip-flop + feedback gate} 8920 1540 0 0 0.2 0.2 {}
C {capa.sym} 9800 20 0 0 {name=cw_q3 m=1 value=4f}
C {lab_pin.sym} 9800 -10 0 0 {name=l469 lab=q3}
C {lab_pin.sym} 9800 50 0 0 {name=l470 lab=vss}
T {wire: feedback gate + fb buffer} 9890 0 0 0 0.2 0.2 {}
C {capa.sym} 9800 160 0 0 {name=cw_q0b m=1 value=2f}
C {lab_pin.sym} 9800 130 0 0 {name=l471 lab=q0b}
C {lab_pin.sym} 9800 190 0 0 {name=l472 lab=vss}
T {wire: feedback gate} 9890 140 0 0 0.2 0.2 {}
C {capa.sym} 9800 300 0 0 {name=cw_d0 m=1 value=2f}
C {lab_pin.sym} 9800 270 0 0 {name=l473 lab=d0}
C {lab_pin.sym} 9800 330 0 0 {name=l474 lab=vss}
T {wire: flip-flop 0} 9890 280 0 0 0.2 0.2 {}
C {capa.sym} 9800 440 0 0 {name=cw_fb m=1 value=4f}
C {lab_pin.sym} 9800 410 0 0 {name=l475 lab=fb}
C {lab_pin.sym} 9800 470 0 0 {name=l476 lab=vss}
T {wire: fb to PFD and BBPD (2 loads x 2 fF)} 9890 420 0 0 0.2 0.2 {}
