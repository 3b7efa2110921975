v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: edge front end (nine-NAND) -> NAND mutex with metastability filter -> NOR hold latch} -600 -260 0 0 0.4 0.4 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=ref}
C {ipin.sym} -500 -180 0 0 {name=p2 lab=fb}
C {opin.sym} -500 -160 0 0 {name=p3 lab=bb}
C {iopin.sym} -500 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 -120 0 0 {name=p5 lab=vss}
T {ir: rn = not ref} -40 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mirp W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=rn}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
T {input inverter at 3x the unit: its mismatch sets the decision point; same on ref and fb} 90 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mirn W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=rn}
C {lab_pin.sym} -20 260 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=vss}
T {input inverter at 3x the unit: its mismatch sets the decision point; same on ref and fb} 90 240 0 0 0.2 0.2 {}
T {if: fn = not fb} -40 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mifp W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l9 lab=fn}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=vdd}
T {input inverter at 3x the unit: its mismatch sets the decision point; same on ref and fb} 90 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mifn W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 lab=fn}
C {lab_pin.sym} -20 660 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 20 690 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l16 lab=vss}
T {input inverter at 3x the unit: its mismatch sets the decision point; same on ref and fb} 90 640 0 0 0.2 0.2 {}
T {xn1: x1 = nand(ua, rn)} 580 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=Mxn1p0 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=l17 lab=x1}
C {lab_pin.sym} 600 100 0 0 {name=l18 lab=ua}
C {lab_pin.sym} 640 70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 640 100 0 1 {name=l20 lab=vdd}
T {ref edge gate in the decision path, 3x for matching; feedback input on top} 710 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=Mxn1p1 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 600 260 0 0 {name=l22 lab=rn}
C {lab_pin.sym} 640 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 640 260 0 1 {name=l24 lab=vdd}
T {parallel pull-up, as above} 710 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 420 0 0 {name=Mxn1n0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 600 420 0 0 {name=l26 lab=ua}
C {lab_pin.sym} 640 450 0 1 {name=l27 lab=xn1_s0}
C {lab_pin.sym} 640 420 0 1 {name=l28 lab=vss}
T {ref edge gate in the decision path, 3x for matching; feedback input on top} 710 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 580 0 0 {name=Mxn1n1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l29 lab=xn1_s0}
C {lab_pin.sym} 600 580 0 0 {name=l30 lab=rn}
C {lab_pin.sym} 640 610 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 640 580 0 1 {name=l32 lab=vss}
T {series pull-down, same width} 710 560 0 0 0.2 0.2 {}
T {xn2: x2 = nand(x3, x1)} 580 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 820 0 0 {name=Mxn2p0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 850 0 1 {name=l33 lab=x2}
C {lab_pin.sym} 600 820 0 0 {name=l34 lab=x3}
C {lab_pin.sym} 640 790 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 640 820 0 1 {name=l36 lab=vdd}
T {ref re-arm latch: same cell as xn1} 710 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=Mxn2p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l37 lab=x2}
C {lab_pin.sym} 600 980 0 0 {name=l38 lab=x1}
C {lab_pin.sym} 640 950 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 640 980 0 1 {name=l40 lab=vdd}
T {parallel pull-up, as above} 710 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1140 0 0 {name=Mxn2n0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1110 0 1 {name=l41 lab=x2}
C {lab_pin.sym} 600 1140 0 0 {name=l42 lab=x3}
C {lab_pin.sym} 640 1170 0 1 {name=l43 lab=xn2_s0}
C {lab_pin.sym} 640 1140 0 1 {name=l44 lab=vss}
T {ref re-arm latch: same cell as xn1} 710 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=Mxn2n1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l45 lab=xn2_s0}
C {lab_pin.sym} 600 1300 0 0 {name=l46 lab=x1}
C {lab_pin.sym} 640 1330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 640 1300 0 1 {name=l48 lab=vss}
T {series pull-down, same width} 710 1280 0 0 0.2 0.2 {}
T {xn3: x3 = nand(x2, rs)} 1200 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=Mxn3p0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 130 0 1 {name=l49 lab=x3}
C {lab_pin.sym} 1220 100 0 0 {name=l50 lab=x2}
C {lab_pin.sym} 1260 70 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1260 100 0 1 {name=l52 lab=vdd}
T {ref re-arm latch: same cell as xn1} 1330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 260 0 0 {name=Mxn3p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l53 lab=x3}
C {lab_pin.sym} 1220 260 0 0 {name=l54 lab=rs}
C {lab_pin.sym} 1260 230 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1260 260 0 1 {name=l56 lab=vdd}
T {parallel pull-up, as above} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 420 0 0 {name=Mxn3n0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 390 0 1 {name=l57 lab=x3}
C {lab_pin.sym} 1220 420 0 0 {name=l58 lab=x2}
C {lab_pin.sym} 1260 450 0 1 {name=l59 lab=xn3_s0}
C {lab_pin.sym} 1260 420 0 1 {name=l60 lab=vss}
T {ref re-arm latch: same cell as xn1} 1330 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 580 0 0 {name=Mxn3n1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 550 0 1 {name=l61 lab=xn3_s0}
C {lab_pin.sym} 1220 580 0 0 {name=l62 lab=rs}
C {lab_pin.sym} 1260 610 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1260 580 0 1 {name=l64 lab=vss}
T {series pull-down, same width} 1330 560 0 0 0.2 0.2 {}
T {xn4: ua = nand(rs, x1, x2)} 1820 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 100 0 0 {name=Mxn4p0 W=3.78 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 130 0 1 {name=l65 lab=ua}
C {lab_pin.sym} 1840 100 0 0 {name=l66 lab=rs}
C {lab_pin.sym} 1880 70 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1880 100 0 1 {name=l68 lab=vdd}
T {ref output NAND3, 3x for matching; n twice p (3-high); rs on top} 1950 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 260 0 0 {name=Mxn4p1 W=3.78 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 290 0 1 {name=l69 lab=ua}
C {lab_pin.sym} 1840 260 0 0 {name=l70 lab=x1}
C {lab_pin.sym} 1880 230 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1880 260 0 1 {name=l72 lab=vdd}
T {parallel pull-up, as above} 1950 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 420 0 0 {name=Mxn4p2 W=3.78 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 450 0 1 {name=l73 lab=ua}
C {lab_pin.sym} 1840 420 0 0 {name=l74 lab=x2}
C {lab_pin.sym} 1880 390 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1880 420 0 1 {name=l76 lab=vdd}
T {parallel pull-up, as above} 1950 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 580 0 0 {name=Mxn4n0 W=7.56 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 550 0 1 {name=l77 lab=ua}
C {lab_pin.sym} 1840 580 0 0 {name=l78 lab=rs}
C {lab_pin.sym} 1880 610 0 1 {name=l79 lab=xn4_s0}
C {lab_pin.sym} 1880 580 0 1 {name=l80 lab=vss}
T {ref output NAND3, 3x for matching; n twice p (3-high); rs on top} 1950 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 740 0 0 {name=Mxn4n1 W=7.56 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 710 0 1 {name=l81 lab=xn4_s0}
C {lab_pin.sym} 1840 740 0 0 {name=l82 lab=x1}
C {lab_pin.sym} 1880 770 0 1 {name=l83 lab=xn4_s1}
C {lab_pin.sym} 1880 740 0 1 {name=l84 lab=vss}
T {series pull-down, same width} 1950 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 900 0 0 {name=Mxn4n2 W=7.56 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 870 0 1 {name=l85 lab=xn4_s1}
C {lab_pin.sym} 1840 900 0 0 {name=l86 lab=x2}
C {lab_pin.sym} 1880 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1880 900 0 1 {name=l88 lab=vss}
T {series pull-down, same width} 1950 880 0 0 0.2 0.2 {}
T {yn1: y1 = nand(da, fn)} 2440 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 100 0 0 {name=Myn1p0 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 130 0 1 {name=l89 lab=y1}
C {lab_pin.sym} 2460 100 0 0 {name=l90 lab=da}
C {lab_pin.sym} 2500 70 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2500 100 0 1 {name=l92 lab=vdd}
T {fb edge gate in the decision path, 3x for matching; feedback input on top} 2570 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 260 0 0 {name=Myn1p1 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 290 0 1 {name=l93 lab=y1}
C {lab_pin.sym} 2460 260 0 0 {name=l94 lab=fn}
C {lab_pin.sym} 2500 230 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2500 260 0 1 {name=l96 lab=vdd}
T {parallel pull-up, as above} 2570 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 420 0 0 {name=Myn1n0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 390 0 1 {name=l97 lab=y1}
C {lab_pin.sym} 2460 420 0 0 {name=l98 lab=da}
C {lab_pin.sym} 2500 450 0 1 {name=l99 lab=yn1_s0}
C {lab_pin.sym} 2500 420 0 1 {name=l100 lab=vss}
T {fb edge gate in the decision path, 3x for matching; feedback input on top} 2570 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 580 0 0 {name=Myn1n1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 550 0 1 {name=l101 lab=yn1_s0}
C {lab_pin.sym} 2460 580 0 0 {name=l102 lab=fn}
C {lab_pin.sym} 2500 610 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2500 580 0 1 {name=l104 lab=vss}
T {series pull-down, same width} 2570 560 0 0 0.2 0.2 {}
T {yn2: y2 = nand(y3, y1)} 2440 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 820 0 0 {name=Myn2p0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 850 0 1 {name=l105 lab=y2}
C {lab_pin.sym} 2460 820 0 0 {name=l106 lab=y3}
C {lab_pin.sym} 2500 790 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2500 820 0 1 {name=l108 lab=vdd}
T {fb re-arm latch: same cell as yn1} 2570 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 980 0 0 {name=Myn2p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 1010 0 1 {name=l109 lab=y2}
C {lab_pin.sym} 2460 980 0 0 {name=l110 lab=y1}
C {lab_pin.sym} 2500 950 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2500 980 0 1 {name=l112 lab=vdd}
T {parallel pull-up, as above} 2570 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1140 0 0 {name=Myn2n0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 1110 0 1 {name=l113 lab=y2}
C {lab_pin.sym} 2460 1140 0 0 {name=l114 lab=y3}
C {lab_pin.sym} 2500 1170 0 1 {name=l115 lab=yn2_s0}
C {lab_pin.sym} 2500 1140 0 1 {name=l116 lab=vss}
T {fb re-arm latch: same cell as yn1} 2570 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1300 0 0 {name=Myn2n1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 1270 0 1 {name=l117 lab=yn2_s0}
C {lab_pin.sym} 2460 1300 0 0 {name=l118 lab=y1}
C {lab_pin.sym} 2500 1330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2500 1300 0 1 {name=l120 lab=vss}
T {series pull-down, same width} 2570 1280 0 0 0.2 0.2 {}
T {yn3: y3 = nand(y2, rs)} 3060 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 100 0 0 {name=Myn3p0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 130 0 1 {name=l121 lab=y3}
C {lab_pin.sym} 3080 100 0 0 {name=l122 lab=y2}
C {lab_pin.sym} 3120 70 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 3120 100 0 1 {name=l124 lab=vdd}
T {fb re-arm latch: same cell as yn1} 3190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 260 0 0 {name=Myn3p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 290 0 1 {name=l125 lab=y3}
C {lab_pin.sym} 3080 260 0 0 {name=l126 lab=rs}
C {lab_pin.sym} 3120 230 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3120 260 0 1 {name=l128 lab=vdd}
T {parallel pull-up, as above} 3190 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 420 0 0 {name=Myn3n0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 390 0 1 {name=l129 lab=y3}
C {lab_pin.sym} 3080 420 0 0 {name=l130 lab=y2}
C {lab_pin.sym} 3120 450 0 1 {name=l131 lab=yn3_s0}
C {lab_pin.sym} 3120 420 0 1 {name=l132 lab=vss}
T {fb re-arm latch: same cell as yn1} 3190 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 580 0 0 {name=Myn3n1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 550 0 1 {name=l133 lab=yn3_s0}
C {lab_pin.sym} 3080 580 0 0 {name=l134 lab=rs}
C {lab_pin.sym} 3120 610 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3120 580 0 1 {name=l136 lab=vss}
T {series pull-down, same width} 3190 560 0 0 0.2 0.2 {}
T {yn4: da = nand(rs, y1, y2)} 3680 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 100 0 0 {name=Myn4p0 W=3.78 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 130 0 1 {name=l137 lab=da}
C {lab_pin.sym} 3700 100 0 0 {name=l138 lab=rs}
C {lab_pin.sym} 3740 70 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3740 100 0 1 {name=l140 lab=vdd}
T {fb output NAND3, 3x for matching; n twice p (3-high); rs on top} 3810 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 260 0 0 {name=Myn4p1 W=3.78 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 290 0 1 {name=l141 lab=da}
C {lab_pin.sym} 3700 260 0 0 {name=l142 lab=y1}
C {lab_pin.sym} 3740 230 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 3740 260 0 1 {name=l144 lab=vdd}
T {parallel pull-up, as above} 3810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 420 0 0 {name=Myn4p2 W=3.78 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 450 0 1 {name=l145 lab=da}
C {lab_pin.sym} 3700 420 0 0 {name=l146 lab=y2}
C {lab_pin.sym} 3740 390 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 3740 420 0 1 {name=l148 lab=vdd}
T {parallel pull-up, as above} 3810 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 580 0 0 {name=Myn4n0 W=7.56 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 550 0 1 {name=l149 lab=da}
C {lab_pin.sym} 3700 580 0 0 {name=l150 lab=rs}
C {lab_pin.sym} 3740 610 0 1 {name=l151 lab=yn4_s0}
C {lab_pin.sym} 3740 580 0 1 {name=l152 lab=vss}
T {fb output NAND3, 3x for matching; n twice p (3-high); rs on top} 3810 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 740 0 0 {name=Myn4n1 W=7.56 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 710 0 1 {name=l153 lab=yn4_s0}
C {lab_pin.sym} 3700 740 0 0 {name=l154 lab=y1}
C {lab_pin.sym} 3740 770 0 1 {name=l155 lab=yn4_s1}
C {lab_pin.sym} 3740 740 0 1 {name=l156 lab=vss}
T {series pull-down, same width} 3810 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 900 0 0 {name=Myn4n2 W=7.56 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 870 0 1 {name=l157 lab=yn4_s1}
C {lab_pin.sym} 3700 900 0 0 {name=l158 lab=y2}
C {lab_pin.sym} 3740 930 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3740 900 0 1 {name=l160 lab=vss}
T {series pull-down, same width} 3810 880 0 0 0.2 0.2 {}
T {rg: rg = nand(x1, x2, y1, y2), two mirrored stacks} 4300 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4340 100 0 0 {name=Mrgp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 130 0 1 {name=l161 lab=rg}
C {lab_pin.sym} 4320 100 0 0 {name=l162 lab=x1}
C {lab_pin.sym} 4360 70 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 4360 100 0 1 {name=l164 lab=vdd}
T {both arrived: two 4-high stacks of 0.84, mirrored for ref/fb symmetry} 4430 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4340 260 0 0 {name=Mrgp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 290 0 1 {name=l165 lab=rg}
C {lab_pin.sym} 4320 260 0 0 {name=l166 lab=x2}
C {lab_pin.sym} 4360 230 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 4360 260 0 1 {name=l168 lab=vdd}
T {parallel pull-up, as above} 4430 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4340 420 0 0 {name=Mrgp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 450 0 1 {name=l169 lab=rg}
C {lab_pin.sym} 4320 420 0 0 {name=l170 lab=y1}
C {lab_pin.sym} 4360 390 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 4360 420 0 1 {name=l172 lab=vdd}
T {parallel pull-up, as above} 4430 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4340 580 0 0 {name=Mrgp3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 610 0 1 {name=l173 lab=rg}
C {lab_pin.sym} 4320 580 0 0 {name=l174 lab=y2}
C {lab_pin.sym} 4360 550 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 4360 580 0 1 {name=l176 lab=vdd}
T {parallel pull-up, as above} 4430 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 740 0 0 {name=Mrgna0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 710 0 1 {name=l177 lab=rg}
C {lab_pin.sym} 4320 740 0 0 {name=l178 lab=x1}
C {lab_pin.sym} 4360 770 0 1 {name=l179 lab=rg_a0}
C {lab_pin.sym} 4360 740 0 1 {name=l180 lab=vss}
T {both arrived: two 4-high stacks of 0.84, mirrored for ref/fb symmetry} 4430 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 900 0 0 {name=Mrgna1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 870 0 1 {name=l181 lab=rg_a0}
C {lab_pin.sym} 4320 900 0 0 {name=l182 lab=x2}
C {lab_pin.sym} 4360 930 0 1 {name=l183 lab=rg_a1}
C {lab_pin.sym} 4360 900 0 1 {name=l184 lab=vss}
T {mirrored stack: same width, order swapped} 4430 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 1060 0 0 {name=Mrgna2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 1030 0 1 {name=l185 lab=rg_a1}
C {lab_pin.sym} 4320 1060 0 0 {name=l186 lab=y1}
C {lab_pin.sym} 4360 1090 0 1 {name=l187 lab=rg_a2}
C {lab_pin.sym} 4360 1060 0 1 {name=l188 lab=vss}
T {mirrored stack: same width, order swapped} 4430 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 1220 0 0 {name=Mrgna3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 1190 0 1 {name=l189 lab=rg_a2}
C {lab_pin.sym} 4320 1220 0 0 {name=l190 lab=y2}
C {lab_pin.sym} 4360 1250 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 4360 1220 0 1 {name=l192 lab=vss}
T {mirrored stack: same width, order swapped} 4430 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 1380 0 0 {name=Mrgnb0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 1350 0 1 {name=l193 lab=rg}
C {lab_pin.sym} 4320 1380 0 0 {name=l194 lab=y1}
C {lab_pin.sym} 4360 1410 0 1 {name=l195 lab=rg_b0}
C {lab_pin.sym} 4360 1380 0 1 {name=l196 lab=vss}
T {mirrored stack: same width, order swapped} 4430 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 1540 0 0 {name=Mrgnb1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 1510 0 1 {name=l197 lab=rg_b0}
C {lab_pin.sym} 4320 1540 0 0 {name=l198 lab=y2}
C {lab_pin.sym} 4360 1570 0 1 {name=l199 lab=rg_b1}
C {lab_pin.sym} 4360 1540 0 1 {name=l200 lab=vss}
T {mirrored stack: same width, order swapped} 4430 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 1700 0 0 {name=Mrgnb2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 1670 0 1 {name=l201 lab=rg_b1}
C {lab_pin.sym} 4320 1700 0 0 {name=l202 lab=x1}
C {lab_pin.sym} 4360 1730 0 1 {name=l203 lab=rg_b2}
C {lab_pin.sym} 4360 1700 0 1 {name=l204 lab=vss}
T {mirrored stack: same width, order swapped} 4430 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 1860 0 0 {name=Mrgnb3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 1830 0 1 {name=l205 lab=rg_b2}
C {lab_pin.sym} 4320 1860 0 0 {name=l206 lab=x2}
C {lab_pin.sym} 4360 1890 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4360 1860 0 1 {name=l208 lab=vss}
T {mirrored stack: same width, order swapped} 4430 1840 0 0 0.2 0.2 {}
T {d1: rd1 = not rg} 4920 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4960 100 0 0 {name=Md1p W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 130 0 1 {name=l209 lab=rd1}
C {lab_pin.sym} 4940 100 0 0 {name=l210 lab=rg}
C {lab_pin.sym} 4980 70 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 4980 100 0 1 {name=l212 lab=vdd}
T {delay: lets the mutex resolve before requests drop} 5050 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4960 260 0 0 {name=Md1n W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 230 0 1 {name=l213 lab=rd1}
C {lab_pin.sym} 4940 260 0 0 {name=l214 lab=rg}
C {lab_pin.sym} 4980 290 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4980 260 0 1 {name=l216 lab=vss}
T {delay: lets the mutex resolve before requests drop} 5050 240 0 0 0.2 0.2 {}
T {d2: rd2 = not rd1} 4920 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4960 500 0 0 {name=Md2p W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 530 0 1 {name=l217 lab=rd2}
C {lab_pin.sym} 4940 500 0 0 {name=l218 lab=rd1}
C {lab_pin.sym} 4980 470 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 4980 500 0 1 {name=l220 lab=vdd}
T {delay: L 0.5, as d1} 5050 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4960 660 0 0 {name=Md2n W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 630 0 1 {name=l221 lab=rd2}
C {lab_pin.sym} 4940 660 0 0 {name=l222 lab=rd1}
C {lab_pin.sym} 4980 690 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 4980 660 0 1 {name=l224 lab=vss}
T {delay: L 0.5, as d1} 5050 640 0 0 0.2 0.2 {}
T {d3: rd3 = not rd2} 4920 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4960 900 0 0 {name=Md3p W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 930 0 1 {name=l225 lab=rd3}
C {lab_pin.sym} 4940 900 0 0 {name=l226 lab=rd2}
C {lab_pin.sym} 4980 870 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 4980 900 0 1 {name=l228 lab=vdd}
T {delay: L 0.5, as d1} 5050 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4960 1060 0 0 {name=Md3n W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 1030 0 1 {name=l229 lab=rd3}
C {lab_pin.sym} 4940 1060 0 0 {name=l230 lab=rd2}
C {lab_pin.sym} 4980 1090 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 4980 1060 0 1 {name=l232 lab=vss}
T {delay: L 0.5, as d1} 5050 1040 0 0 0.2 0.2 {}
T {d4: rs = not rd3} 5540 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5580 100 0 0 {name=Md4p W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 130 0 1 {name=l233 lab=rs}
C {lab_pin.sym} 5560 100 0 0 {name=l234 lab=rd3}
C {lab_pin.sym} 5600 70 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 5600 100 0 1 {name=l236 lab=vdd}
T {drives 4 gates of rs: 2x unit} 5670 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5580 260 0 0 {name=Md4n W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 230 0 1 {name=l237 lab=rs}
C {lab_pin.sym} 5560 260 0 0 {name=l238 lab=rd3}
C {lab_pin.sym} 5600 290 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 5600 260 0 1 {name=l240 lab=vss}
T {drives 4 gates of rs: 2x unit} 5670 240 0 0 0.2 0.2 {}
T {qa: ra = not ua} 5540 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5580 500 0 0 {name=Mqap W=5.04 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 530 0 1 {name=l241 lab=ra}
C {lab_pin.sym} 5560 500 0 0 {name=l242 lab=ua}
C {lab_pin.sym} 5600 470 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 5600 500 0 1 {name=l244 lab=vdd}
T {request ref, 3x for matching; equal on both sides} 5670 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5580 660 0 0 {name=Mqan W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 630 0 1 {name=l245 lab=ra}
C {lab_pin.sym} 5560 660 0 0 {name=l246 lab=ua}
C {lab_pin.sym} 5600 690 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 5600 660 0 1 {name=l248 lab=vss}
T {request ref, 3x for matching; equal on both sides} 5670 640 0 0 0.2 0.2 {}
T {qb: rb = not da} 5540 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5580 900 0 0 {name=Mqbp W=5.04 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 930 0 1 {name=l249 lab=rb}
C {lab_pin.sym} 5560 900 0 0 {name=l250 lab=da}
C {lab_pin.sym} 5600 870 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 5600 900 0 1 {name=l252 lab=vdd}
T {request fb, 3x for matching; equal on both sides} 5670 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5580 1060 0 0 {name=Mqbn W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 1030 0 1 {name=l253 lab=rb}
C {lab_pin.sym} 5560 1060 0 0 {name=l254 lab=da}
C {lab_pin.sym} 5600 1090 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 5600 1060 0 1 {name=l256 lab=vss}
T {request fb, 3x for matching; equal on both sides} 5670 1040 0 0 0.2 0.2 {}
T {ma: oa = nand(ob, ra)} 6160 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 100 0 0 {name=Mmap0 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 130 0 1 {name=l257 lab=oa}
C {lab_pin.sym} 6180 100 0 0 {name=l258 lab=ob}
C {lab_pin.sym} 6220 70 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 6220 100 0 1 {name=l260 lab=vdd}
T {mutex half, 3x for matching; mirror of mb} 6290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 260 0 0 {name=Mmap1 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 290 0 1 {name=l261 lab=oa}
C {lab_pin.sym} 6180 260 0 0 {name=l262 lab=ra}
C {lab_pin.sym} 6220 230 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 6220 260 0 1 {name=l264 lab=vdd}
T {parallel pull-up, as above} 6290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 420 0 0 {name=Mman0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 390 0 1 {name=l265 lab=oa}
C {lab_pin.sym} 6180 420 0 0 {name=l266 lab=ob}
C {lab_pin.sym} 6220 450 0 1 {name=l267 lab=ma_s0}
C {lab_pin.sym} 6220 420 0 1 {name=l268 lab=vss}
T {mutex half, 3x for matching; mirror of mb} 6290 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 580 0 0 {name=Mman1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 550 0 1 {name=l269 lab=ma_s0}
C {lab_pin.sym} 6180 580 0 0 {name=l270 lab=ra}
C {lab_pin.sym} 6220 610 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 6220 580 0 1 {name=l272 lab=vss}
T {series pull-down, same width} 6290 560 0 0 0.2 0.2 {}
T {mb: ob = nand(oa, rb)} 6160 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 820 0 0 {name=Mmbp0 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 850 0 1 {name=l273 lab=ob}
C {lab_pin.sym} 6180 820 0 0 {name=l274 lab=oa}
C {lab_pin.sym} 6220 790 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 6220 820 0 1 {name=l276 lab=vdd}
T {mutex half, 3x for matching; mirror of ma} 6290 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 980 0 0 {name=Mmbp1 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 1010 0 1 {name=l277 lab=ob}
C {lab_pin.sym} 6180 980 0 0 {name=l278 lab=rb}
C {lab_pin.sym} 6220 950 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 6220 980 0 1 {name=l280 lab=vdd}
T {parallel pull-up, as above} 6290 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 1140 0 0 {name=Mmbn0 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 1110 0 1 {name=l281 lab=ob}
C {lab_pin.sym} 6180 1140 0 0 {name=l282 lab=oa}
C {lab_pin.sym} 6220 1170 0 1 {name=l283 lab=mb_s0}
C {lab_pin.sym} 6220 1140 0 1 {name=l284 lab=vss}
T {mutex half, 3x for matching; mirror of ma} 6290 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 1300 0 0 {name=Mmbn1 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 1270 0 1 {name=l285 lab=mb_s0}
C {lab_pin.sym} 6180 1300 0 0 {name=l286 lab=rb}
C {lab_pin.sym} 6220 1330 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 6220 1300 0 1 {name=l288 lab=vss}
T {series pull-down, same width} 6290 1280 0 0 0.2 0.2 {}
T {filter ga: pMOS source on ob} 6780 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6820 100 0 0 {name=Mfap W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6840 130 0 1 {name=l289 lab=ga}
C {lab_pin.sym} 6800 100 0 0 {name=l290 lab=oa}
C {lab_pin.sym} 6840 70 0 1 {name=l291 lab=ob}
C {lab_pin.sym} 6840 100 0 1 {name=l292 lab=vdd}
T {filter: conducts only when ob - oa > |Vtp|} 6910 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6820 260 0 0 {name=Mfan W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6840 230 0 1 {name=l293 lab=ga}
C {lab_pin.sym} 6800 260 0 0 {name=l294 lab=oa}
C {lab_pin.sym} 6840 290 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 6840 260 0 1 {name=l296 lab=vss}
T {filter pull-down: holds ga low in metastability} 6910 240 0 0 0.2 0.2 {}
T {filter gb: pMOS source on oa} 6780 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6820 500 0 0 {name=Mfbp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6840 530 0 1 {name=l297 lab=gb}
C {lab_pin.sym} 6800 500 0 0 {name=l298 lab=ob}
C {lab_pin.sym} 6840 470 0 1 {name=l299 lab=oa}
C {lab_pin.sym} 6840 500 0 1 {name=l300 lab=vdd}
T {filter: mirror of Mfap} 6910 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6820 660 0 0 {name=Mfbn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6840 630 0 1 {name=l301 lab=gb}
C {lab_pin.sym} 6800 660 0 0 {name=l302 lab=ob}
C {lab_pin.sym} 6840 690 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 6840 660 0 1 {name=l304 lab=vss}
T {filter pull-down: mirror of Mfan} 6910 640 0 0 0.2 0.2 {}
T {la: q = nor(qn, gb)} 7400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7440 100 0 0 {name=Mlap1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 130 0 1 {name=l305 lab=la_s1}
C {lab_pin.sym} 7420 100 0 0 {name=l306 lab=gb}
C {lab_pin.sym} 7460 70 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 7460 100 0 1 {name=l308 lab=vdd}
T {series pull-up, same width} 7530 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7440 260 0 0 {name=Mlap0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 290 0 1 {name=l309 lab=q}
C {lab_pin.sym} 7420 260 0 0 {name=l310 lab=qn}
C {lab_pin.sym} 7460 230 0 1 {name=l311 lab=la_s1}
C {lab_pin.sym} 7460 260 0 1 {name=l312 lab=vdd}
T {hold latch NOR: 2x stack p 1.68} 7530 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7440 420 0 0 {name=Mlan0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 390 0 1 {name=l313 lab=q}
C {lab_pin.sym} 7420 420 0 0 {name=l314 lab=qn}
C {lab_pin.sym} 7460 450 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 7460 420 0 1 {name=l316 lab=vss}
T {parallel pull-down, as above} 7530 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7440 580 0 0 {name=Mlan1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 550 0 1 {name=l317 lab=q}
C {lab_pin.sym} 7420 580 0 0 {name=l318 lab=gb}
C {lab_pin.sym} 7460 610 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 7460 580 0 1 {name=l320 lab=vss}
T {parallel pull-down, as above} 7530 560 0 0 0.2 0.2 {}
T {lb: qn = nor(q, ga)} 7400 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7440 820 0 0 {name=Mlbp1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 850 0 1 {name=l321 lab=lb_s1}
C {lab_pin.sym} 7420 820 0 0 {name=l322 lab=ga}
C {lab_pin.sym} 7460 790 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 7460 820 0 1 {name=l324 lab=vdd}
T {series pull-up, same width} 7530 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7440 980 0 0 {name=Mlbp0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 1010 0 1 {name=l325 lab=qn}
C {lab_pin.sym} 7420 980 0 0 {name=l326 lab=q}
C {lab_pin.sym} 7460 950 0 1 {name=l327 lab=lb_s1}
C {lab_pin.sym} 7460 980 0 1 {name=l328 lab=vdd}
T {hold latch NOR: mirror of la} 7530 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7440 1140 0 0 {name=Mlbn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 1110 0 1 {name=l329 lab=qn}
C {lab_pin.sym} 7420 1140 0 0 {name=l330 lab=q}
C {lab_pin.sym} 7460 1170 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 7460 1140 0 1 {name=l332 lab=vss}
T {parallel pull-down, as above} 7530 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7440 1300 0 0 {name=Mlbn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7460 1270 0 1 {name=l333 lab=qn}
C {lab_pin.sym} 7420 1300 0 0 {name=l334 lab=ga}
C {lab_pin.sym} 7460 1330 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 7460 1300 0 1 {name=l336 lab=vss}
T {parallel pull-down, as above} 7530 1280 0 0 0.2 0.2 {}
T {ob: bb = not qn} 8020 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 8060 100 0 0 {name=Mobp W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8080 130 0 1 {name=l337 lab=bb}
C {lab_pin.sym} 8040 100 0 0 {name=l338 lab=qn}
C {lab_pin.sym} 8080 70 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 8080 100 0 1 {name=l340 lab=vdd}
T {output: bb = not qn (= q), drives logic input} 8150 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8060 260 0 0 {name=Mobn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8080 230 0 1 {name=l341 lab=bb}
C {lab_pin.sym} 8040 260 0 0 {name=l342 lab=qn}
C {lab_pin.sym} 8080 290 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 8080 260 0 1 {name=l344 lab=vss}
T {output: bb = not qn (= q), drives logic input} 8150 240 0 0 0.2 0.2 {}
T {od: q_dummy = not q} 8020 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 8060 500 0 0 {name=Modp W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8080 530 0 1 {name=l345 lab=q_dummy}
C {lab_pin.sym} 8040 500 0 0 {name=l346 lab=q}
C {lab_pin.sym} 8080 470 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 8080 500 0 1 {name=l348 lab=vdd}
T {dummy: same load on q as bb's inverter puts on qn} 8150 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8060 660 0 0 {name=Modn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8080 630 0 1 {name=l349 lab=q_dummy}
C {lab_pin.sym} 8040 660 0 0 {name=l350 lab=q}
C {lab_pin.sym} 8080 690 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 8080 660 0 1 {name=l352 lab=vss}
T {dummy: same load on q as bb's inverter puts on qn} 8150 640 0 0 0.2 0.2 {}
T {wire load on rn} 8020 800 0 0 0.3 0.3 {}
C {capa.sym} 8080 900 0 0 {name=cw_rn m=1 value=2f}
C {lab_pin.sym} 8080 870 0 1 {name=l353 lab=rn}
C {lab_pin.sym} 8080 930 0 1 {name=l354 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 8150 880 0 0 0.2 0.2 {}
T {wire load on fn} 8020 1040 0 0 0.3 0.3 {}
C {capa.sym} 8080 1140 0 0 {name=cw_fn m=1 value=2f}
C {lab_pin.sym} 8080 1110 0 1 {name=l355 lab=fn}
C {lab_pin.sym} 8080 1170 0 1 {name=l356 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 8150 1120 0 0 0.2 0.2 {}
T {wire load on x1} 8640 0 0 0 0.3 0.3 {}
C {capa.sym} 8700 100 0 0 {name=cw_x1 m=1 value=6f}
C {lab_pin.sym} 8700 70 0 1 {name=l357 lab=x1}
C {lab_pin.sym} 8700 130 0 1 {name=l358 lab=vss}
T {wire estimate: 3 fan-out x 2 fF} 8770 80 0 0 0.2 0.2 {}
T {wire load on x2} 8640 240 0 0 0.3 0.3 {}
C {capa.sym} 8700 340 0 0 {name=cw_x2 m=1 value=6f}
C {lab_pin.sym} 8700 310 0 1 {name=l359 lab=x2}
C {lab_pin.sym} 8700 370 0 1 {name=l360 lab=vss}
T {wire estimate: 3 fan-out x 2 fF} 8770 320 0 0 0.2 0.2 {}
T {wire load on x3} 8640 480 0 0 0.3 0.3 {}
C {capa.sym} 8700 580 0 0 {name=cw_x3 m=1 value=2f}
C {lab_pin.sym} 8700 550 0 1 {name=l361 lab=x3}
C {lab_pin.sym} 8700 610 0 1 {name=l362 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 8770 560 0 0 0.2 0.2 {}
T {wire load on y1} 8640 720 0 0 0.3 0.3 {}
C {capa.sym} 8700 820 0 0 {name=cw_y1 m=1 value=6f}
C {lab_pin.sym} 8700 790 0 1 {name=l363 lab=y1}
C {lab_pin.sym} 8700 850 0 1 {name=l364 lab=vss}
T {wire estimate: 3 fan-out x 2 fF} 8770 800 0 0 0.2 0.2 {}
T {wire load on y2} 8640 960 0 0 0.3 0.3 {}
C {capa.sym} 8700 1060 0 0 {name=cw_y2 m=1 value=6f}
C {lab_pin.sym} 8700 1030 0 1 {name=l365 lab=y2}
C {lab_pin.sym} 8700 1090 0 1 {name=l366 lab=vss}
T {wire estimate: 3 fan-out x 2 fF} 8770 1040 0 0 0.2 0.2 {}
T {wire load on y3} 8640 1200 0 0 0.3 0.3 {}
C {capa.sym} 8700 1300 0 0 {name=cw_y3 m=1 value=2f}
C {lab_pin.sym} 8700 1270 0 1 {name=l367 lab=y3}
C {lab_pin.sym} 8700 1330 0 1 {name=l368 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 8770 1280 0 0 0.2 0.2 {}
T {wire load on ua} 9260 0 0 0 0.3 0.3 {}
C {capa.sym} 9320 100 0 0 {name=cw_ua m=1 value=4f}
C {lab_pin.sym} 9320 70 0 1 {name=l369 lab=ua}
C {lab_pin.sym} 9320 130 0 1 {name=l370 lab=vss}
T {wire estimate: 2 fan-out x 2 fF} 9390 80 0 0 0.2 0.2 {}
T {wire load on da} 9260 240 0 0 0.3 0.3 {}
C {capa.sym} 9320 340 0 0 {name=cw_da m=1 value=4f}
C {lab_pin.sym} 9320 310 0 1 {name=l371 lab=da}
C {lab_pin.sym} 9320 370 0 1 {name=l372 lab=vss}
T {wire estimate: 2 fan-out x 2 fF} 9390 320 0 0 0.2 0.2 {}
T {wire load on rg} 9260 480 0 0 0.3 0.3 {}
C {capa.sym} 9320 580 0 0 {name=cw_rg m=1 value=2f}
C {lab_pin.sym} 9320 550 0 1 {name=l373 lab=rg}
C {lab_pin.sym} 9320 610 0 1 {name=l374 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 9390 560 0 0 0.2 0.2 {}
T {wire load on rd1} 9260 720 0 0 0.3 0.3 {}
C {capa.sym} 9320 820 0 0 {name=cw_rd1 m=1 value=2f}
C {lab_pin.sym} 9320 790 0 1 {name=l375 lab=rd1}
C {lab_pin.sym} 9320 850 0 1 {name=l376 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 9390 800 0 0 0.2 0.2 {}
T {wire load on rd2} 9260 960 0 0 0.3 0.3 {}
C {capa.sym} 9320 1060 0 0 {name=cw_rd2 m=1 value=2f}
C {lab_pin.sym} 9320 1030 0 1 {name=l377 lab=rd2}
C {lab_pin.sym} 9320 1090 0 1 {name=l378 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 9390 1040 0 0 0.2 0.2 {}
T {wire load on rd3} 9260 1200 0 0 0.3 0.3 {}
C {capa.sym} 9320 1300 0 0 {name=cw_rd3 m=1 value=2f}
C {lab_pin.sym} 9320 1270 0 1 {name=l379 lab=rd3}
C {lab_pin.sym} 9320 1330 0 1 {name=l380 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 9390 1280 0 0 0.2 0.2 {}
T {wire load on rs} 9880 0 0 0 0.3 0.3 {}
C {capa.sym} 9940 100 0 0 {name=cw_rs m=1 value=8f}
C {lab_pin.sym} 9940 70 0 1 {name=l381 lab=rs}
C {lab_pin.sym} 9940 130 0 1 {name=l382 lab=vss}
T {wire estimate: 4 fan-out x 2 fF} 10010 80 0 0 0.2 0.2 {}
T {wire load on ra} 9880 240 0 0 0.3 0.3 {}
C {capa.sym} 9940 340 0 0 {name=cw_ra m=1 value=2f}
C {lab_pin.sym} 9940 310 0 1 {name=l383 lab=ra}
C {lab_pin.sym} 9940 370 0 1 {name=l384 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 10010 320 0 0 0.2 0.2 {}
T {wire load on rb} 9880 480 0 0 0.3 0.3 {}
C {capa.sym} 9940 580 0 0 {name=cw_rb m=1 value=2f}
C {lab_pin.sym} 9940 550 0 1 {name=l385 lab=rb}
C {lab_pin.sym} 9940 610 0 1 {name=l386 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 10010 560 0 0 0.2 0.2 {}
T {wire load on oa} 9880 720 0 0 0.3 0.3 {}
C {capa.sym} 9940 820 0 0 {name=cw_oa m=1 value=6f}
C {lab_pin.sym} 9940 790 0 1 {name=l387 lab=oa}
C {lab_pin.sym} 9940 850 0 1 {name=l388 lab=vss}
T {wire estimate: 3 fan-out x 2 fF} 10010 800 0 0 0.2 0.2 {}
T {wire load on ob} 9880 960 0 0 0.3 0.3 {}
C {capa.sym} 9940 1060 0 0 {name=cw_ob m=1 value=6f}
C {lab_pin.sym} 9940 1030 0 1 {name=l389 lab=ob}
C {lab_pin.sym} 9940 1090 0 1 {name=l390 lab=vss}
T {wire estimate: 3 fan-out x 2 fF} 10010 1040 0 0 0.2 0.2 {}
T {wire load on ga} 9880 1200 0 0 0.3 0.3 {}
C {capa.sym} 9940 1300 0 0 {name=cw_ga m=1 value=2f}
C {lab_pin.sym} 9940 1270 0 1 {name=l391 lab=ga}
C {lab_pin.sym} 9940 1330 0 1 {name=l392 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 10010 1280 0 0 0.2 0.2 {}
T {wire load on gb} 10500 0 0 0 0.3 0.3 {}
C {capa.sym} 10560 100 0 0 {name=cw_gb m=1 value=2f}
C {lab_pin.sym} 10560 70 0 1 {name=l393 lab=gb}
C {lab_pin.sym} 10560 130 0 1 {name=l394 lab=vss}
T {wire estimate: 1 fan-out x 2 fF} 10630 80 0 0 0.2 0.2 {}
T {wire load on q} 10500 240 0 0 0.3 0.3 {}
C {capa.sym} 10560 340 0 0 {name=cw_q m=1 value=4f}
C {lab_pin.sym} 10560 310 0 1 {name=l395 lab=q}
C {lab_pin.sym} 10560 370 0 1 {name=l396 lab=vss}
T {wire estimate: 2 fan-out x 2 fF} 10630 320 0 0 0.2 0.2 {}
T {wire load on qn} 10500 480 0 0 0.3 0.3 {}
C {capa.sym} 10560 580 0 0 {name=cw_qn m=1 value=4f}
C {lab_pin.sym} 10560 550 0 1 {name=l397 lab=qn}
C {lab_pin.sym} 10560 610 0 1 {name=l398 lab=vss}
T {wire estimate: 2 fan-out x 2 fF} 10630 560 0 0 0.2 0.2 {}
