v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4_mon: 2-bit Johnson counter, d0 = !q1, d1 = q0; ck16 = q1 buffered = ck4 / 4, 50 % duty} 0 -380 0 0 0.4 0.4 {}
T {rstb low: both flip-flops 0 (asynchronous), ck16 low; first ck16 rising edge on the 2nd ck4 rising edge after release.} 0 -340 0 0 0.25 0.25 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=ck4}
C {ipin.sym} 0 -220 0 0 {name=p2 lab=rstb}
C {opin.sym} 0 -200 0 0 {name=p3 lab=ck16}
C {iopin.sym} 0 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=MNckb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -50 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 80 -20 0 0 {name=l2 lab=ck4}
C {lab_pin.sym} 120 10 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 -20 0 0 {name=l4 lab=vss}
T {clock input inverter: the only gate on the input (3.1 fF measured); drives 8 TG gates} 190 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=MPckb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 80 120 0 0 {name=l6 lab=ck4}
C {lab_pin.sym} 120 150 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 120 120 0 0 {name=l8 lab=vdd}
T {clock input inverter: the only gate on the input (3.1 fF measured); drives 8 TG gates} 190 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MNckd W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l9 lab=ckd}
C {lab_pin.sym} 80 260 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 120 290 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 260 0 0 {name=l12 lab=vss}
T {true clock for the TGs, one inverter after ckb (small skew)} 190 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPckd W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 120 430 0 0 {name=l15 lab=ckd}
C {lab_pin.sym} 120 400 0 0 {name=l16 lab=vdd}
T {true clock for the TGs, one inverter after ckb (small skew)} 190 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 540 0 0 {name=MNrst W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 510 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 80 540 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 120 570 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 540 0 0 {name=l20 lab=vss}
T {reset inverter: rst for the NOR gates (static, slow is fine)} 190 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 680 0 0 {name=MPrst W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 650 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 80 680 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 120 710 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 120 680 0 0 {name=l24 lab=vdd}
T {reset inverter: rst for the NOR gates (static, slow is fine)} 190 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 820 0 0 {name=MN0t1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 790 0 0 {name=l25 lab=m1_0}
C {lab_pin.sym} 80 820 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 120 850 0 0 {name=l27 lab=d0}
C {lab_pin.sym} 120 820 0 0 {name=l28 lab=vss}
T {F0 master input TG (open while ck low); minimum: 500 MHz is slow for it} 190 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 960 0 0 {name=MP0t1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 930 0 0 {name=l29 lab=d0}
C {lab_pin.sym} 80 960 0 0 {name=l30 lab=ckd}
C {lab_pin.sym} 120 990 0 0 {name=l31 lab=m1_0}
C {lab_pin.sym} 120 960 0 0 {name=l32 lab=vdd}
T {F0 master input TG, p side} 190 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MP0g1a W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 80 1100 0 0 {name=l34 lab=m1_0}
C {lab_pin.sym} 120 1130 0 0 {name=l35 lab=m2_0}
C {lab_pin.sym} 120 1100 0 0 {name=l36 lab=vdd}
T {F0 master NAND(m1, rstb) p} 190 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1240 0 0 {name=MP0g1b W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1210 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 80 1240 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 120 1270 0 0 {name=l39 lab=m2_0}
C {lab_pin.sym} 120 1240 0 0 {name=l40 lab=vdd}
T {F0 master NAND p, reset: m2 = 1, the master holds a 0 like the slave} 190 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1380 0 0 {name=MN0g1a W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1350 0 0 {name=l41 lab=m2_0}
C {lab_pin.sym} 80 1380 0 0 {name=l42 lab=m1_0}
C {lab_pin.sym} 120 1410 0 0 {name=l43 lab=g0}
C {lab_pin.sym} 120 1380 0 0 {name=l44 lab=vss}
T {F0 master NAND n stack, 2x for the 2-stack} 190 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1520 0 0 {name=MN0g1b W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1490 0 0 {name=l45 lab=g0}
C {lab_pin.sym} 80 1520 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 120 1550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 120 1520 0 0 {name=l48 lab=vss}
T {F0 master NAND n stack, reset} 190 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 895 -20 0 0 {name=MN0fa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 -50 0 0 {name=l49 lab=mf0}
C {lab_pin.sym} 875 -20 0 0 {name=l50 lab=m2_0}
C {lab_pin.sym} 915 10 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 915 -20 0 0 {name=l52 lab=vss}
T {F0 master keeper inverter, minimum (only holds m1)} 985 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 895 120 0 0 {name=MP0fa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 90 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 875 120 0 0 {name=l54 lab=m2_0}
C {lab_pin.sym} 915 150 0 0 {name=l55 lab=mf0}
C {lab_pin.sym} 915 120 0 0 {name=l56 lab=vdd}
T {F0 master keeper inverter p} 985 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 895 260 0 0 {name=MN0t2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 230 0 0 {name=l57 lab=m1_0}
C {lab_pin.sym} 875 260 0 0 {name=l58 lab=ckd}
C {lab_pin.sym} 915 290 0 0 {name=l59 lab=mf0}
C {lab_pin.sym} 915 260 0 0 {name=l60 lab=vss}
T {F0 master keeper TG (closed while ck high)} 985 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 895 400 0 0 {name=MP0t2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 370 0 0 {name=l61 lab=mf0}
C {lab_pin.sym} 875 400 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 915 430 0 0 {name=l63 lab=m1_0}
C {lab_pin.sym} 915 400 0 0 {name=l64 lab=vdd}
T {F0 master keeper TG, p side} 985 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 895 540 0 0 {name=MN0t3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 510 0 0 {name=l65 lab=s1_0}
C {lab_pin.sym} 875 540 0 0 {name=l66 lab=ckd}
C {lab_pin.sym} 915 570 0 0 {name=l67 lab=m2_0}
C {lab_pin.sym} 915 540 0 0 {name=l68 lab=vss}
T {F0 slave input TG (open while ck high)} 985 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 895 680 0 0 {name=MP0t3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 650 0 0 {name=l69 lab=m2_0}
C {lab_pin.sym} 875 680 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 915 710 0 0 {name=l71 lab=s1_0}
C {lab_pin.sym} 915 680 0 0 {name=l72 lab=vdd}
T {F0 slave input TG, p side} 985 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 895 820 0 0 {name=MP0g2a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 790 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 875 820 0 0 {name=l74 lab=s1_0}
C {lab_pin.sym} 915 850 0 0 {name=l75 lab=h0}
C {lab_pin.sym} 915 820 0 0 {name=l76 lab=vdd}
T {F0 slave NOR(s1, rst) = Q; p stack 2x} 985 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 895 960 0 0 {name=MP0g2b W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 930 0 0 {name=l77 lab=h0}
C {lab_pin.sym} 875 960 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 915 990 0 0 {name=l79 lab=q0}
C {lab_pin.sym} 915 960 0 0 {name=l80 lab=vdd}
T {F0 slave NOR, reset p} 985 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 895 1100 0 0 {name=MN0g2a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 1070 0 0 {name=l81 lab=q0}
C {lab_pin.sym} 875 1100 0 0 {name=l82 lab=s1_0}
C {lab_pin.sym} 915 1130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 915 1100 0 0 {name=l84 lab=vss}
T {F0 slave NOR n} 985 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 895 1240 0 0 {name=MN0g2b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 1210 0 0 {name=l85 lab=q0}
C {lab_pin.sym} 875 1240 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 915 1270 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 915 1240 0 0 {name=l88 lab=vss}
T {F0 slave NOR n, reset: Q = 0 at once (asynchronous)} 985 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 895 1380 0 0 {name=MN0fb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 1350 0 0 {name=l89 lab=sf0}
C {lab_pin.sym} 875 1380 0 0 {name=l90 lab=q0}
C {lab_pin.sym} 915 1410 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 915 1380 0 0 {name=l92 lab=vss}
T {F0 slave keeper inverter} 985 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 895 1520 0 0 {name=MP0fb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 915 1490 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 875 1520 0 0 {name=l94 lab=q0}
C {lab_pin.sym} 915 1550 0 0 {name=l95 lab=sf0}
C {lab_pin.sym} 915 1520 0 0 {name=l96 lab=vdd}
T {F0 slave keeper inverter p} 985 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1690 -20 0 0 {name=MN0t4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 -50 0 0 {name=l97 lab=s1_0}
C {lab_pin.sym} 1670 -20 0 0 {name=l98 lab=ckb}
C {lab_pin.sym} 1710 10 0 0 {name=l99 lab=sf0}
C {lab_pin.sym} 1710 -20 0 0 {name=l100 lab=vss}
T {F0 slave keeper TG (closed while ck low)} 1780 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1690 120 0 0 {name=MP0t4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 90 0 0 {name=l101 lab=sf0}
C {lab_pin.sym} 1670 120 0 0 {name=l102 lab=ckd}
C {lab_pin.sym} 1710 150 0 0 {name=l103 lab=s1_0}
C {lab_pin.sym} 1710 120 0 0 {name=l104 lab=vdd}
T {F0 slave keeper TG, p side} 1780 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1690 260 0 0 {name=MN1t1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 230 0 0 {name=l105 lab=m1_1}
C {lab_pin.sym} 1670 260 0 0 {name=l106 lab=ckb}
C {lab_pin.sym} 1710 290 0 0 {name=l107 lab=q0}
C {lab_pin.sym} 1710 260 0 0 {name=l108 lab=vss}
T {F1 master input TG (open while ck low); minimum: 500 MHz is slow for it} 1780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1690 400 0 0 {name=MP1t1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 370 0 0 {name=l109 lab=q0}
C {lab_pin.sym} 1670 400 0 0 {name=l110 lab=ckd}
C {lab_pin.sym} 1710 430 0 0 {name=l111 lab=m1_1}
C {lab_pin.sym} 1710 400 0 0 {name=l112 lab=vdd}
T {F1 master input TG, p side} 1780 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1690 540 0 0 {name=MP1g1a W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 510 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1670 540 0 0 {name=l114 lab=m1_1}
C {lab_pin.sym} 1710 570 0 0 {name=l115 lab=m2_1}
C {lab_pin.sym} 1710 540 0 0 {name=l116 lab=vdd}
T {F1 master NAND(m1, rstb) p} 1780 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1690 680 0 0 {name=MP1g1b W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 650 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1670 680 0 0 {name=l118 lab=rstb}
C {lab_pin.sym} 1710 710 0 0 {name=l119 lab=m2_1}
C {lab_pin.sym} 1710 680 0 0 {name=l120 lab=vdd}
T {F1 master NAND p, reset: m2 = 1, the master holds a 0 like the slave} 1780 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1690 820 0 0 {name=MN1g1a W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 790 0 0 {name=l121 lab=m2_1}
C {lab_pin.sym} 1670 820 0 0 {name=l122 lab=m1_1}
C {lab_pin.sym} 1710 850 0 0 {name=l123 lab=g1}
C {lab_pin.sym} 1710 820 0 0 {name=l124 lab=vss}
T {F1 master NAND n stack, 2x for the 2-stack} 1780 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1690 960 0 0 {name=MN1g1b W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 930 0 0 {name=l125 lab=g1}
C {lab_pin.sym} 1670 960 0 0 {name=l126 lab=rstb}
C {lab_pin.sym} 1710 990 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1710 960 0 0 {name=l128 lab=vss}
T {F1 master NAND n stack, reset} 1780 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1690 1100 0 0 {name=MN1fa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 1070 0 0 {name=l129 lab=mf1}
C {lab_pin.sym} 1670 1100 0 0 {name=l130 lab=m2_1}
C {lab_pin.sym} 1710 1130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1710 1100 0 0 {name=l132 lab=vss}
T {F1 master keeper inverter, minimum (only holds m1)} 1780 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1690 1240 0 0 {name=MP1fa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 1210 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1670 1240 0 0 {name=l134 lab=m2_1}
C {lab_pin.sym} 1710 1270 0 0 {name=l135 lab=mf1}
C {lab_pin.sym} 1710 1240 0 0 {name=l136 lab=vdd}
T {F1 master keeper inverter p} 1780 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1690 1380 0 0 {name=MN1t2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 1350 0 0 {name=l137 lab=m1_1}
C {lab_pin.sym} 1670 1380 0 0 {name=l138 lab=ckd}
C {lab_pin.sym} 1710 1410 0 0 {name=l139 lab=mf1}
C {lab_pin.sym} 1710 1380 0 0 {name=l140 lab=vss}
T {F1 master keeper TG (closed while ck high)} 1780 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1690 1520 0 0 {name=MP1t2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 1490 0 0 {name=l141 lab=mf1}
C {lab_pin.sym} 1670 1520 0 0 {name=l142 lab=ckb}
C {lab_pin.sym} 1710 1550 0 0 {name=l143 lab=m1_1}
C {lab_pin.sym} 1710 1520 0 0 {name=l144 lab=vdd}
T {F1 master keeper TG, p side} 1780 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2485 -20 0 0 {name=MN1t3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 -50 0 0 {name=l145 lab=s1_1}
C {lab_pin.sym} 2465 -20 0 0 {name=l146 lab=ckd}
C {lab_pin.sym} 2505 10 0 0 {name=l147 lab=m2_1}
C {lab_pin.sym} 2505 -20 0 0 {name=l148 lab=vss}
T {F1 slave input TG (open while ck high)} 2575 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2485 120 0 0 {name=MP1t3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 90 0 0 {name=l149 lab=m2_1}
C {lab_pin.sym} 2465 120 0 0 {name=l150 lab=ckb}
C {lab_pin.sym} 2505 150 0 0 {name=l151 lab=s1_1}
C {lab_pin.sym} 2505 120 0 0 {name=l152 lab=vdd}
T {F1 slave input TG, p side} 2575 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2485 260 0 0 {name=MP1g2a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 230 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2465 260 0 0 {name=l154 lab=s1_1}
C {lab_pin.sym} 2505 290 0 0 {name=l155 lab=h1}
C {lab_pin.sym} 2505 260 0 0 {name=l156 lab=vdd}
T {F1 slave NOR(s1, rst) = Q; p stack 2x} 2575 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2485 400 0 0 {name=MP1g2b W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 370 0 0 {name=l157 lab=h1}
C {lab_pin.sym} 2465 400 0 0 {name=l158 lab=rst}
C {lab_pin.sym} 2505 430 0 0 {name=l159 lab=q1}
C {lab_pin.sym} 2505 400 0 0 {name=l160 lab=vdd}
T {F1 slave NOR, reset p} 2575 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2485 540 0 0 {name=MN1g2a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 510 0 0 {name=l161 lab=q1}
C {lab_pin.sym} 2465 540 0 0 {name=l162 lab=s1_1}
C {lab_pin.sym} 2505 570 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2505 540 0 0 {name=l164 lab=vss}
T {F1 slave NOR n} 2575 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2485 680 0 0 {name=MN1g2b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 650 0 0 {name=l165 lab=q1}
C {lab_pin.sym} 2465 680 0 0 {name=l166 lab=rst}
C {lab_pin.sym} 2505 710 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2505 680 0 0 {name=l168 lab=vss}
T {F1 slave NOR n, reset: Q = 0 at once (asynchronous)} 2575 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2485 820 0 0 {name=MN1fb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 790 0 0 {name=l169 lab=sf1}
C {lab_pin.sym} 2465 820 0 0 {name=l170 lab=q1}
C {lab_pin.sym} 2505 850 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2505 820 0 0 {name=l172 lab=vss}
T {F1 slave keeper inverter} 2575 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2485 960 0 0 {name=MP1fb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 930 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2465 960 0 0 {name=l174 lab=q1}
C {lab_pin.sym} 2505 990 0 0 {name=l175 lab=sf1}
C {lab_pin.sym} 2505 960 0 0 {name=l176 lab=vdd}
T {F1 slave keeper inverter p} 2575 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2485 1100 0 0 {name=MN1t4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 1070 0 0 {name=l177 lab=s1_1}
C {lab_pin.sym} 2465 1100 0 0 {name=l178 lab=ckb}
C {lab_pin.sym} 2505 1130 0 0 {name=l179 lab=sf1}
C {lab_pin.sym} 2505 1100 0 0 {name=l180 lab=vss}
T {F1 slave keeper TG (closed while ck low)} 2575 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2485 1240 0 0 {name=MP1t4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 1210 0 0 {name=l181 lab=sf1}
C {lab_pin.sym} 2465 1240 0 0 {name=l182 lab=ckd}
C {lab_pin.sym} 2505 1270 0 0 {name=l183 lab=s1_1}
C {lab_pin.sym} 2505 1240 0 0 {name=l184 lab=vdd}
T {F1 slave keeper TG, p side} 2575 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2485 1380 0 0 {name=MNd0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 1350 0 0 {name=l185 lab=d0}
C {lab_pin.sym} 2465 1380 0 0 {name=l186 lab=q1}
C {lab_pin.sym} 2505 1410 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2505 1380 0 0 {name=l188 lab=vss}
T {d0 = !q1 (Johnson twist)} 2575 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2485 1520 0 0 {name=MPd0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2505 1490 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2465 1520 0 0 {name=l190 lab=q1}
C {lab_pin.sym} 2505 1550 0 0 {name=l191 lab=d0}
C {lab_pin.sym} 2505 1520 0 0 {name=l192 lab=vdd}
T {d0 = !q1 (Johnson twist)} 2575 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 -20 0 0 {name=MNc16b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 -50 0 0 {name=l193 lab=c16b}
C {lab_pin.sym} 3260 -20 0 0 {name=l194 lab=q1}
C {lab_pin.sym} 3300 10 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 3300 -20 0 0 {name=l196 lab=vss}
T {ck16 buffer, first inverter} 3370 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 120 0 0 {name=MPc16b W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 90 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 3260 120 0 0 {name=l198 lab=q1}
C {lab_pin.sym} 3300 150 0 0 {name=l199 lab=c16b}
C {lab_pin.sym} 3300 120 0 0 {name=l200 lab=vdd}
T {ck16 buffer, first inverter} 3370 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 260 0 0 {name=MNc16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 230 0 0 {name=l201 lab=ck16}
C {lab_pin.sym} 3260 260 0 0 {name=l202 lab=c16b}
C {lab_pin.sym} 3300 290 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 3300 260 0 0 {name=l204 lab=vss}
T {ck16 driver: one logic input + 2 fF wire (62.5 MHz)} 3370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 400 0 0 {name=MPc16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 370 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 3260 400 0 0 {name=l206 lab=c16b}
C {lab_pin.sym} 3300 430 0 0 {name=l207 lab=ck16}
C {lab_pin.sym} 3300 400 0 0 {name=l208 lab=vdd}
T {ck16 driver: one logic input + 2 fF wire (62.5 MHz)} 3370 380 0 0 0.2 0.2 {}
C {capa.sym} 3280 540 0 0 {name=cw_ckb m=1 value=4f}
C {lab_pin.sym} 3280 510 0 0 {name=l209 lab=ckb}
C {lab_pin.sym} 3280 570 0 0 {name=l210 lab=vss}
T {wire: ckb to two flip-flops} 3370 520 0 0 0.2 0.2 {}
C {capa.sym} 3280 680 0 0 {name=cw_ckd m=1 value=4f}
C {lab_pin.sym} 3280 650 0 0 {name=l211 lab=ckd}
C {lab_pin.sym} 3280 710 0 0 {name=l212 lab=vss}
T {wire: ckd to two flip-flops} 3370 660 0 0 0.2 0.2 {}
C {capa.sym} 3280 820 0 0 {name=cw_rst m=1 value=4f}
C {lab_pin.sym} 3280 790 0 0 {name=l213 lab=rst}
C {lab_pin.sym} 3280 850 0 0 {name=l214 lab=vss}
T {wire: rst to two flip-flops} 3370 800 0 0 0.2 0.2 {}
C {capa.sym} 3280 960 0 0 {name=cw_q0 m=1 value=2f}
C {lab_pin.sym} 3280 930 0 0 {name=l215 lab=q0}
C {lab_pin.sym} 3280 990 0 0 {name=l216 lab=vss}
T {wire: flip-flop 1} 3370 940 0 0 0.2 0.2 {}
C {capa.sym} 3280 1100 0 0 {name=cw_q1 m=1 value=4f}
C {lab_pin.sym} 3280 1070 0 0 {name=l217 lab=q1}
C {lab_pin.sym} 3280 1130 0 0 {name=l218 lab=vss}
T {wire: d0 inverter + ck16 buffer} 3370 1080 0 0 0.2 0.2 {}
C {capa.sym} 3280 1240 0 0 {name=cw_d0 m=1 value=2f}
C {lab_pin.sym} 3280 1210 0 0 {name=l219 lab=d0}
C {lab_pin.sym} 3280 1270 0 0 {name=l220 lab=vss}
T {wire: flip-flop 0} 3370 1220 0 0 0.2 0.2 {}
C {capa.sym} 3280 1380 0 0 {name=cw_ck16 m=1 value=2f}
C {lab_pin.sym} 3280 1350 0 0 {name=l221 lab=ck16}
C {lab_pin.sym} 3280 1410 0 0 {name=l222 lab=vss}
T {wire: ck16 to the logic (1 load)} 3370 1360 0 0 0.2 0.2 {}
