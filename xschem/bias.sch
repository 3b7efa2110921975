v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -220 0 0 {name=p1 lab=en}
C {opin.sym} -360 -190 0 0 {name=p2 lab=icp}
C {opin.sym} -360 -160 0 0 {name=p3 lab=issc}
C {opin.sym} -360 -130 0 0 {name=p4 lab=ibias}
C {ipin.sym} -360 -40 0 0 {name=p7 lab=t5}
C {ipin.sym} -360 -10 0 0 {name=p8 lab=t6}
C {ipin.sym} -360 20 0 0 {name=p9 lab=t7}
C {ipin.sym} -360 50 0 0 {name=p10 lab=t8}
C {ipin.sym} -360 80 0 0 {name=p11 lab=t9}
C {iopin.sym} -360 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -360 150 0 0 {name=p6 lab=vss}
T {Enable inverter} 140 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {MNI: minimum: static control} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=enb}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vdd}
T {MPI: minimum, 2x N} 560 150 0 0 0.2 0.2 {}
T {Core: MN1 diode, MN2 4x with the resistor, PMOS mirror MP1/MP2 (gate line vp)} 140 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l9 lab=vn}
C {lab_pin.sym} 180 360 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 220 390 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=l12 lab=vss}
T {MN1: W/L 1, L 2 um: moderate inversion at 5 uA, Vgs ~0.76 V} 140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=MN2 W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 330 0 1 {name=l13 lab=vp}
C {lab_pin.sym} 600 360 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 640 390 0 1 {name=l15 lab=nr}
C {lab_pin.sym} 640 360 0 1 {name=l16 lab=vss}
T {MN2: K = 4 copies of MN1: the Vgs difference, ~0.09 V, falls across R1 and sets ~5 uA per branch} 560 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 360 0 0 {name=R1 L=36.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 330 0 1 {name=l17 lab=nr}
C {lab_pin.sym} 1040 390 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1020 360 0 0 {name=l19 lab=vss}
T {R1: high-po 0.69 x 36.5 um, ~17 kOhm: length set at tt for 10.0 uA on ibias; 0.69 um wide, less edge spread than 0.35} 980 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 360 0 0 {name=MP1 W=2 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 330 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1440 360 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 1480 390 0 1 {name=l22 lab=vn}
C {lab_pin.sym} 1480 360 0 1 {name=l23 lab=vdd}
T {MP1: 4 units of 2/4 um: long L so the mirror ratio hardly depends on Vsd (vdd - vn vs. Vsg)} 1400 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 360 0 0 {name=MP2 W=2 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 330 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1860 360 0 0 {name=l25 lab=vp}
C {lab_pin.sym} 1900 390 0 1 {name=l26 lab=vp}
C {lab_pin.sym} 1900 360 0 1 {name=l27 lab=vdd}
T {MP2: diode, same 4 units: defines vp for every output} 1820 410 0 0 0.2 0.2 {}
T {Start-up (only while vn is low) and shut-down (en = 0)} 140 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=MSP1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 180 620 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 220 650 0 1 {name=l30 lab=sp1}
C {lab_pin.sym} 220 620 0 1 {name=l31 lab=vdd}
T {MSP1: weak pull-up, two in series (L 16 um total): ~0.7 uA, far weaker than MSN once vn is up} 140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 620 0 0 {name=MSP2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 590 0 1 {name=l32 lab=sp1}
C {lab_pin.sym} 600 620 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 640 650 0 1 {name=l34 lab=st}
C {lab_pin.sym} 640 620 0 1 {name=l35 lab=vdd}
T {MSP2: second of the weak pull-up pair (L 8 um is the kit's longest bin at ss)} 560 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 620 0 0 {name=MSN W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 590 0 1 {name=l36 lab=st}
C {lab_pin.sym} 1020 620 0 0 {name=l37 lab=vn}
C {lab_pin.sym} 1060 650 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1060 620 0 1 {name=l39 lab=vss}
T {MSN: senses vn: W/L 4 so st falls to ~0 V at every corner once the core runs (ff -40 C needs this)} 980 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 620 0 0 {name=MS W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 590 0 1 {name=l40 lab=vp}
C {lab_pin.sym} 1440 620 0 0 {name=l41 lab=st}
C {lab_pin.sym} 1480 650 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1480 620 0 1 {name=l43 lab=vss}
T {MS: kick device: st high pulls vp (1.3 pF of gates) down fast; MP1 then lifts vn, MSN turns st off; st ~6 mV in operation} 1400 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 620 0 0 {name=MSOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 590 0 1 {name=l44 lab=st}
C {lab_pin.sym} 1860 620 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 1900 650 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1900 620 0 1 {name=l47 lab=vss}
T {MSOFF: holds st low when en = 0} 1820 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 620 0 0 {name=MPSD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 590 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 2280 620 0 0 {name=l49 lab=en}
C {lab_pin.sym} 2320 650 0 1 {name=l50 lab=vp}
C {lab_pin.sym} 2320 620 0 1 {name=l51 lab=vdd}
T {MPSD: en = 0: vp to vdd, every PMOS off, outputs carry no current} 2240 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MNSD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l52 lab=vn}
C {lab_pin.sym} 180 880 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 220 910 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 220 880 0 1 {name=l55 lab=vss}
T {MNSD: en = 0: vn to vss, NMOS pair off} 140 930 0 0 0.2 0.2 {}
T {bias: beta-multiplier reference (NMOS pair K = 4, poly resistor) with start-up and enable, and a low-noise output stage.} -400 -420 0 0 0.3 0.3 {}
T {Core branches ~5 uA each. MN3 copies 10 uA into a degenerated lvt diode (vpd); a pseudo-resistor and CF filter its gate (vpf, corner 0.4-1.5 kHz),} -400 -390 0 0 0.3 0.3 {}
T {so the core noise does not reach the outputs; a timer bypasses the filter for the first 0.5-1 us, a start-up replica (k = 2) settles vpd and CF. Outputs: degenerated lvt PMOS on vpf:} -400 -360 0 0 0.3 0.3 {}
T {icp 31.1 nA x (16 + t9..t5) (0.995 uA at code 512), issc 2.84 uA, ibias 10 uA, into a diode-connected NMOS of the consumer (0.5-0.8 V). en = 0: vp, vpd, vpf to vdd, vn to vss: no output current.} -400 -330 0 0 0.3 0.3 {}
T {About 35 uA from vdd in all (62 uW at tt).} -400 -300 0 0 0.3 0.3 {}
T {Filtered gate line: a degenerated lvt PMOS diode copies the core current; an MOS pseudo-resistor and CF low-pass its gate (vpd -> vpf)} 140 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=MN3 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l69 lab=vpd}
C {lab_pin.sym} 180 1140 0 0 {name=l70 lab=vn}
C {lab_pin.sym} 220 1170 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 1140 0 1 {name=l72 lab=vss}
T {MN3: 2 copies of MN1 (2/2 um): 10 uA into the diode; its noise and the core noise are filtered at vpf} 140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1140 0 0 {name=MPD W=2 L=4 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l73 lab=vpd}
C {lab_pin.sym} 600 1140 0 0 {name=l74 lab=vpd}
C {lab_pin.sym} 640 1110 0 1 {name=l75 lab=spd}
C {lab_pin.sym} 640 1140 0 1 {name=l76 lab=spd}
T {MPD: lvt diode, 8 x 2/4 um in its own well (Vsg ~0.78 V at 10 uA: leaves vpd >= 0.43 V at ss 1.71 V)} 560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1140 0 0 {name=RD L=45.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1110 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1040 1170 0 1 {name=l78 lab=spd}
C {lab_pin.sym} 1020 1140 0 0 {name=l79 lab=vss}
T {RD: high-po 0.35 x 45.7 um (~47 kOhm): 0.45 V of degeneration at 10 uA, the outputs copy that drop} 980 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1140 0 0 {name=MNX W=16 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1110 0 1 {name=l80 lab=x}
C {lab_pin.sym} 1440 1140 0 0 {name=l81 lab=x}
C {lab_pin.sym} 1480 1170 0 1 {name=l82 lab=vpd}
C {lab_pin.sym} 1480 1140 0 1 {name=l83 lab=vss}
T {MNX: W/L 32 diode on vpd at Ix ~0.1 uA: sets x so MR0/MR1 (W/L 1/19, 600x narrower) sit deep in weak inversion, 30-70 MOhm each} 1400 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1140 0 0 {name=MPX1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l84 lab=x}
C {lab_pin.sym} 1860 1140 0 0 {name=l85 lab=vp}
C {lab_pin.sym} 1900 1110 0 1 {name=l86 lab=xa1}
C {lab_pin.sym} 1900 1140 0 1 {name=l87 lab=vdd}
T {MPX1: upper of two 0.42/8 um from vp: Ix ~0.1 uA (1 % of the diode current, trimmed out by the output widths)} 1820 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1140 0 0 {name=MPX0 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l88 lab=xa1}
C {lab_pin.sym} 2280 1140 0 0 {name=l89 lab=vp}
C {lab_pin.sym} 2320 1110 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2320 1140 0 1 {name=l91 lab=vdd}
T {MPX0: lower of the Ix pair (L 8 um is the longest bin at ss)} 2240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MR0 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l92 lab=ra1}
C {lab_pin.sym} 180 1400 0 0 {name=l93 lab=x}
C {lab_pin.sym} 220 1430 0 1 {name=l94 lab=vpd}
C {lab_pin.sym} 220 1400 0 1 {name=l95 lab=vss}
T {MR0: pseudo-resistor, first of two 0.42/8 um in series; with CF the corner is 0.4-1.5 kHz over the corners} 140 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=MR1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l96 lab=vpf}
C {lab_pin.sym} 600 1400 0 0 {name=l97 lab=x}
C {lab_pin.sym} 640 1430 0 1 {name=l98 lab=ra1}
C {lab_pin.sym} 640 1400 0 1 {name=l99 lab=vss}
T {MR1: second of the pair; two, not more: junction leakage on their nodes sets the vpf offset (2 mV at ss)} 560 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=CF W=8 L=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1020 1400 0 0 {name=l101 lab=vpf}
C {lab_pin.sym} 1060 1370 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1060 1400 0 1 {name=l103 lab=vdd}
T {CF: PMOS gate capacitor 4 x 8/8 um (~2.1 pF, inverted) to vdd: vpf follows vdd like the sources} 980 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1400 0 0 {name=MBY W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1370 0 1 {name=l104 lab=vpf}
C {lab_pin.sym} 1440 1400 0 0 {name=l105 lab=tb}
C {lab_pin.sym} 1480 1430 0 1 {name=l106 lab=vpd}
C {lab_pin.sym} 1480 1400 0 1 {name=l107 lab=vss}
T {MBY: start-up bypass of MR0/MR1 while tb is high (minimum: ~0.1 mV of charge injection on CF)} 1400 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1400 0 0 {name=MBYP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1430 0 1 {name=l108 lab=vpf}
C {lab_pin.sym} 1860 1400 0 0 {name=l109 lab=t}
C {lab_pin.sym} 1900 1370 0 1 {name=l110 lab=vpd}
C {lab_pin.sym} 1900 1400 0 1 {name=l111 lab=vdd}
T {MBYP: passes vdd to vpf with en = 0 (the NMOS stops at vdd - Vt); gate t high in operation: deep off, no leakage} 1820 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1400 0 0 {name=MPDSD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1430 0 1 {name=l112 lab=vpd}
C {lab_pin.sym} 2280 1400 0 0 {name=l113 lab=en}
C {lab_pin.sym} 2320 1370 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 2320 1400 0 1 {name=l115 lab=vdd}
T {MPDSD: en = 0: vpd (and through MBYP vpf) to vdd, every output off} 2240 1450 0 0 0.2 0.2 {}
T {Bypass timer: t charges from the core current once it runs; tb = not t (three inverters, a sharp edge) holds the bypass on for the first 0.5-1 us} 140 1660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1750 0 0 {name=MPT0 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1780 0 1 {name=l116 lab=ta1}
C {lab_pin.sym} 180 1750 0 0 {name=l117 lab=vp}
C {lab_pin.sym} 220 1720 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 220 1750 0 1 {name=l119 lab=vdd}
T {MPT0: lower of two 0.42/8 um on vp: ~0.1 uA into CT} 140 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1750 0 0 {name=MPT1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1780 0 1 {name=l120 lab=t}
C {lab_pin.sym} 600 1750 0 0 {name=l121 lab=vp}
C {lab_pin.sym} 640 1720 0 1 {name=l122 lab=ta1}
C {lab_pin.sym} 640 1750 0 1 {name=l123 lab=vdd}
T {MPT1: upper of the pair; t reaches the inverter threshold ~0.5 us after the core starts} 560 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1750 0 0 {name=CT W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1720 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1020 1750 0 0 {name=l125 lab=t}
C {lab_pin.sym} 1060 1780 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1060 1750 0 1 {name=l127 lab=vss}
T {CT: NMOS gate capacitor 4/4 um (~0.13 pF): the delay} 980 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1750 0 0 {name=MTR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1720 0 1 {name=l128 lab=t}
C {lab_pin.sym} 1440 1750 0 0 {name=l129 lab=enb}
C {lab_pin.sym} 1480 1780 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1480 1750 0 1 {name=l131 lab=vss}
T {MTR: en = 0 discharges t (the bypass is on again for the next start)} 1400 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1750 0 0 {name=MTN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1720 0 1 {name=l132 lab=tb0}
C {lab_pin.sym} 1860 1750 0 0 {name=l133 lab=t}
C {lab_pin.sym} 1900 1780 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1900 1750 0 1 {name=l135 lab=vss}
T {MTN: inverter t -> tb0, minimum (threshold ~0.8 V: sets the bypass time)} 1820 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1750 0 0 {name=MTP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1780 0 1 {name=l136 lab=tb0}
C {lab_pin.sym} 2280 1750 0 0 {name=l137 lab=t}
C {lab_pin.sym} 2320 1720 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 2320 1750 0 1 {name=l139 lab=vdd}
T {MTP: inverter t -> tb0, 2x N} 2240 1800 0 0 0.2 0.2 {}
T {Outputs: lvt PMOS on vpf with source resistors at the diode drop (0.45 V at tt), each in its own well; W and R set by the tt run of bias_tb} 140 2010 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2100 0 0 {name=MOI W=1.546 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2130 0 1 {name=l140 lab=ir}
C {lab_pin.sym} 180 2100 0 0 {name=l141 lab=vpf}
C {lab_pin.sym} 220 2070 0 1 {name=l142 lab=si}
C {lab_pin.sym} 220 2100 0 1 {name=l143 lab=si}
T {MOI: 0.995 uA into the pump DAC's diode MNR: W 1.546 um (MPD unit x 0.097, set by the tt run of bias_tb)} 140 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 2100 0 0 {name=RSI L=475.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 2070 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 620 2130 0 1 {name=l145 lab=si}
C {lab_pin.sym} 600 2100 0 0 {name=l146 lab=vss}
T {RSI: 0.35 x 475.5 um (~0.46 MOhm): same drop as RD} 560 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2100 0 0 {name=MOS W=4.674 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2130 0 1 {name=l147 lab=issc}
C {lab_pin.sym} 1020 2100 0 0 {name=l148 lab=vpf}
C {lab_pin.sym} 1060 2070 0 1 {name=l149 lab=ss}
C {lab_pin.sym} 1060 2100 0 1 {name=l150 lab=ss}
T {MOS: issc 2.84 uA: W 4.674 um; its noise, 4kT/RSS, is the cell figure in the jitter budget} 980 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 2100 0 0 {name=RSS L=156.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 2070 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1460 2130 0 1 {name=l152 lab=ss}
C {lab_pin.sym} 1440 2100 0 0 {name=l153 lab=vss}
T {RSS: 0.35 x 156.5 um (~0.16 MOhm): 0.45 V, the most the 0.8 V port allows at 1.71 V} 1400 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2100 0 0 {name=MOB W=2.052 L=4 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 2130 0 1 {name=l154 lab=ibias}
C {lab_pin.sym} 1860 2100 0 0 {name=l155 lab=vpf}
C {lab_pin.sym} 1900 2070 0 1 {name=l156 lab=sb}
C {lab_pin.sym} 1900 2100 0 1 {name=l157 lab=sb}
T {MOB: ibias 10 uA: 8 x 2.052/4 um} 1820 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 2100 0 0 {name=RSB L=44.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 2070 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 2300 2130 0 1 {name=l159 lab=sb}
C {lab_pin.sym} 2280 2100 0 0 {name=l160 lab=vss}
T {RSB: 0.35 x 44.7 um (~47 kOhm)} 2240 2150 0 0 0.2 0.2 {}
T {Estimated wire loads of the internal nets (2 fF per fan-out)} 140 2360 0 0 0.3 0.3 {}
C {capa.sym} 200 2450 0 0 {name=cw_vp m=1 value=14f}
C {lab_pin.sym} 200 2420 0 1 {name=l161 lab=vp}
C {lab_pin.sym} 200 2480 0 1 {name=l162 lab=vss}
T {cw_vp: estimated wire load} 140 2500 0 0 0.2 0.2 {}
C {capa.sym} 620 2450 0 0 {name=cw_vn m=1 value=8f}
C {lab_pin.sym} 620 2420 0 1 {name=l163 lab=vn}
C {lab_pin.sym} 620 2480 0 1 {name=l164 lab=vss}
T {cw_vn: estimated wire load} 560 2500 0 0 0.2 0.2 {}
C {capa.sym} 1040 2450 0 0 {name=cw_st m=1 value=4f}
C {lab_pin.sym} 1040 2420 0 1 {name=l165 lab=st}
C {lab_pin.sym} 1040 2480 0 1 {name=l166 lab=vss}
T {cw_st: estimated wire load} 980 2500 0 0 0.2 0.2 {}
C {capa.sym} 1460 2450 0 0 {name=cw_enb m=1 value=8f}
C {lab_pin.sym} 1460 2420 0 1 {name=l167 lab=enb}
C {lab_pin.sym} 1460 2480 0 1 {name=l168 lab=vss}
T {cw_enb: estimated wire load} 1400 2500 0 0 0.2 0.2 {}
C {capa.sym} 1880 2450 0 0 {name=cw_vpd m=1 value=8f}
C {lab_pin.sym} 1880 2420 0 1 {name=l169 lab=vpd}
C {lab_pin.sym} 1880 2480 0 1 {name=l170 lab=vss}
T {cw_vpd: estimated wire load} 1820 2500 0 0 0.2 0.2 {}
C {capa.sym} 2300 2450 0 0 {name=cw_vpf m=1 value=10f}
C {lab_pin.sym} 2300 2420 0 1 {name=l171 lab=vpf}
C {lab_pin.sym} 2300 2480 0 1 {name=l172 lab=vss}
T {cw_vpf: estimated wire load} 2240 2500 0 0 0.2 0.2 {}
C {capa.sym} 200 2620 0 0 {name=cw_t m=1 value=4f}
C {lab_pin.sym} 200 2590 0 1 {name=l173 lab=t}
C {lab_pin.sym} 200 2650 0 1 {name=l174 lab=vss}
T {cw_t: estimated wire load} 140 2670 0 0 0.2 0.2 {}
C {capa.sym} 620 2620 0 0 {name=cw_tb m=1 value=4f}
C {lab_pin.sym} 620 2590 0 1 {name=l175 lab=tb}
C {lab_pin.sym} 620 2650 0 1 {name=l176 lab=vss}
T {cw_tb: estimated wire load} 560 2670 0 0 0.2 0.2 {}
T {Sharp bypass edge: tb0 -> t2 -> tb; MBY2 holds the pseudo-resistor's middle node with vpd during the bypass} 140 2770 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2860 0 0 {name=MT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2830 0 1 {name=l178 lab=t2}
C {lab_pin.sym} 180 2860 0 0 {name=l179 lab=tb0}
C {lab_pin.sym} 220 2890 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 220 2860 0 1 {name=l181 lab=vss}
T {MT2N: inverter tb0 -> t2, minimum} 140 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2860 0 0 {name=MT2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2890 0 1 {name=l182 lab=t2}
C {lab_pin.sym} 600 2860 0 0 {name=l183 lab=tb0}
C {lab_pin.sym} 640 2830 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 640 2860 0 1 {name=l185 lab=vdd}
T {MT2P: inverter tb0 -> t2, 2x N} 560 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2860 0 0 {name=MT3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 1 {name=l186 lab=tb}
C {lab_pin.sym} 1020 2860 0 0 {name=l187 lab=t2}
C {lab_pin.sym} 1060 2890 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1060 2860 0 1 {name=l189 lab=vss}
T {MT3N: inverter t2 -> tb: three stages make tb fall in ns (MBY lets go at once, vpf does not trail a moving vpd)} 980 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2860 0 0 {name=MT3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2890 0 1 {name=l190 lab=tb}
C {lab_pin.sym} 1440 2860 0 0 {name=l191 lab=t2}
C {lab_pin.sym} 1480 2830 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 1480 2860 0 1 {name=l193 lab=vdd}
T {MT3P: inverter t2 -> tb, 2x N} 1400 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2860 0 0 {name=MBY2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2830 0 1 {name=l194 lab=ra1}
C {lab_pin.sym} 1860 2860 0 0 {name=l195 lab=tb}
C {lab_pin.sym} 1900 2890 0 1 {name=l196 lab=vpd}
C {lab_pin.sym} 1900 2860 0 1 {name=l197 lab=vss}
T {MBY2: ra1 to vpd during the bypass: as x rises MR0/MR1 draw their channel charge from vpd, not from the floating ra1 (it rose to vdd and bled into vpf for microseconds)} 1820 2910 0 0 0.2 0.2 {}
T {Start-up replica (k = 2): MPDR/RDR/MN3R copy the diode branch at twice its current and drive vpd (and CF through MBY) with a third of its impedance until tbh falls} 140 3130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3220 0 0 {name=MPDR W=2 L=4 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3250 0 1 {name=l198 lab=dra}
C {lab_pin.sym} 180 3220 0 0 {name=l199 lab=dra}
C {lab_pin.sym} 220 3190 0 1 {name=l200 lab=spr}
C {lab_pin.sym} 220 3220 0 1 {name=l201 lab=spr}
T {MPDR: 2 x MPD (16 x 2/4 um lvt, own well), a diode on its own node dra: same density and geometry, so dra = vpd with no offset; MSA opening leaves vpd without a Cgd kick} 140 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 3220 0 0 {name=RDR0 L=45.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 3190 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 620 3250 0 1 {name=l203 lab=spr}
C {lab_pin.sym} 600 3220 0 0 {name=l204 lab=vss}
T {RDR0: = RD (0.35 x 45.7 um); two in parallel give RD/2 (the kit subcircuit ignores mult)} 560 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 3220 0 0 {name=RDR1 L=45.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 3190 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1040 3250 0 1 {name=l206 lab=spr}
C {lab_pin.sym} 1020 3220 0 0 {name=l207 lab=vss}
T {RDR1: second copy of RD} 980 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3220 0 0 {name=MN3R W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3190 0 1 {name=l208 lab=dra}
C {lab_pin.sym} 1440 3220 0 0 {name=l209 lab=gr}
C {lab_pin.sym} 1480 3250 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1480 3220 0 1 {name=l211 lab=vss}
T {MN3R: 2 x MN3 (4 copies of 2/2 um): 20 uA into the replica; gate gr = vn through MSB; drain at dra = vpd, so its Vds matches MN3's} 1400 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3220 0 0 {name=MSA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3190 0 1 {name=l212 lab=dra}
C {lab_pin.sym} 1860 3220 0 0 {name=l213 lab=tbh}
C {lab_pin.sym} 1900 3250 0 1 {name=l214 lab=vpd}
C {lab_pin.sym} 1900 3220 0 1 {name=l215 lab=vss}
T {MSA: joins dra to vpd while tbh is high; carries ~0 A once settled (matched pair), so opening it does not move vpd; minimum for charge injection} 1820 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3220 0 0 {name=MSB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 3190 0 1 {name=l216 lab=vn}
C {lab_pin.sym} 2280 3220 0 0 {name=l217 lab=tbh}
C {lab_pin.sym} 2320 3250 0 1 {name=l218 lab=gr}
C {lab_pin.sym} 2320 3220 0 1 {name=l219 lab=vss}
T {MSB: vn to MN3R's gate while tbh is high} 2240 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3580 0 0 {name=MSBD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3550 0 1 {name=l220 lab=gr}
C {lab_pin.sym} 180 3580 0 0 {name=l221 lab=th}
C {lab_pin.sym} 220 3610 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 220 3580 0 1 {name=l223 lab=vss}
T {MSBD: th high (after MSB has opened) pulls gr down: the replica then carries no current} 140 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3580 0 0 {name=MPXC0 W=0.42 L=8 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3610 0 1 {name=l224 lab=xc1}
C {lab_pin.sym} 600 3580 0 0 {name=l225 lab=vp}
C {lab_pin.sym} 640 3550 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 640 3580 0 1 {name=l227 lab=vdd}
T {MPXC0: 2 x the Ix pair into dra: the replica's share of Ix, so MPD and MPDR run at one density (without it vpd sat 3 mV low)} 560 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3580 0 0 {name=MPXC1 W=0.42 L=8 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3610 0 1 {name=l228 lab=dra}
C {lab_pin.sym} 1020 3580 0 0 {name=l229 lab=vp}
C {lab_pin.sym} 1060 3550 0 1 {name=l230 lab=xc1}
C {lab_pin.sym} 1060 3580 0 1 {name=l231 lab=vdd}
T {MPXC1: upper of the pair; in operation dra floats near vdd and these carry nothing} 980 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3580 0 0 {name=MTHN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3550 0 1 {name=l232 lab=tbh}
C {lab_pin.sym} 1440 3580 0 0 {name=l233 lab=t}
C {lab_pin.sym} 1480 3610 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 1480 3580 0 1 {name=l235 lab=vss}
T {MTHN: weak N (L 1 um) of the high-threshold inverter t -> tbh (~1.1 V): the replica leaves 0.1-0.2 us after the bypass opens} 1400 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 3580 0 0 {name=MTHP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3610 0 1 {name=l236 lab=tbh}
C {lab_pin.sym} 1860 3580 0 0 {name=l237 lab=t}
C {lab_pin.sym} 1900 3550 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 1900 3580 0 1 {name=l239 lab=vdd}
T {MTHP: strong P of the high-threshold inverter} 1820 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3580 0 0 {name=MTH2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 3550 0 1 {name=l240 lab=th}
C {lab_pin.sym} 2280 3580 0 0 {name=l241 lab=tbh}
C {lab_pin.sym} 2320 3610 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 2320 3580 0 1 {name=l243 lab=vss}
T {MTH2N: inverter tbh -> th} 2240 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3940 0 0 {name=MTH2P W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3970 0 1 {name=l244 lab=th}
C {lab_pin.sym} 180 3940 0 0 {name=l245 lab=tbh}
C {lab_pin.sym} 220 3910 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 220 3940 0 1 {name=l247 lab=vdd}
T {MTH2P: weak P (L 4 um): th rises late and slowly, MSB is open before MSBD closes (no short of vn)} 140 3990 0 0 0.2 0.2 {}
C {capa.sym} 620 3940 0 0 {name=cw_dra m=1 value=6f}
C {lab_pin.sym} 620 3910 0 1 {name=l248 lab=dra}
C {lab_pin.sym} 620 3970 0 1 {name=l249 lab=vss}
T {cw_dra: estimated wire load} 560 3990 0 0 0.2 0.2 {}
C {capa.sym} 1040 3940 0 0 {name=cw_tbh m=1 value=4f}
C {lab_pin.sym} 1040 3910 0 1 {name=l250 lab=tbh}
C {lab_pin.sym} 1040 3970 0 1 {name=l251 lab=vss}
T {cw_tbh: estimated wire load} 980 3990 0 0 0.2 0.2 {}
C {capa.sym} 1460 3940 0 0 {name=cw_tb0 m=1 value=2f}
C {lab_pin.sym} 1460 3910 0 1 {name=l252 lab=tb0}
C {lab_pin.sym} 1460 3970 0 1 {name=l253 lab=vss}
T {cw_tb0: estimated wire load} 1400 3990 0 0 0.2 0.2 {}
C {capa.sym} 1880 3940 0 0 {name=cw_t2 m=1 value=2f}
C {lab_pin.sym} 1880 3910 0 1 {name=l254 lab=t2}
C {lab_pin.sym} 1880 3970 0 1 {name=l255 lab=vss}
T {cw_t2: estimated wire load} 1820 3990 0 0 0.2 0.2 {}
C {capa.sym} 2300 3940 0 0 {name=cw_gr m=1 value=4f}
C {lab_pin.sym} 2300 3910 0 1 {name=l256 lab=gr}
C {lab_pin.sym} 2300 3970 0 1 {name=l257 lab=vss}
T {cw_gr: estimated wire load} 2240 3990 0 0 0.2 0.2 {}
T {Pump current DAC: icp follows the trim coarse bits t9..t5 as the sensing current does, icp = 31.1 nA x (16 + t9..t5): after trim Icp/Cp tracks Cx/Cp, not R1} 140 4210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4300 0 0 {name=MNR W=0.5 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4270 0 1 {name=l301 lab=ir}
C {lab_pin.sym} 180 4300 0 0 {name=l302 lab=ir}
C {lab_pin.sym} 220 4330 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 220 4300 0 1 {name=l304 lab=vss}
T {MNR: diode, 16 units of 0.5/4 um at 62 nA each; L 4 um: the units sit 0.3-0.4 V above it on gp, and at L 2 um DIBL put icp 9 % high and doubled its supply sensitivity} 140 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 4300 0 0 {name=MNF W=0.5 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 4270 0 1 {name=l305 lab=gp}
C {lab_pin.sym} 600 4300 0 0 {name=l306 lab=ir}
C {lab_pin.sym} 640 4330 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 640 4300 0 1 {name=l308 lab=vss}
T {MNF: the fixed half, 16 units: icp at code 0 is half of code 1023} 560 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4300 0 0 {name=MSDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4270 0 1 {name=l309 lab=ir}
C {lab_pin.sym} 1020 4300 0 0 {name=l310 lab=enb}
C {lab_pin.sym} 1060 4330 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1060 4300 0 1 {name=l312 lab=vss}
T {MSDN: en = 0 pulls ir low, every DAC unit off} 980 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 4300 0 0 {name=MPS W=2 L=8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 4270 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 1440 4300 0 0 {name=l314 lab=gp}
C {lab_pin.sym} 1480 4330 0 1 {name=l315 lab=gp}
C {lab_pin.sym} 1480 4300 0 1 {name=l316 lab=vdd}
T {MPS: lvt diode, 2 x 2/8 um: takes the DAC sum; L 8 um (the longest bin) because MPO copies it at about 0.3 V more Vsd} 1400 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 4300 0 0 {name=MPO W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 4270 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 1860 4300 0 0 {name=l318 lab=gp}
C {lab_pin.sym} 1900 4330 0 1 {name=l319 lab=icp}
C {lab_pin.sym} 1900 4300 0 1 {name=l320 lab=vdd}
T {MPO: icp = half the sum, sourced into the pump diode (0.5-0.8 V)} 1820 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 4300 0 0 {name=MSDP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 4270 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 2280 4300 0 0 {name=l322 lab=en}
C {lab_pin.sym} 2320 4330 0 1 {name=l323 lab=gp}
C {lab_pin.sym} 2320 4300 0 1 {name=l324 lab=vdd}
T {MSDP: en = 0 pulls gp to vdd, MPO off} 2240 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4660 0 0 {name=MNB5 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4630 0 1 {name=l325 lab=d5}
C {lab_pin.sym} 180 4660 0 0 {name=l326 lab=ir}
C {lab_pin.sym} 220 4690 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 220 4660 0 1 {name=l328 lab=vss}
T {MNB5: 1 unit of the DAC, bit t5} 140 4710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 4660 0 0 {name=MNB6 W=0.5 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 4630 0 1 {name=l329 lab=d6}
C {lab_pin.sym} 600 4660 0 0 {name=l330 lab=ir}
C {lab_pin.sym} 640 4690 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 640 4660 0 1 {name=l332 lab=vss}
T {MNB6: 2 units of the DAC, bit t6} 560 4710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4660 0 0 {name=MNB7 W=0.5 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4630 0 1 {name=l333 lab=d7}
C {lab_pin.sym} 1020 4660 0 0 {name=l334 lab=ir}
C {lab_pin.sym} 1060 4690 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1060 4660 0 1 {name=l336 lab=vss}
T {MNB7: 4 units of the DAC, bit t7} 980 4710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 4660 0 0 {name=MNB8 W=0.5 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 4630 0 1 {name=l337 lab=d8}
C {lab_pin.sym} 1440 4660 0 0 {name=l338 lab=ir}
C {lab_pin.sym} 1480 4690 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 1480 4660 0 1 {name=l340 lab=vss}
T {MNB8: 8 units of the DAC, bit t8} 1400 4710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 4660 0 0 {name=MNB9 W=0.5 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 4630 0 1 {name=l341 lab=d9}
C {lab_pin.sym} 1860 4660 0 0 {name=l342 lab=ir}
C {lab_pin.sym} 1900 4690 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1900 4660 0 1 {name=l344 lab=vss}
T {MNB9: 16 units of the DAC, bit t9} 1820 4710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5020 0 0 {name=MSW5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4990 0 1 {name=l345 lab=gp}
C {lab_pin.sym} 180 5020 0 0 {name=l346 lab=t5}
C {lab_pin.sym} 220 5050 0 1 {name=l347 lab=d5}
C {lab_pin.sym} 220 5020 0 1 {name=l348 lab=vss}
T {MSW5: t5 = 1 joins its units to gp; off, they carry nothing (the code is static)} 140 5070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 5020 0 0 {name=MSW6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 4990 0 1 {name=l349 lab=gp}
C {lab_pin.sym} 600 5020 0 0 {name=l350 lab=t6}
C {lab_pin.sym} 640 5050 0 1 {name=l351 lab=d6}
C {lab_pin.sym} 640 5020 0 1 {name=l352 lab=vss}
T {MSW6: t6 = 1 joins its units to gp; off, they carry nothing (the code is static)} 560 5070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 5020 0 0 {name=MSW7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4990 0 1 {name=l353 lab=gp}
C {lab_pin.sym} 1020 5020 0 0 {name=l354 lab=t7}
C {lab_pin.sym} 1060 5050 0 1 {name=l355 lab=d7}
C {lab_pin.sym} 1060 5020 0 1 {name=l356 lab=vss}
T {MSW7: t7 = 1 joins its units to gp; off, they carry nothing (the code is static)} 980 5070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 5020 0 0 {name=MSW8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 4990 0 1 {name=l357 lab=gp}
C {lab_pin.sym} 1440 5020 0 0 {name=l358 lab=t8}
C {lab_pin.sym} 1480 5050 0 1 {name=l359 lab=d8}
C {lab_pin.sym} 1480 5020 0 1 {name=l360 lab=vss}
T {MSW8: t8 = 1 joins its units to gp; off, they carry nothing (the code is static)} 1400 5070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 5020 0 0 {name=MSW9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 4990 0 1 {name=l361 lab=gp}
C {lab_pin.sym} 1860 5020 0 0 {name=l362 lab=t9}
C {lab_pin.sym} 1900 5050 0 1 {name=l363 lab=d9}
C {lab_pin.sym} 1900 5020 0 1 {name=l364 lab=vss}
T {MSW9: t9 = 1 joins its units to gp; off, they carry nothing (the code is static)} 1820 5070 0 0 0.2 0.2 {}
T {Estimated wire loads of the DAC nets (2 fF per fan-out)} 140 5290 0 0 0.3 0.3 {}
C {capa.sym} 200 5380 0 0 {name=cw_ir m=1 value=16f}
C {lab_pin.sym} 200 5350 0 1 {name=l365 lab=ir}
C {lab_pin.sym} 200 5410 0 1 {name=l366 lab=vss}
T {cw_ir: estimated wire load (eight gates)} 140 5430 0 0 0.2 0.2 {}
C {capa.sym} 620 5380 0 0 {name=cw_gp m=1 value=16f}
C {lab_pin.sym} 620 5350 0 1 {name=l367 lab=gp}
C {lab_pin.sym} 620 5410 0 1 {name=l368 lab=vss}
T {cw_gp: estimated wire load (seven drains, two gates)} 560 5430 0 0 0.2 0.2 {}
C {capa.sym} 1040 5380 0 0 {name=cw_d5 m=1 value=2f}
C {lab_pin.sym} 1040 5350 0 1 {name=l369 lab=d5}
C {lab_pin.sym} 1040 5410 0 1 {name=l370 lab=vss}
T {cw_d5: estimated wire load} 980 5430 0 0 0.2 0.2 {}
C {capa.sym} 1460 5380 0 0 {name=cw_d6 m=1 value=2f}
C {lab_pin.sym} 1460 5350 0 1 {name=l371 lab=d6}
C {lab_pin.sym} 1460 5410 0 1 {name=l372 lab=vss}
T {cw_d6: estimated wire load} 1400 5430 0 0 0.2 0.2 {}
C {capa.sym} 1880 5380 0 0 {name=cw_d7 m=1 value=2f}
C {lab_pin.sym} 1880 5350 0 1 {name=l373 lab=d7}
C {lab_pin.sym} 1880 5410 0 1 {name=l374 lab=vss}
T {cw_d7: estimated wire load} 1820 5430 0 0 0.2 0.2 {}
C {capa.sym} 2300 5380 0 0 {name=cw_d8 m=1 value=2f}
C {lab_pin.sym} 2300 5350 0 1 {name=l375 lab=d8}
C {lab_pin.sym} 2300 5410 0 1 {name=l376 lab=vss}
T {cw_d8: estimated wire load} 2240 5430 0 0 0.2 0.2 {}
C {capa.sym} 200 5620 0 0 {name=cw_d9 m=1 value=2f}
C {lab_pin.sym} 200 5590 0 1 {name=l377 lab=d9}
C {lab_pin.sym} 200 5650 0 1 {name=l378 lab=vss}
T {cw_d9: estimated wire load} 140 5670 0 0 0.2 0.2 {}
