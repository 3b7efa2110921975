v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: nine-NAND tri-state PFD, rising edges, reset delay; up/upb, dn/dnb matched complements} -600 -260 0 0 0.4 0.4 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=ref}
C {ipin.sym} -500 -180 0 0 {name=p2 lab=fb}
C {ipin.sym} -500 -160 0 0 {name=p3 lab=rst}
C {opin.sym} -500 -140 0 0 {name=p4 lab=up}
C {opin.sym} -500 -120 0 0 {name=p5 lab=upb}
C {opin.sym} -500 -100 0 0 {name=p6 lab=dn}
C {opin.sym} -500 -80 0 0 {name=p7 lab=dnb}
C {iopin.sym} -500 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} -500 -40 0 0 {name=p9 lab=vss}
T {ir: rn = not ref} -40 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mirp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=rn}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
T {input inverter, same on ref and fb: equal load} 90 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mirn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=rn}
C {lab_pin.sym} -20 260 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=vss}
T {input inverter, same on ref and fb: equal load} 90 240 0 0 0.2 0.2 {}
T {if: fn = not fb} -40 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mifp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l9 lab=fn}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=vdd}
T {input inverter, same on ref and fb: equal load} 90 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mifn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 lab=fn}
C {lab_pin.sym} -20 660 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 20 690 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l16 lab=vss}
T {input inverter, same on ref and fb: equal load} 90 640 0 0 0.2 0.2 {}
T {irst: rstb = not rst} -40 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Mirstp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l17 lab=rstb}
C {lab_pin.sym} -20 900 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 20 870 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l20 lab=vdd}
T {rst is slow control logic: minimum inverter} 90 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=Mirstn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l21 lab=rstb}
C {lab_pin.sym} -20 1060 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 20 1090 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=l24 lab=vss}
T {rst is slow control logic: minimum inverter} 90 1040 0 0 0.2 0.2 {}
T {xn1: x1 = nand(ub, rn)} 580 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=Mxn1p0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 600 100 0 0 {name=l26 lab=ub}
C {lab_pin.sym} 640 70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 640 100 0 1 {name=l28 lab=vdd}
T {ref edge gate: 2x stack n, p 1x; feedback input on top} 710 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=Mxn1p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 600 260 0 0 {name=l30 lab=rn}
C {lab_pin.sym} 640 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 640 260 0 1 {name=l32 lab=vdd}
T {parallel pull-up, as above} 710 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 420 0 0 {name=Mxn1n0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l33 lab=x1}
C {lab_pin.sym} 600 420 0 0 {name=l34 lab=ub}
C {lab_pin.sym} 640 450 0 1 {name=l35 lab=xn1_s0}
C {lab_pin.sym} 640 420 0 1 {name=l36 lab=vss}
T {ref edge gate: 2x stack n, p 1x; feedback input on top} 710 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 580 0 0 {name=Mxn1n1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l37 lab=xn1_s0}
C {lab_pin.sym} 600 580 0 0 {name=l38 lab=rn}
C {lab_pin.sym} 640 610 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 640 580 0 1 {name=l40 lab=vss}
T {series pull-down, same width} 710 560 0 0 0.2 0.2 {}
T {xn2: x2 = nand(x3, x1)} 580 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 820 0 0 {name=Mxn2p0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 850 0 1 {name=l41 lab=x2}
C {lab_pin.sym} 600 820 0 0 {name=l42 lab=x3}
C {lab_pin.sym} 640 790 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 640 820 0 1 {name=l44 lab=vdd}
T {ref re-arm latch: same cell as xn1} 710 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=Mxn2p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 600 980 0 0 {name=l46 lab=x1}
C {lab_pin.sym} 640 950 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 640 980 0 1 {name=l48 lab=vdd}
T {parallel pull-up, as above} 710 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1140 0 0 {name=Mxn2n0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1110 0 1 {name=l49 lab=x2}
C {lab_pin.sym} 600 1140 0 0 {name=l50 lab=x3}
C {lab_pin.sym} 640 1170 0 1 {name=l51 lab=xn2_s0}
C {lab_pin.sym} 640 1140 0 1 {name=l52 lab=vss}
T {ref re-arm latch: same cell as xn1} 710 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=Mxn2n1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l53 lab=xn2_s0}
C {lab_pin.sym} 600 1300 0 0 {name=l54 lab=x1}
C {lab_pin.sym} 640 1330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 1300 0 1 {name=l56 lab=vss}
T {series pull-down, same width} 710 1280 0 0 0.2 0.2 {}
T {xn3: x3 = nand(x2, rs)} 1200 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=Mxn3p0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 130 0 1 {name=l57 lab=x3}
C {lab_pin.sym} 1220 100 0 0 {name=l58 lab=x2}
C {lab_pin.sym} 1260 70 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1260 100 0 1 {name=l60 lab=vdd}
T {ref re-arm latch: same cell as xn1} 1330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 260 0 0 {name=Mxn3p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l61 lab=x3}
C {lab_pin.sym} 1220 260 0 0 {name=l62 lab=rs}
C {lab_pin.sym} 1260 230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1260 260 0 1 {name=l64 lab=vdd}
T {parallel pull-up, as above} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 420 0 0 {name=Mxn3n0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 390 0 1 {name=l65 lab=x3}
C {lab_pin.sym} 1220 420 0 0 {name=l66 lab=x2}
C {lab_pin.sym} 1260 450 0 1 {name=l67 lab=xn3_s0}
C {lab_pin.sym} 1260 420 0 1 {name=l68 lab=vss}
T {ref re-arm latch: same cell as xn1} 1330 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 580 0 0 {name=Mxn3n1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 550 0 1 {name=l69 lab=xn3_s0}
C {lab_pin.sym} 1220 580 0 0 {name=l70 lab=rs}
C {lab_pin.sym} 1260 610 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1260 580 0 1 {name=l72 lab=vss}
T {series pull-down, same width} 1330 560 0 0 0.2 0.2 {}
T {xn4: ub = nand(rs, x1, x2)} 1820 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 100 0 0 {name=Mxn4p0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 130 0 1 {name=l73 lab=ub}
C {lab_pin.sym} 1840 100 0 0 {name=l74 lab=rs}
C {lab_pin.sym} 1880 70 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1880 100 0 1 {name=l76 lab=vdd}
T {ref output NAND3: n 2.52 (3-high) so it settles before the reset; rs on top} 1950 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 260 0 0 {name=Mxn4p1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 290 0 1 {name=l77 lab=ub}
C {lab_pin.sym} 1840 260 0 0 {name=l78 lab=x1}
C {lab_pin.sym} 1880 230 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1880 260 0 1 {name=l80 lab=vdd}
T {parallel pull-up, as above} 1950 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 420 0 0 {name=Mxn4p2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 450 0 1 {name=l81 lab=ub}
C {lab_pin.sym} 1840 420 0 0 {name=l82 lab=x2}
C {lab_pin.sym} 1880 390 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1880 420 0 1 {name=l84 lab=vdd}
T {parallel pull-up, as above} 1950 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 580 0 0 {name=Mxn4n0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 550 0 1 {name=l85 lab=ub}
C {lab_pin.sym} 1840 580 0 0 {name=l86 lab=rs}
C {lab_pin.sym} 1880 610 0 1 {name=l87 lab=xn4_s0}
C {lab_pin.sym} 1880 580 0 1 {name=l88 lab=vss}
T {ref output NAND3: n 2.52 (3-high) so it settles before the reset; rs on top} 1950 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 740 0 0 {name=Mxn4n1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 710 0 1 {name=l89 lab=xn4_s0}
C {lab_pin.sym} 1840 740 0 0 {name=l90 lab=x1}
C {lab_pin.sym} 1880 770 0 1 {name=l91 lab=xn4_s1}
C {lab_pin.sym} 1880 740 0 1 {name=l92 lab=vss}
T {series pull-down, same width} 1950 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 900 0 0 {name=Mxn4n2 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 870 0 1 {name=l93 lab=xn4_s1}
C {lab_pin.sym} 1840 900 0 0 {name=l94 lab=x2}
C {lab_pin.sym} 1880 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1880 900 0 1 {name=l96 lab=vss}
T {series pull-down, same width} 1950 880 0 0 0.2 0.2 {}
T {yn1: y1 = nand(db, fn)} 2440 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 100 0 0 {name=Myn1p0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 130 0 1 {name=l97 lab=y1}
C {lab_pin.sym} 2460 100 0 0 {name=l98 lab=db}
C {lab_pin.sym} 2500 70 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2500 100 0 1 {name=l100 lab=vdd}
T {fb edge gate: 2x stack n, p 1x; feedback input on top} 2570 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 260 0 0 {name=Myn1p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 290 0 1 {name=l101 lab=y1}
C {lab_pin.sym} 2460 260 0 0 {name=l102 lab=fn}
C {lab_pin.sym} 2500 230 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2500 260 0 1 {name=l104 lab=vdd}
T {parallel pull-up, as above} 2570 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 420 0 0 {name=Myn1n0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 390 0 1 {name=l105 lab=y1}
C {lab_pin.sym} 2460 420 0 0 {name=l106 lab=db}
C {lab_pin.sym} 2500 450 0 1 {name=l107 lab=yn1_s0}
C {lab_pin.sym} 2500 420 0 1 {name=l108 lab=vss}
T {fb edge gate: 2x stack n, p 1x; feedback input on top} 2570 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 580 0 0 {name=Myn1n1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 550 0 1 {name=l109 lab=yn1_s0}
C {lab_pin.sym} 2460 580 0 0 {name=l110 lab=fn}
C {lab_pin.sym} 2500 610 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2500 580 0 1 {name=l112 lab=vss}
T {series pull-down, same width} 2570 560 0 0 0.2 0.2 {}
T {yn2: y2 = nand(y3, y1)} 2440 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 820 0 0 {name=Myn2p0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 850 0 1 {name=l113 lab=y2}
C {lab_pin.sym} 2460 820 0 0 {name=l114 lab=y3}
C {lab_pin.sym} 2500 790 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2500 820 0 1 {name=l116 lab=vdd}
T {fb re-arm latch: same cell as yn1} 2570 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 980 0 0 {name=Myn2p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 1010 0 1 {name=l117 lab=y2}
C {lab_pin.sym} 2460 980 0 0 {name=l118 lab=y1}
C {lab_pin.sym} 2500 950 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2500 980 0 1 {name=l120 lab=vdd}
T {parallel pull-up, as above} 2570 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1140 0 0 {name=Myn2n0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 1110 0 1 {name=l121 lab=y2}
C {lab_pin.sym} 2460 1140 0 0 {name=l122 lab=y3}
C {lab_pin.sym} 2500 1170 0 1 {name=l123 lab=yn2_s0}
C {lab_pin.sym} 2500 1140 0 1 {name=l124 lab=vss}
T {fb re-arm latch: same cell as yn1} 2570 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1300 0 0 {name=Myn2n1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 1270 0 1 {name=l125 lab=yn2_s0}
C {lab_pin.sym} 2460 1300 0 0 {name=l126 lab=y1}
C {lab_pin.sym} 2500 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2500 1300 0 1 {name=l128 lab=vss}
T {series pull-down, same width} 2570 1280 0 0 0.2 0.2 {}
T {yn3: y3 = nand(y2, rs)} 3060 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 100 0 0 {name=Myn3p0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 130 0 1 {name=l129 lab=y3}
C {lab_pin.sym} 3080 100 0 0 {name=l130 lab=y2}
C {lab_pin.sym} 3120 70 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 3120 100 0 1 {name=l132 lab=vdd}
T {fb re-arm latch: same cell as yn1} 3190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 260 0 0 {name=Myn3p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 290 0 1 {name=l133 lab=y3}
C {lab_pin.sym} 3080 260 0 0 {name=l134 lab=rs}
C {lab_pin.sym} 3120 230 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 3120 260 0 1 {name=l136 lab=vdd}
T {parallel pull-up, as above} 3190 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 420 0 0 {name=Myn3n0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 390 0 1 {name=l137 lab=y3}
C {lab_pin.sym} 3080 420 0 0 {name=l138 lab=y2}
C {lab_pin.sym} 3120 450 0 1 {name=l139 lab=yn3_s0}
C {lab_pin.sym} 3120 420 0 1 {name=l140 lab=vss}
T {fb re-arm latch: same cell as yn1} 3190 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 580 0 0 {name=Myn3n1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 550 0 1 {name=l141 lab=yn3_s0}
C {lab_pin.sym} 3080 580 0 0 {name=l142 lab=rs}
C {lab_pin.sym} 3120 610 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3120 580 0 1 {name=l144 lab=vss}
T {series pull-down, same width} 3190 560 0 0 0.2 0.2 {}
T {yn4: db = nand(rs, y1, y2)} 3680 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 100 0 0 {name=Myn4p0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 130 0 1 {name=l145 lab=db}
C {lab_pin.sym} 3700 100 0 0 {name=l146 lab=rs}
C {lab_pin.sym} 3740 70 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 3740 100 0 1 {name=l148 lab=vdd}
T {fb output NAND3: n 2.52 (3-high) so it settles before the reset; rs on top} 3810 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 260 0 0 {name=Myn4p1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 290 0 1 {name=l149 lab=db}
C {lab_pin.sym} 3700 260 0 0 {name=l150 lab=y1}
C {lab_pin.sym} 3740 230 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 3740 260 0 1 {name=l152 lab=vdd}
T {parallel pull-up, as above} 3810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 420 0 0 {name=Myn4p2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 450 0 1 {name=l153 lab=db}
C {lab_pin.sym} 3700 420 0 0 {name=l154 lab=y2}
C {lab_pin.sym} 3740 390 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3740 420 0 1 {name=l156 lab=vdd}
T {parallel pull-up, as above} 3810 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 580 0 0 {name=Myn4n0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 550 0 1 {name=l157 lab=db}
C {lab_pin.sym} 3700 580 0 0 {name=l158 lab=rs}
C {lab_pin.sym} 3740 610 0 1 {name=l159 lab=yn4_s0}
C {lab_pin.sym} 3740 580 0 1 {name=l160 lab=vss}
T {fb output NAND3: n 2.52 (3-high) so it settles before the reset; rs on top} 3810 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 740 0 0 {name=Myn4n1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 710 0 1 {name=l161 lab=yn4_s0}
C {lab_pin.sym} 3700 740 0 0 {name=l162 lab=y1}
C {lab_pin.sym} 3740 770 0 1 {name=l163 lab=yn4_s1}
C {lab_pin.sym} 3740 740 0 1 {name=l164 lab=vss}
T {series pull-down, same width} 3810 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 900 0 0 {name=Myn4n2 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 870 0 1 {name=l165 lab=yn4_s1}
C {lab_pin.sym} 3700 900 0 0 {name=l166 lab=y2}
C {lab_pin.sym} 3740 930 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3740 900 0 1 {name=l168 lab=vss}
T {series pull-down, same width} 3810 880 0 0 0.2 0.2 {}
T {ta: ua_t = not ub} 3680 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 1140 0 0 {name=Mtap W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 1170 0 1 {name=l169 lab=ua_t}
C {lab_pin.sym} 3700 1140 0 0 {name=l170 lab=ub}
C {lab_pin.sym} 3740 1110 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 3740 1140 0 1 {name=l172 lab=vdd}
T {tap: isolates ub from the reset gate; p 1.26 for a quick rise} 3810 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 1300 0 0 {name=Mtan W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 1270 0 1 {name=l173 lab=ua_t}
C {lab_pin.sym} 3700 1300 0 0 {name=l174 lab=ub}
C {lab_pin.sym} 3740 1330 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3740 1300 0 1 {name=l176 lab=vss}
T {tap: isolates ub from the reset gate; p 1.26 for a quick rise} 3810 1280 0 0 0.2 0.2 {}
T {tb: da_t = not db} 4300 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4340 100 0 0 {name=Mtbp W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 130 0 1 {name=l177 lab=da_t}
C {lab_pin.sym} 4320 100 0 0 {name=l178 lab=db}
C {lab_pin.sym} 4360 70 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 4360 100 0 1 {name=l180 lab=vdd}
T {tap: isolates db from the reset gate, as ta} 4430 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 260 0 0 {name=Mtbn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 230 0 1 {name=l181 lab=da_t}
C {lab_pin.sym} 4320 260 0 0 {name=l182 lab=db}
C {lab_pin.sym} 4360 290 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 4360 260 0 1 {name=l184 lab=vss}
T {tap: isolates db from the reset gate, as ta} 4430 240 0 0 0.2 0.2 {}
T {rg: rg = nand(ua_t, da_t), two mirrored stacks} 4300 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4340 500 0 0 {name=Mrgp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 530 0 1 {name=l185 lab=rg}
C {lab_pin.sym} 4320 500 0 0 {name=l186 lab=ua_t}
C {lab_pin.sym} 4360 470 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 4360 500 0 1 {name=l188 lab=vdd}
T {both arrived: two 2-high stacks of 0.84, mirrored for ref/fb symmetry} 4430 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4340 660 0 0 {name=Mrgp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 690 0 1 {name=l189 lab=rg}
C {lab_pin.sym} 4320 660 0 0 {name=l190 lab=da_t}
C {lab_pin.sym} 4360 630 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 4360 660 0 1 {name=l192 lab=vdd}
T {parallel pull-up, as above} 4430 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 820 0 0 {name=Mrgna0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 790 0 1 {name=l193 lab=rg}
C {lab_pin.sym} 4320 820 0 0 {name=l194 lab=ua_t}
C {lab_pin.sym} 4360 850 0 1 {name=l195 lab=rg_a0}
C {lab_pin.sym} 4360 820 0 1 {name=l196 lab=vss}
T {both arrived: two 2-high stacks of 0.84, mirrored for ref/fb symmetry} 4430 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 980 0 0 {name=Mrgna1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 950 0 1 {name=l197 lab=rg_a0}
C {lab_pin.sym} 4320 980 0 0 {name=l198 lab=da_t}
C {lab_pin.sym} 4360 1010 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 4360 980 0 1 {name=l200 lab=vss}
T {mirrored stack: same width, order swapped} 4430 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 1140 0 0 {name=Mrgnb0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 1110 0 1 {name=l201 lab=rg}
C {lab_pin.sym} 4320 1140 0 0 {name=l202 lab=da_t}
C {lab_pin.sym} 4360 1170 0 1 {name=l203 lab=rg_b0}
C {lab_pin.sym} 4360 1140 0 1 {name=l204 lab=vss}
T {mirrored stack: same width, order swapped} 4430 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 1300 0 0 {name=Mrgnb1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 1270 0 1 {name=l205 lab=rg_b0}
C {lab_pin.sym} 4320 1300 0 0 {name=l206 lab=ua_t}
C {lab_pin.sym} 4360 1330 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4360 1300 0 1 {name=l208 lab=vss}
T {mirrored stack: same width, order swapped} 4430 1280 0 0 0.2 0.2 {}
T {rgr: rd0 = nand(rg, rstb)} 4920 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4960 100 0 0 {name=Mrgrp0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 130 0 1 {name=l209 lab=rd0}
C {lab_pin.sym} 4940 100 0 0 {name=l210 lab=rg}
C {lab_pin.sym} 4980 70 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 4980 100 0 1 {name=l212 lab=vdd}
T {merges async rst into the reset (rd0 = reset | rst); p 1.68} 5050 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4960 260 0 0 {name=Mrgrp1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 290 0 1 {name=l213 lab=rd0}
C {lab_pin.sym} 4940 260 0 0 {name=l214 lab=rstb}
C {lab_pin.sym} 4980 230 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 4980 260 0 1 {name=l216 lab=vdd}
T {parallel pull-up, as above} 5050 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4960 420 0 0 {name=Mrgrn0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 390 0 1 {name=l217 lab=rd0}
C {lab_pin.sym} 4940 420 0 0 {name=l218 lab=rg}
C {lab_pin.sym} 4980 450 0 1 {name=l219 lab=rgr_s0}
C {lab_pin.sym} 4980 420 0 1 {name=l220 lab=vss}
T {merges async rst into the reset (rd0 = reset | rst); p 1.68} 5050 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4960 580 0 0 {name=Mrgrn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 550 0 1 {name=l221 lab=rgr_s0}
C {lab_pin.sym} 4940 580 0 0 {name=l222 lab=rstb}
C {lab_pin.sym} 4980 610 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 4980 580 0 1 {name=l224 lab=vss}
T {series pull-down, same width} 5050 560 0 0 0.2 0.2 {}
T {d3: rs = not rd0} 4920 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4960 820 0 0 {name=Md3p W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 850 0 1 {name=l225 lab=rs}
C {lab_pin.sym} 4940 820 0 0 {name=l226 lab=rd0}
C {lab_pin.sym} 4980 790 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 4980 820 0 1 {name=l228 lab=vdd}
T {drives 4 gates of rs: n 1.26; tap-rg-rgr-d3-NAND3 is the reset delay} 5050 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4960 980 0 0 {name=Md3n W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 950 0 1 {name=l229 lab=rs}
C {lab_pin.sym} 4940 980 0 0 {name=l230 lab=rd0}
C {lab_pin.sym} 4980 1010 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 4980 980 0 1 {name=l232 lab=vss}
T {drives 4 gates of rs: n 1.26; tap-rg-rgr-d3-NAND3 is the reset delay} 5050 960 0 0 0.2 0.2 {}
T {upa: up_m = not ub} 5540 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5580 100 0 0 {name=Mupap W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 130 0 1 {name=l233 lab=up_m}
C {lab_pin.sym} 5560 100 0 0 {name=l234 lab=ub}
C {lab_pin.sym} 5600 70 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 5600 100 0 1 {name=l236 lab=vdd}
T {first stage of the true path: unit} 5670 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5580 260 0 0 {name=Mupan W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 230 0 1 {name=l237 lab=up_m}
C {lab_pin.sym} 5560 260 0 0 {name=l238 lab=ub}
C {lab_pin.sym} 5600 290 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 5600 260 0 1 {name=l240 lab=vss}
T {first stage of the true path: unit} 5670 240 0 0 0.2 0.2 {}
T {upb: upb = not up_m} 5540 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5580 500 0 0 {name=Mupbp W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 530 0 1 {name=l241 lab=upb}
C {lab_pin.sym} 5560 500 0 0 {name=l242 lab=up_m}
C {lab_pin.sym} 5600 470 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 5600 500 0 1 {name=l244 lab=vdd}
T {drives the pump switch (5 fF + 2 fF): 2x unit} 5670 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5580 660 0 0 {name=Mupbn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 630 0 1 {name=l245 lab=upb}
C {lab_pin.sym} 5560 660 0 0 {name=l246 lab=up_m}
C {lab_pin.sym} 5600 690 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 5600 660 0 1 {name=l248 lab=vss}
T {drives the pump switch (5 fF + 2 fF): 2x unit} 5670 640 0 0 0.2 0.2 {}
T {upt: up_t = ub (pass gate, always on)} 5540 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5580 900 0 0 {name=Muptp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 930 0 1 {name=l249 lab=up_t}
C {lab_pin.sym} 5560 900 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 5600 870 0 1 {name=l251 lab=ub}
C {lab_pin.sym} 5600 900 0 1 {name=l252 lab=vdd}
T {pass gate: delay equal to one unit inverter} 5670 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5580 1060 0 0 {name=Muptn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 1030 0 1 {name=l253 lab=up_t}
C {lab_pin.sym} 5560 1060 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 5600 1090 0 1 {name=l255 lab=ub}
C {lab_pin.sym} 5600 1060 0 1 {name=l256 lab=vss}
T {pass gate: delay equal to one unit inverter} 5670 1040 0 0 0.2 0.2 {}
T {upc: up = not up_t} 6160 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 100 0 0 {name=Mupcp W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 130 0 1 {name=l257 lab=up}
C {lab_pin.sym} 6180 100 0 0 {name=l258 lab=up_t}
C {lab_pin.sym} 6220 70 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 6220 100 0 1 {name=l260 lab=vdd}
T {drives the pump switch (5 fF + 2 fF): 2x unit} 6290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 260 0 0 {name=Mupcn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 230 0 1 {name=l261 lab=up}
C {lab_pin.sym} 6180 260 0 0 {name=l262 lab=up_t}
C {lab_pin.sym} 6220 290 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 6220 260 0 1 {name=l264 lab=vss}
T {drives the pump switch (5 fF + 2 fF): 2x unit} 6290 240 0 0 0.2 0.2 {}
T {upk1: upb = not up} 6160 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 500 0 0 {name=Mupk1p W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 530 0 1 {name=l265 lab=upb}
C {lab_pin.sym} 6180 500 0 0 {name=l266 lab=up}
C {lab_pin.sym} 6220 470 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 6220 500 0 1 {name=l268 lab=vdd}
T {weak keeper: pulls the up/upb crossing to mid-rail} 6290 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 660 0 0 {name=Mupk1n W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 630 0 1 {name=l269 lab=upb}
C {lab_pin.sym} 6180 660 0 0 {name=l270 lab=up}
C {lab_pin.sym} 6220 690 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 6220 660 0 1 {name=l272 lab=vss}
T {weak keeper: pulls the up/upb crossing to mid-rail} 6290 640 0 0 0.2 0.2 {}
T {upk2: up = not upb} 6160 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 900 0 0 {name=Mupk2p W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 930 0 1 {name=l273 lab=up}
C {lab_pin.sym} 6180 900 0 0 {name=l274 lab=upb}
C {lab_pin.sym} 6220 870 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 6220 900 0 1 {name=l276 lab=vdd}
T {weak keeper, as k1} 6290 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 1060 0 0 {name=Mupk2n W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 1030 0 1 {name=l277 lab=up}
C {lab_pin.sym} 6180 1060 0 0 {name=l278 lab=upb}
C {lab_pin.sym} 6220 1090 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 6220 1060 0 1 {name=l280 lab=vss}
T {weak keeper, as k1} 6290 1040 0 0 0.2 0.2 {}
T {dna: dn_m = not db} 6780 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6820 100 0 0 {name=Mdnap W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6840 130 0 1 {name=l281 lab=dn_m}
C {lab_pin.sym} 6800 100 0 0 {name=l282 lab=db}
C {lab_pin.sym} 6840 70 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 6840 100 0 1 {name=l284 lab=vdd}
T {first stage of the true path: unit} 6910 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6820 260 0 0 {name=Mdnan W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6840 230 0 1 {name=l285 lab=dn_m}
C {lab_pin.sym} 6800 260 0 0 {name=l286 lab=db}
C {lab_pin.sym} 6840 290 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 6840 260 0 1 {name=l288 lab=vss}
T {first stage of the true path: unit} 6910 240 0 0 0.2 0.2 {}
T {dnb: dnb = not dn_m} 6780 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6820 500 0 0 {name=Mdnbp W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6840 530 0 1 {name=l289 lab=dnb}
C {lab_pin.sym} 6800 500 0 0 {name=l290 lab=dn_m}
C {lab_pin.sym} 6840 470 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 6840 500 0 1 {name=l292 lab=vdd}
T {drives the pump switch (5 fF + 2 fF): 2x unit} 6910 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6820 660 0 0 {name=Mdnbn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6840 630 0 1 {name=l293 lab=dnb}
C {lab_pin.sym} 6800 660 0 0 {name=l294 lab=dn_m}
C {lab_pin.sym} 6840 690 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 6840 660 0 1 {name=l296 lab=vss}
T {drives the pump switch (5 fF + 2 fF): 2x unit} 6910 640 0 0 0.2 0.2 {}
T {dnt: dn_t = db (pass gate, always on)} 6780 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6820 900 0 0 {name=Mdntp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6840 930 0 1 {name=l297 lab=dn_t}
C {lab_pin.sym} 6800 900 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 6840 870 0 1 {name=l299 lab=db}
C {lab_pin.sym} 6840 900 0 1 {name=l300 lab=vdd}
T {pass gate: delay equal to one unit inverter} 6910 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6820 1060 0 0 {name=Mdntn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6840 1030 0 1 {name=l301 lab=dn_t}
C {lab_pin.sym} 6800 1060 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 6840 1090 0 1 {name=l303 lab=db}
C {lab_pin.sym} 6840 1060 0 1 {name=l304 lab=vss}
T {pass gate: delay equal to one unit inverter} 6910 1040 0 0 0.2 0.2 {}
T {dnc: dn = not dn_t} 7400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7440 100 0 0 {name=Mdncp W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 130 0 1 {name=l305 lab=dn}
C {lab_pin.sym} 7420 100 0 0 {name=l306 lab=dn_t}
C {lab_pin.sym} 7460 70 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 7460 100 0 1 {name=l308 lab=vdd}
T {drives the pump switch (5 fF + 2 fF): 2x unit} 7530 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7440 260 0 0 {name=Mdncn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 230 0 1 {name=l309 lab=dn}
C {lab_pin.sym} 7420 260 0 0 {name=l310 lab=dn_t}
C {lab_pin.sym} 7460 290 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 7460 260 0 1 {name=l312 lab=vss}
T {drives the pump switch (5 fF + 2 fF): 2x unit} 7530 240 0 0 0.2 0.2 {}
T {dnk1: dnb = not dn} 7400 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7440 500 0 0 {name=Mdnk1p W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 530 0 1 {name=l313 lab=dnb}
C {lab_pin.sym} 7420 500 0 0 {name=l314 lab=dn}
C {lab_pin.sym} 7460 470 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 7460 500 0 1 {name=l316 lab=vdd}
T {weak keeper: pulls the up/upb crossing to mid-rail} 7530 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7440 660 0 0 {name=Mdnk1n W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 630 0 1 {name=l317 lab=dnb}
C {lab_pin.sym} 7420 660 0 0 {name=l318 lab=dn}
C {lab_pin.sym} 7460 690 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 7460 660 0 1 {name=l320 lab=vss}
T {weak keeper: pulls the up/upb crossing to mid-rail} 7530 640 0 0 0.2 0.2 {}
T {dnk2: dn = not dnb} 7400 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7440 900 0 0 {name=Mdnk2p W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 930 0 1 {name=l321 lab=dn}
C {lab_pin.sym} 7420 900 0 0 {name=l322 lab=dnb}
C {lab_pin.sym} 7460 870 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 7460 900 0 1 {name=l324 lab=vdd}
T {weak keeper, as k1} 7530 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7440 1060 0 0 {name=Mdnk2n W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 1030 0 1 {name=l325 lab=dn}
C {lab_pin.sym} 7420 1060 0 0 {name=l326 lab=dnb}
C {lab_pin.sym} 7460 1090 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 7460 1060 0 1 {name=l328 lab=vss}
T {weak keeper, as k1} 7530 1040 0 0 0.2 0.2 {}
T {wire load on rn} 7400 1200 0 0 0.3 0.3 {}
C {capa.sym} 7460 1300 0 0 {name=cw_rn m=1 value=2f}
C {lab_pin.sym} 7460 1270 0 1 {name=l329 lab=rn}
C {lab_pin.sym} 7460 1330 0 1 {name=l330 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 7530 1280 0 0 0.2 0.2 {}
T {wire load on fn} 8020 0 0 0 0.3 0.3 {}
C {capa.sym} 8080 100 0 0 {name=cw_fn m=1 value=2f}
C {lab_pin.sym} 8080 70 0 1 {name=l331 lab=fn}
C {lab_pin.sym} 8080 130 0 1 {name=l332 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 8150 80 0 0 0.2 0.2 {}
T {wire load on rstb} 8020 240 0 0 0.3 0.3 {}
C {capa.sym} 8080 340 0 0 {name=cw_rstb m=1 value=2f}
C {lab_pin.sym} 8080 310 0 1 {name=l333 lab=rstb}
C {lab_pin.sym} 8080 370 0 1 {name=l334 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 8150 320 0 0 0.2 0.2 {}
T {wire load on x1} 8020 480 0 0 0.3 0.3 {}
C {capa.sym} 8080 580 0 0 {name=cw_x1 m=1 value=4f}
C {lab_pin.sym} 8080 550 0 1 {name=l335 lab=x1}
C {lab_pin.sym} 8080 610 0 1 {name=l336 lab=vss}
T {wire estimate: 2 fan-out x 2 fF} 8150 560 0 0 0.2 0.2 {}
T {wire load on x2} 8020 720 0 0 0.3 0.3 {}
C {capa.sym} 8080 820 0 0 {name=cw_x2 m=1 value=4f}
C {lab_pin.sym} 8080 790 0 1 {name=l337 lab=x2}
C {lab_pin.sym} 8080 850 0 1 {name=l338 lab=vss}
T {wire estimate: 2 fan-out x 2 fF} 8150 800 0 0 0.2 0.2 {}
T {wire load on x3} 8020 960 0 0 0.3 0.3 {}
C {capa.sym} 8080 1060 0 0 {name=cw_x3 m=1 value=2f}
C {lab_pin.sym} 8080 1030 0 1 {name=l339 lab=x3}
C {lab_pin.sym} 8080 1090 0 1 {name=l340 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 8150 1040 0 0 0.2 0.2 {}
T {wire load on y1} 8020 1200 0 0 0.3 0.3 {}
C {capa.sym} 8080 1300 0 0 {name=cw_y1 m=1 value=4f}
C {lab_pin.sym} 8080 1270 0 1 {name=l341 lab=y1}
C {lab_pin.sym} 8080 1330 0 1 {name=l342 lab=vss}
T {wire estimate: 2 fan-out x 2 fF} 8150 1280 0 0 0.2 0.2 {}
T {wire load on y2} 8640 0 0 0 0.3 0.3 {}
C {capa.sym} 8700 100 0 0 {name=cw_y2 m=1 value=4f}
C {lab_pin.sym} 8700 70 0 1 {name=l343 lab=y2}
C {lab_pin.sym} 8700 130 0 1 {name=l344 lab=vss}
T {wire estimate: 2 fan-out x 2 fF} 8770 80 0 0 0.2 0.2 {}
T {wire load on y3} 8640 240 0 0 0.3 0.3 {}
C {capa.sym} 8700 340 0 0 {name=cw_y3 m=1 value=2f}
C {lab_pin.sym} 8700 310 0 1 {name=l345 lab=y3}
C {lab_pin.sym} 8700 370 0 1 {name=l346 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 8770 320 0 0 0.2 0.2 {}
T {wire load on ub} 8640 480 0 0 0.3 0.3 {}
C {capa.sym} 8700 580 0 0 {name=cw_ub m=1 value=8f}
C {lab_pin.sym} 8700 550 0 1 {name=l347 lab=ub}
C {lab_pin.sym} 8700 610 0 1 {name=l348 lab=vss}
T {wire estimate: 4 fan-out x 2 fF} 8770 560 0 0 0.2 0.2 {}
T {wire load on db} 8640 720 0 0 0.3 0.3 {}
C {capa.sym} 8700 820 0 0 {name=cw_db m=1 value=8f}
C {lab_pin.sym} 8700 790 0 1 {name=l349 lab=db}
C {lab_pin.sym} 8700 850 0 1 {name=l350 lab=vss}
T {wire estimate: 4 fan-out x 2 fF} 8770 800 0 0 0.2 0.2 {}
T {wire load on ua_t} 8640 960 0 0 0.3 0.3 {}
C {capa.sym} 8700 1060 0 0 {name=cw_ua_t m=1 value=2f}
C {lab_pin.sym} 8700 1030 0 1 {name=l351 lab=ua_t}
C {lab_pin.sym} 8700 1090 0 1 {name=l352 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 8770 1040 0 0 0.2 0.2 {}
T {wire load on da_t} 8640 1200 0 0 0.3 0.3 {}
C {capa.sym} 8700 1300 0 0 {name=cw_da_t m=1 value=2f}
C {lab_pin.sym} 8700 1270 0 1 {name=l353 lab=da_t}
C {lab_pin.sym} 8700 1330 0 1 {name=l354 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 8770 1280 0 0 0.2 0.2 {}
T {wire load on rg} 9260 0 0 0 0.3 0.3 {}
C {capa.sym} 9320 100 0 0 {name=cw_rg m=1 value=2f}
C {lab_pin.sym} 9320 70 0 1 {name=l355 lab=rg}
C {lab_pin.sym} 9320 130 0 1 {name=l356 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 9390 80 0 0 0.2 0.2 {}
T {wire load on rd0} 9260 240 0 0 0.3 0.3 {}
C {capa.sym} 9320 340 0 0 {name=cw_rd0 m=1 value=2f}
C {lab_pin.sym} 9320 310 0 1 {name=l357 lab=rd0}
C {lab_pin.sym} 9320 370 0 1 {name=l358 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 9390 320 0 0 0.2 0.2 {}
T {wire load on rs} 9260 480 0 0 0.3 0.3 {}
C {capa.sym} 9320 580 0 0 {name=cw_rs m=1 value=8f}
C {lab_pin.sym} 9320 550 0 1 {name=l359 lab=rs}
C {lab_pin.sym} 9320 610 0 1 {name=l360 lab=vss}
T {wire estimate: 4 fan-out x 2 fF} 9390 560 0 0 0.2 0.2 {}
T {wire load on up_m} 9260 720 0 0 0.3 0.3 {}
C {capa.sym} 9320 820 0 0 {name=cw_up_m m=1 value=2f}
C {lab_pin.sym} 9320 790 0 1 {name=l361 lab=up_m}
C {lab_pin.sym} 9320 850 0 1 {name=l362 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 9390 800 0 0 0.2 0.2 {}
T {wire load on up_t} 9260 960 0 0 0.3 0.3 {}
C {capa.sym} 9320 1060 0 0 {name=cw_up_t m=1 value=2f}
C {lab_pin.sym} 9320 1030 0 1 {name=l363 lab=up_t}
C {lab_pin.sym} 9320 1090 0 1 {name=l364 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 9390 1040 0 0 0.2 0.2 {}
T {wire load on dn_m} 9260 1200 0 0 0.3 0.3 {}
C {capa.sym} 9320 1300 0 0 {name=cw_dn_m m=1 value=2f}
C {lab_pin.sym} 9320 1270 0 1 {name=l365 lab=dn_m}
C {lab_pin.sym} 9320 1330 0 1 {name=l366 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 9390 1280 0 0 0.2 0.2 {}
T {wire load on dn_t} 9880 0 0 0 0.3 0.3 {}
C {capa.sym} 9940 100 0 0 {name=cw_dn_t m=1 value=2f}
C {lab_pin.sym} 9940 70 0 1 {name=l367 lab=dn_t}
C {lab_pin.sym} 9940 130 0 1 {name=l368 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 10010 80 0 0 0.2 0.2 {}
