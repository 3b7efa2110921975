v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -370 0 0 {name=p1 lab=up}
C {ipin.sym} -360 -340 0 0 {name=p2 lab=upb}
C {ipin.sym} -360 -310 0 0 {name=p3 lab=dn}
C {ipin.sym} -360 -280 0 0 {name=p4 lab=dnb}
C {iopin.sym} -360 -250 0 0 {name=p5 lab=vc}
C {iopin.sym} -360 -220 0 0 {name=p6 lab=icp}
C {ipin.sym} -360 -190 0 0 {name=p7 lab=r0}
C {ipin.sym} -360 -160 0 0 {name=p8 lab=r1}
C {ipin.sym} -360 -130 0 0 {name=p9 lab=en}
C {iopin.sym} -360 -100 0 0 {name=p10 lab=vdd}
C {iopin.sym} -360 -70 0 0 {name=p11 lab=vss}
T {Control logic: enb = !en, e0 = en & r0, e1 = en & r1 (static, minimum devices)} 140 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {MNI0: inverter, minimum: static control} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MPI0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=enb}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vdd}
T {MPI0: inverter, 2x N for the weaker PMOS} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=MPA0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=e0b}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=vdd}
T {MPA0: NAND pull-up, minimum} 980 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=MPB0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=r0}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=e0b}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vdd}
T {MPB0: NAND pull-up, minimum} 1400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=MNA0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l17 lab=e0b}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1900 130 0 1 {name=l19 lab=x0}
C {lab_pin.sym} 1900 100 0 1 {name=l20 lab=vss}
T {MNA0: NAND series pull-down, 2x W for the stack} 1820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MNB0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=x0}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=r0}
C {lab_pin.sym} 2320 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=vss}
T {MNB0: NAND series pull-down, 2x W for the stack} 2240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MNJ0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l25 lab=e0}
C {lab_pin.sym} 180 360 0 0 {name=l26 lab=e0b}
C {lab_pin.sym} 220 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=l28 lab=vss}
T {MNJ0: inverter, minimum} 140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 360 0 0 {name=MPJ0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 600 360 0 0 {name=l30 lab=e0b}
C {lab_pin.sym} 640 390 0 1 {name=l31 lab=e0}
C {lab_pin.sym} 640 360 0 1 {name=l32 lab=vdd}
T {MPJ0: inverter, minimum} 560 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=MPA1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 360 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1060 390 0 1 {name=l35 lab=e1b}
C {lab_pin.sym} 1060 360 0 1 {name=l36 lab=vdd}
T {MPA1: NAND pull-up, minimum} 980 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 360 0 0 {name=MPB1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 330 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1440 360 0 0 {name=l38 lab=r1}
C {lab_pin.sym} 1480 390 0 1 {name=l39 lab=e1b}
C {lab_pin.sym} 1480 360 0 1 {name=l40 lab=vdd}
T {MPB1: NAND pull-up, minimum} 1400 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 360 0 0 {name=MNA1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 330 0 1 {name=l41 lab=e1b}
C {lab_pin.sym} 1860 360 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1900 390 0 1 {name=l43 lab=x1}
C {lab_pin.sym} 1900 360 0 1 {name=l44 lab=vss}
T {MNA1: NAND series pull-down, 2x W for the stack} 1820 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 360 0 0 {name=MNB1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 330 0 1 {name=l45 lab=x1}
C {lab_pin.sym} 2280 360 0 0 {name=l46 lab=r1}
C {lab_pin.sym} 2320 390 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2320 360 0 1 {name=l48 lab=vss}
T {MNB1: NAND series pull-down, 2x W for the stack} 2240 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MNJ1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l49 lab=e1}
C {lab_pin.sym} 180 620 0 0 {name=l50 lab=e1b}
C {lab_pin.sym} 220 650 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 620 0 1 {name=l52 lab=vss}
T {MNJ1: inverter, minimum} 140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 620 0 0 {name=MPJ1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 590 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 600 620 0 0 {name=l54 lab=e1b}
C {lab_pin.sym} 640 650 0 1 {name=l55 lab=e1}
C {lab_pin.sym} 640 620 0 1 {name=l56 lab=vdd}
T {MPJ1: inverter, minimum} 560 670 0 0 0.2 0.2 {}
T {Bias: icp is the NMOS gate line vbn (self-cascode diode); vbp from one NMOS unit; vcp from a long-L PMOS diode} 140 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MNRB W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l57 lab=nrb}
C {lab_pin.sym} 180 880 0 0 {name=l58 lab=icp}
C {lab_pin.sym} 220 910 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 220 880 0 1 {name=l60 lab=vss}
T {MNRB: reference, bottom: L = 2 um (13x min) for matching and flicker; W/L 0.5 keeps icp near 0.7 V} 140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=MNRE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 850 0 1 {name=l61 lab=nre}
C {lab_pin.sym} 600 880 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 640 910 0 1 {name=l63 lab=nrb}
C {lab_pin.sym} 640 880 0 1 {name=l64 lab=vss}
T {MNRE: always-on copy of the units' enable switch, for matching} 560 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 880 0 0 {name=MNRT W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l65 lab=icp}
C {lab_pin.sym} 1020 880 0 0 {name=l66 lab=icp}
C {lab_pin.sym} 1060 910 0 1 {name=l67 lab=nre}
C {lab_pin.sym} 1060 880 0 1 {name=l68 lab=vss}
T {MNRT: reference, top: lvt at 8x the bottom's W/L, so the bottom sits at Vds ~0.16 V (self-cascode)} 980 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 880 0 0 {name=MNPB W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 850 0 1 {name=l69 lab=npb}
C {lab_pin.sym} 1440 880 0 0 {name=l70 lab=icp}
C {lab_pin.sym} 1480 910 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1480 880 0 1 {name=l72 lab=vss}
T {MNPB: one unit, sinks 1.17 uA from the PMOS reference} 1400 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 880 0 0 {name=MNPE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 850 0 1 {name=l73 lab=npe}
C {lab_pin.sym} 1860 880 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1900 910 0 1 {name=l75 lab=npb}
C {lab_pin.sym} 1900 880 0 1 {name=l76 lab=vss}
T {MNPE: always-on switch copy} 1820 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 880 0 0 {name=MNPT W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 850 0 1 {name=l77 lab=vbp}
C {lab_pin.sym} 2280 880 0 0 {name=l78 lab=icp}
C {lab_pin.sym} 2320 910 0 1 {name=l79 lab=npe}
C {lab_pin.sym} 2320 880 0 1 {name=l80 lab=vss}
T {MNPT: its top; drain near 0.7 V as in the reference, so Vds match} 2240 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=MPRS W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 180 1140 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 220 1170 0 1 {name=l83 lab=prm}
C {lab_pin.sym} 220 1140 0 1 {name=l84 lab=vdd}
T {MPRS: PMOS reference source, same unit as the UP sources; gate tied to the cascode drain (wide swing)} 140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1140 0 0 {name=MPRE W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1110 0 1 {name=l85 lab=prm}
C {lab_pin.sym} 600 1140 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 640 1170 0 1 {name=l87 lab=pre}
C {lab_pin.sym} 640 1140 0 1 {name=l88 lab=vdd}
T {MPRE: always-on copy of the units' enable switch, for matching} 560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1140 0 0 {name=MPRC W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l89 lab=pre}
C {lab_pin.sym} 1020 1140 0 0 {name=l90 lab=vcp}
C {lab_pin.sym} 1060 1170 0 1 {name=l91 lab=vbp}
C {lab_pin.sym} 1060 1140 0 1 {name=l92 lab=vdd}
T {MPRC: PMOS reference cascode, same unit as the UP cascodes} 980 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1140 0 0 {name=MNCB W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1110 0 1 {name=l93 lab=ncb}
C {lab_pin.sym} 1440 1140 0 0 {name=l94 lab=icp}
C {lab_pin.sym} 1480 1170 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1480 1140 0 1 {name=l96 lab=vss}
T {MNCB: one unit for the cascode gate generator} 1400 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1140 0 0 {name=MNCE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1110 0 1 {name=l97 lab=nce}
C {lab_pin.sym} 1860 1140 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1900 1170 0 1 {name=l99 lab=ncb}
C {lab_pin.sym} 1900 1140 0 1 {name=l100 lab=vss}
T {MNCE: always-on switch copy} 1820 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1140 0 0 {name=MNCT W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1110 0 1 {name=l101 lab=vcp}
C {lab_pin.sym} 2280 1140 0 0 {name=l102 lab=icp}
C {lab_pin.sym} 2320 1170 0 1 {name=l103 lab=nce}
C {lab_pin.sym} 2320 1140 0 1 {name=l104 lab=vss}
T {MNCT: its top} 2240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPCG W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 180 1400 0 0 {name=l106 lab=vcp}
C {lab_pin.sym} 220 1430 0 1 {name=l107 lab=vcp}
C {lab_pin.sym} 220 1400 0 1 {name=l108 lab=vdd}
T {MPCG: cascode gate diode, W/L 0.21: the sources keep 0.24-0.34 V and the cascodes stay saturated up to ps ~1.2 V at ss (at L 4 um the UP pulse lost charge above vc 0.95 V)} 140 1450 0 0 0.2 0.2 {}
T {UP sources: 6 + 1 (r0) + 2 (r1) units, each source + cascode + series enable switch, steered to vc or dump} 140 1570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1660 0 0 {name=MPS6 W=4 L=2 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 180 1660 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 220 1690 0 1 {name=l111 lab=pa6}
C {lab_pin.sym} 220 1660 0 1 {name=l112 lab=vdd}
T {MPS6: 6 unit(s) 4/2 um: L 13x min for flicker and matching; Vsd ~0.4 V} 140 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1660 0 0 {name=MPE6 W=1 L=0.5 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1630 0 1 {name=l113 lab=pa6}
C {lab_pin.sym} 600 1660 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 640 1690 0 1 {name=l115 lab=pe6}
C {lab_pin.sym} 640 1660 0 1 {name=l116 lab=vdd}
T {MPE6: enable switch between source and cascode: Vsg ~1.3 V when on (drop ~10 mV); L 0.5 um: off leakage 1 pA, not 1.7 nA/um as at L 0.15 (ss, 125 C)} 560 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1660 0 0 {name=MPC6 W=4 L=0.5 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 1 {name=l117 lab=pe6}
C {lab_pin.sym} 1020 1660 0 0 {name=l118 lab=vcp}
C {lab_pin.sym} 1060 1690 0 1 {name=l119 lab=ps}
C {lab_pin.sym} 1060 1660 0 1 {name=l120 lab=vdd}
T {MPC6: cascode, 4/0.5 um per unit: UP stays within 1 % up to ~0.4 V below vdd (ss)} 980 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1660 0 0 {name=MPS1 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1630 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1440 1660 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 1480 1690 0 1 {name=l123 lab=pa1}
C {lab_pin.sym} 1480 1660 0 1 {name=l124 lab=vdd}
T {MPS1: 1 unit(s) 4/2 um: L 13x min for flicker and matching; Vsd ~0.4 V} 1400 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1660 0 0 {name=MPE1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1630 0 1 {name=l125 lab=pa1}
C {lab_pin.sym} 1860 1660 0 0 {name=l126 lab=e0b}
C {lab_pin.sym} 1900 1690 0 1 {name=l127 lab=pe1}
C {lab_pin.sym} 1900 1660 0 1 {name=l128 lab=vdd}
T {MPE1: enable switch between source and cascode: Vsg ~1.3 V when on (drop ~10 mV); L 0.5 um: off leakage 1 pA, not 1.7 nA/um as at L 0.15 (ss, 125 C)} 1820 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1660 0 0 {name=MPC1 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1630 0 1 {name=l129 lab=pe1}
C {lab_pin.sym} 2280 1660 0 0 {name=l130 lab=vcp}
C {lab_pin.sym} 2320 1690 0 1 {name=l131 lab=ps}
C {lab_pin.sym} 2320 1660 0 1 {name=l132 lab=vdd}
T {MPC1: cascode, 4/0.5 um per unit: UP stays within 1 % up to ~0.4 V below vdd (ss)} 2240 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=MPS2 W=4 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1890 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 180 1920 0 0 {name=l134 lab=vbp}
C {lab_pin.sym} 220 1950 0 1 {name=l135 lab=pa2}
C {lab_pin.sym} 220 1920 0 1 {name=l136 lab=vdd}
T {MPS2: 2 unit(s) 4/2 um: L 13x min for flicker and matching; Vsd ~0.4 V} 140 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1920 0 0 {name=MPE2 W=1 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1890 0 1 {name=l137 lab=pa2}
C {lab_pin.sym} 600 1920 0 0 {name=l138 lab=e1b}
C {lab_pin.sym} 640 1950 0 1 {name=l139 lab=pe2}
C {lab_pin.sym} 640 1920 0 1 {name=l140 lab=vdd}
T {MPE2: enable switch between source and cascode: Vsg ~1.3 V when on (drop ~10 mV); L 0.5 um: off leakage 1 pA, not 1.7 nA/um as at L 0.15 (ss, 125 C)} 560 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1920 0 0 {name=MPC2 W=4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 1 {name=l141 lab=pe2}
C {lab_pin.sym} 1020 1920 0 0 {name=l142 lab=vcp}
C {lab_pin.sym} 1060 1950 0 1 {name=l143 lab=ps}
C {lab_pin.sym} 1060 1920 0 1 {name=l144 lab=vdd}
T {MPC2: cascode, 4/0.5 um per unit: UP stays within 1 % up to ~0.4 V below vdd (ss)} 980 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1920 0 0 {name=MPU W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1890 0 1 {name=l145 lab=ps}
C {lab_pin.sym} 1440 1920 0 0 {name=l146 lab=gu}
C {lab_pin.sym} 1480 1950 0 1 {name=l147 lab=vc}
C {lab_pin.sym} 1480 1920 0 1 {name=l148 lab=vdd}
T {MPU: steers UP to vc when gu = 0 (up = 1); lvt (L 0.35 um, the kit minimum) so ps is ~0.82 V at vc 0.45 V; small for little charge} 1400 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1920 0 0 {name=MPUD W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1890 0 1 {name=l149 lab=ps}
C {lab_pin.sym} 1860 1920 0 0 {name=l150 lab=gud}
C {lab_pin.sym} 1900 1950 0 1 {name=l151 lab=dump}
C {lab_pin.sym} 1900 1920 0 1 {name=l152 lab=vdd}
T {MPUD: steers UP to dump when gud = 0 (up = 0); equal to MPU so ps does not move} 1820 1970 0 0 0.2 0.2 {}
T {DN sinks: 6 + 1 (r0) + 2 (r1) self-cascode units with series enable switches, steered to vc or dump} 140 2090 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2180 0 0 {name=MNS6B W=1 L=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2150 0 1 {name=l153 lab=na6}
C {lab_pin.sym} 180 2180 0 0 {name=l154 lab=icp}
C {lab_pin.sym} 220 2210 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 220 2180 0 1 {name=l156 lab=vss}
T {MNS6B: 6 unit(s), bottom, as the reference} 140 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2180 0 0 {name=MNE6 W=1 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2150 0 1 {name=l157 lab=ne6}
C {lab_pin.sym} 600 2180 0 0 {name=l158 lab=en}
C {lab_pin.sym} 640 2210 0 1 {name=l159 lab=na6}
C {lab_pin.sym} 640 2180 0 1 {name=l160 lab=vss}
T {MNE6: enable switch inside the self-cascode (as in the reference); off: top's source floats, no vc leakage} 560 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2180 0 0 {name=MNS6T W=2 L=0.5 nf=1 mult=6 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2150 0 1 {name=l161 lab=ns}
C {lab_pin.sym} 1020 2180 0 0 {name=l162 lab=icp}
C {lab_pin.sym} 1060 2210 0 1 {name=l163 lab=ne6}
C {lab_pin.sym} 1060 2180 0 1 {name=l164 lab=vss}
T {MNS6T: top, lvt, as the reference: flat from ~0.3 V up} 980 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2180 0 0 {name=MNS1B W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2150 0 1 {name=l165 lab=na1}
C {lab_pin.sym} 1440 2180 0 0 {name=l166 lab=icp}
C {lab_pin.sym} 1480 2210 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1480 2180 0 1 {name=l168 lab=vss}
T {MNS1B: 1 unit(s), bottom, as the reference} 1400 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2180 0 0 {name=MNE1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2150 0 1 {name=l169 lab=ne1}
C {lab_pin.sym} 1860 2180 0 0 {name=l170 lab=e0}
C {lab_pin.sym} 1900 2210 0 1 {name=l171 lab=na1}
C {lab_pin.sym} 1900 2180 0 1 {name=l172 lab=vss}
T {MNE1: enable switch inside the self-cascode (as in the reference); off: top's source floats, no vc leakage} 1820 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 2180 0 0 {name=MNS1T W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 2150 0 1 {name=l173 lab=ns}
C {lab_pin.sym} 2280 2180 0 0 {name=l174 lab=icp}
C {lab_pin.sym} 2320 2210 0 1 {name=l175 lab=ne1}
C {lab_pin.sym} 2320 2180 0 1 {name=l176 lab=vss}
T {MNS1T: top, lvt, as the reference: flat from ~0.3 V up} 2240 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2440 0 0 {name=MNS2B W=1 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2410 0 1 {name=l177 lab=na2}
C {lab_pin.sym} 180 2440 0 0 {name=l178 lab=icp}
C {lab_pin.sym} 220 2470 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 220 2440 0 1 {name=l180 lab=vss}
T {MNS2B: 2 unit(s), bottom, as the reference} 140 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2440 0 0 {name=MNE2 W=1 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2410 0 1 {name=l181 lab=ne2}
C {lab_pin.sym} 600 2440 0 0 {name=l182 lab=e1}
C {lab_pin.sym} 640 2470 0 1 {name=l183 lab=na2}
C {lab_pin.sym} 640 2440 0 1 {name=l184 lab=vss}
T {MNE2: enable switch inside the self-cascode (as in the reference); off: top's source floats, no vc leakage} 560 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2440 0 0 {name=MNS2T W=2 L=0.5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2410 0 1 {name=l185 lab=ns}
C {lab_pin.sym} 1020 2440 0 0 {name=l186 lab=icp}
C {lab_pin.sym} 1060 2470 0 1 {name=l187 lab=ne2}
C {lab_pin.sym} 1060 2440 0 1 {name=l188 lab=vss}
T {MNS2T: top, lvt, as the reference: flat from ~0.3 V up} 980 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2440 0 0 {name=MND W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2410 0 1 {name=l189 lab=vc}
C {lab_pin.sym} 1440 2440 0 0 {name=l190 lab=gd}
C {lab_pin.sym} 1480 2470 0 1 {name=l191 lab=ns}
C {lab_pin.sym} 1480 2440 0 1 {name=l192 lab=vss}
T {MND: steers DN to vc when gd = 1 (dn = 1); small for little charge} 1400 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2440 0 0 {name=MNDD W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2410 0 1 {name=l193 lab=dump}
C {lab_pin.sym} 1860 2440 0 0 {name=l194 lab=gdd}
C {lab_pin.sym} 1900 2470 0 1 {name=l195 lab=ns}
C {lab_pin.sym} 1900 2440 0 1 {name=l196 lab=vss}
T {MNDD: steers DN to dump when gdd = 1 (dn = 0); equal to MND} 1820 2490 0 0 0.2 0.2 {}
T {Dump buffer: NMOS-input and PMOS-input 5T OTAs in parallel, unity gain, each tail ~12 uA > Icp (N = 32)} 140 2610 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2700 0 0 {name=MOTN W=1 L=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=l197 lab=otn}
C {lab_pin.sym} 180 2700 0 0 {name=l198 lab=icp}
C {lab_pin.sym} 220 2730 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 220 2700 0 1 {name=l200 lab=vss}
T {MOTN: N-OTA tail, ~12 uA: plain bottom devices on vbn, low Vds(sat) for the input range} 140 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 2700 0 0 {name=MON1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2670 0 1 {name=l201 lab=oan}
C {lab_pin.sym} 600 2700 0 0 {name=l202 lab=vc}
C {lab_pin.sym} 640 2730 0 1 {name=l203 lab=otn}
C {lab_pin.sym} 640 2700 0 1 {name=l204 lab=vss}
T {MON1: N-OTA input, lvt 4/1: takes its tail from vc ~0.6 V up} 560 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2700 0 0 {name=MON2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 1 {name=l205 lab=dump}
C {lab_pin.sym} 1020 2700 0 0 {name=l206 lab=dump}
C {lab_pin.sym} 1060 2730 0 1 {name=l207 lab=otn}
C {lab_pin.sym} 1060 2700 0 1 {name=l208 lab=vss}
T {MON2: N-OTA input, output side, tied to dump} 980 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2700 0 0 {name=MOLN1 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2670 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1440 2700 0 0 {name=l210 lab=oan}
C {lab_pin.sym} 1480 2730 0 1 {name=l211 lab=oan}
C {lab_pin.sym} 1480 2700 0 1 {name=l212 lab=vdd}
T {MOLN1: N-OTA mirror load, lvt so the input device stays saturated at vc 1.25 V} 1400 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2700 0 0 {name=MOLN2 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 2670 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1860 2700 0 0 {name=l214 lab=oan}
C {lab_pin.sym} 1900 2730 0 1 {name=l215 lab=dump}
C {lab_pin.sym} 1900 2700 0 1 {name=l216 lab=vdd}
T {MOLN2: N-OTA mirror load, output} 1820 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2700 0 0 {name=MOTP W=4 L=2 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2670 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2280 2700 0 0 {name=l218 lab=vbp}
C {lab_pin.sym} 2320 2730 0 1 {name=l219 lab=otp}
C {lab_pin.sym} 2320 2700 0 1 {name=l220 lab=vdd}
T {MOTP: P-OTA tail, ~12 uA: 10 PMOS source units on vbp} 2240 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2960 0 0 {name=MOP1 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2930 0 1 {name=l221 lab=otp}
C {lab_pin.sym} 180 2960 0 0 {name=l222 lab=vc}
C {lab_pin.sym} 220 2990 0 1 {name=l223 lab=oap}
C {lab_pin.sym} 220 2960 0 1 {name=l224 lab=vdd}
T {MOP1: P-OTA input, lvt 8/1: takes its tail up to vc ~1.1 V} 140 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2960 0 0 {name=MOP2 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2930 0 1 {name=l225 lab=otp}
C {lab_pin.sym} 600 2960 0 0 {name=l226 lab=dump}
C {lab_pin.sym} 640 2990 0 1 {name=l227 lab=dump}
C {lab_pin.sym} 640 2960 0 1 {name=l228 lab=vdd}
T {MOP2: P-OTA input, output side} 560 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2960 0 0 {name=MOLP1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2930 0 1 {name=l229 lab=oap}
C {lab_pin.sym} 1020 2960 0 0 {name=l230 lab=oap}
C {lab_pin.sym} 1060 2990 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1060 2960 0 1 {name=l232 lab=vss}
T {MOLP1: P-OTA mirror load} 980 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2960 0 0 {name=MOLP2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2930 0 1 {name=l233 lab=dump}
C {lab_pin.sym} 1440 2960 0 0 {name=l234 lab=oap}
C {lab_pin.sym} 1480 2990 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1480 2960 0 1 {name=l236 lab=vss}
T {MOLP2: P-OTA mirror load, output} 1400 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 2960 0 0 {name=CD model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 2930 0 1 {name=l237 lab=dump}
C {lab_pin.sym} 1880 2990 0 1 {name=l238 lab=vss}
T {CD: dump compensation, 8 x 8 um MIM (~0.15 pF): a 9 uA step settles in ~3 ns without ringing} 1820 3010 0 0 0.2 0.2 {}
T {Estimated wire loads of the internal nets (2 fF per fan-out)} 140 3130 0 0 0.3 0.3 {}
C {capa.sym} 200 3220 0 0 {name=cw_icp m=1 value=16f lvs_ignore=open}
C {lab_pin.sym} 200 3190 0 1 {name=l239 lab=icp}
C {lab_pin.sym} 200 3250 0 1 {name=l240 lab=vss}
T {cw_icp: estimated wire load} 140 3270 0 0 0.2 0.2 {}
C {capa.sym} 620 3220 0 0 {name=cw_vbp m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 620 3190 0 1 {name=l241 lab=vbp}
C {lab_pin.sym} 620 3250 0 1 {name=l242 lab=vss}
T {cw_vbp: estimated wire load} 560 3270 0 0 0.2 0.2 {}
C {capa.sym} 1040 3220 0 0 {name=cw_vcp m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 1040 3190 0 1 {name=l243 lab=vcp}
C {lab_pin.sym} 1040 3250 0 1 {name=l244 lab=vss}
T {cw_vcp: estimated wire load} 980 3270 0 0 0.2 0.2 {}
C {capa.sym} 1460 3220 0 0 {name=cw_ps m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1460 3190 0 1 {name=l245 lab=ps}
C {lab_pin.sym} 1460 3250 0 1 {name=l246 lab=vss}
T {cw_ps: estimated wire load} 1400 3270 0 0 0.2 0.2 {}
C {capa.sym} 1880 3220 0 0 {name=cw_ns m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1880 3190 0 1 {name=l247 lab=ns}
C {lab_pin.sym} 1880 3250 0 1 {name=l248 lab=vss}
T {cw_ns: estimated wire load} 1820 3270 0 0 0.2 0.2 {}
C {capa.sym} 2300 3220 0 0 {name=cw_dump m=1 value=12f lvs_ignore=open}
C {lab_pin.sym} 2300 3190 0 1 {name=l249 lab=dump}
C {lab_pin.sym} 2300 3250 0 1 {name=l250 lab=vss}
T {cw_dump: estimated wire load} 2240 3270 0 0 0.2 0.2 {}
C {capa.sym} 200 3480 0 0 {name=cw_enb m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} 200 3450 0 1 {name=l251 lab=enb}
C {lab_pin.sym} 200 3510 0 1 {name=l252 lab=vss}
T {cw_enb: estimated wire load} 140 3530 0 0 0.2 0.2 {}
C {capa.sym} 620 3480 0 0 {name=cw_en m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 620 3450 0 1 {name=l253 lab=en}
C {lab_pin.sym} 620 3510 0 1 {name=l254 lab=vss}
T {cw_en: estimated wire load} 560 3530 0 0 0.2 0.2 {}
C {capa.sym} 1040 3480 0 0 {name=cw_e0 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1040 3450 0 1 {name=l255 lab=e0}
C {lab_pin.sym} 1040 3510 0 1 {name=l256 lab=vss}
T {cw_e0: estimated wire load} 980 3530 0 0 0.2 0.2 {}
C {capa.sym} 1460 3480 0 0 {name=cw_e0b m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 1460 3450 0 1 {name=l257 lab=e0b}
C {lab_pin.sym} 1460 3510 0 1 {name=l258 lab=vss}
T {cw_e0b: estimated wire load} 1400 3530 0 0 0.2 0.2 {}
C {capa.sym} 1880 3480 0 0 {name=cw_e1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1880 3450 0 1 {name=l259 lab=e1}
C {lab_pin.sym} 1880 3510 0 1 {name=l260 lab=vss}
T {cw_e1: estimated wire load} 1820 3530 0 0 0.2 0.2 {}
C {capa.sym} 2300 3480 0 0 {name=cw_e1b m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 2300 3450 0 1 {name=l261 lab=e1b}
C {lab_pin.sym} 2300 3510 0 1 {name=l262 lab=vss}
T {cw_e1b: estimated wire load} 2240 3530 0 0 0.2 0.2 {}
T {cp: cascoded current-steering charge pump, Icp = (6 + r0 + 2 r1) x I(icp); I(icp) from the bias cell's pump DAC, 0.5-1.5 uA (1.17 uA on the pump's benches).} -400 -510 0 0 0.3 0.3 {}
T {UP: PMOS wide-swing cascode units steered between vc and dump; DN: NMOS self-cascode units (nfet below, lvt above).} -400 -480 0 0 0.3 0.3 {}
T {dump is held at vc by two parallel 5-transistor OTAs in unity gain (NMOS-lvt and PMOS-lvt inputs: 0.45-1.25 V).} -400 -450 0 0 0.3 0.3 {}
T {en = 0 opens every unit's enable switch (inside its cascode): no current, vc left floating. Ratio r1r0: 00 -> 6, 01 -> 7, 10 -> 8 units.} -400 -420 0 0 0.3 0.3 {}
T {Switch gate drivers: each steering gate is redriven by its own minimum inverter (up -> gu, upb -> gud, dnb -> gd, dn -> gdd).} 140 3620 0 0 0.3 0.3 {}
T {The NMOS pair steers only in the top ~0.4 V of its gates' swing, which the PFD's outputs cross slowly: both were off together at each edge and ns sagged.} 140 3650 0 0 0.3 0.3 {}
T {Driven straight from the PFD the pump left up to 0.64 fC a period at zero phase error (vc 0.65-1.05 V, tt, ss, ff); redriven, at most 0.08 fC (cp_tb).} 140 3680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3740 0 0 {name=MPGU W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3710 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 180 3740 0 0 {name=l264 lab=up}
C {lab_pin.sym} 220 3770 0 1 {name=l265 lab=gu}
C {lab_pin.sym} 220 3740 0 1 {name=l266 lab=vdd}
T {MPGU: gu = !up, minimum inverter: MPU's gate reaches the rail without the PFD output's overshoot and tail} 140 3790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3740 0 0 {name=MNGU W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3710 0 1 {name=l267 lab=gu}
C {lab_pin.sym} 600 3740 0 0 {name=l268 lab=up}
C {lab_pin.sym} 640 3770 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 640 3740 0 1 {name=l270 lab=vss}
T {MNGU: its pull-down, minimum} 560 3790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3740 0 0 {name=MPGUD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3710 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1020 3740 0 0 {name=l272 lab=upb}
C {lab_pin.sym} 1060 3770 0 1 {name=l273 lab=gud}
C {lab_pin.sym} 1060 3740 0 1 {name=l274 lab=vdd}
T {MPGUD: gud = !upb, the same inverter as for MPU, so the pair's edges mirror} 980 3790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3740 0 0 {name=MNGUD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3710 0 1 {name=l275 lab=gud}
C {lab_pin.sym} 1440 3740 0 0 {name=l276 lab=upb}
C {lab_pin.sym} 1480 3770 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 1480 3740 0 1 {name=l278 lab=vss}
T {MNGUD: its pull-down, minimum} 1400 3790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4000 0 0 {name=MPGD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3970 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 180 4000 0 0 {name=l280 lab=dnb}
C {lab_pin.sym} 220 4030 0 1 {name=l281 lab=gd}
C {lab_pin.sym} 220 4000 0 1 {name=l282 lab=vdd}
T {MPGD: gd = !dnb, minimum inverter: MND's gate reaches the rail without the PFD output's overshoot and tail} 140 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 4000 0 0 {name=MNGD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3970 0 1 {name=l283 lab=gd}
C {lab_pin.sym} 600 4000 0 0 {name=l284 lab=dnb}
C {lab_pin.sym} 640 4030 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 640 4000 0 1 {name=l286 lab=vss}
T {MNGD: its pull-down, minimum} 560 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 4000 0 0 {name=MPGDD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3970 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 1020 4000 0 0 {name=l288 lab=dn}
C {lab_pin.sym} 1060 4030 0 1 {name=l289 lab=gdd}
C {lab_pin.sym} 1060 4000 0 1 {name=l290 lab=vdd}
T {MPGDD: gdd = !dn, the same inverter as for MND, so the pair's edges mirror} 980 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 4000 0 0 {name=MNGDD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3970 0 1 {name=l291 lab=gdd}
C {lab_pin.sym} 1440 4000 0 0 {name=l292 lab=dn}
C {lab_pin.sym} 1480 4030 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 1480 4000 0 1 {name=l294 lab=vss}
T {MNGDD: its pull-down, minimum} 1400 4050 0 0 0.2 0.2 {}
C {capa.sym} 200 4260 0 0 {name=cw_gu m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 4230 0 1 {name=l295 lab=gu}
C {lab_pin.sym} 200 4290 0 1 {name=l296 lab=vss}
T {cw_gu: estimated wire load} 140 4310 0 0 0.2 0.2 {}
C {capa.sym} 620 4260 0 0 {name=cw_gud m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 620 4230 0 1 {name=l297 lab=gud}
C {lab_pin.sym} 620 4290 0 1 {name=l298 lab=vss}
T {cw_gud: estimated wire load} 560 4310 0 0 0.2 0.2 {}
C {capa.sym} 1040 4260 0 0 {name=cw_gd m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1040 4230 0 1 {name=l299 lab=gd}
C {lab_pin.sym} 1040 4290 0 1 {name=l300 lab=vss}
T {cw_gd: estimated wire load} 980 4310 0 0 0.2 0.2 {}
C {capa.sym} 1460 4260 0 0 {name=cw_gdd m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1460 4230 0 1 {name=l301 lab=gdd}
C {lab_pin.sym} 1460 4290 0 1 {name=l302 lab=vss}
T {cw_gdd: estimated wire load} 1400 4310 0 0 0.2 0.2 {}
