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
C {iopin.sym} -360 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -360 -70 0 0 {name=p6 lab=vss}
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
T {Outputs: long-L PMOS sources on vp (unit 2/4 um = 1.25 uA); widths set at tt for the nominal currents} 140 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=MOI W=1.82 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 180 1140 0 0 {name=l57 lab=vp}
C {lab_pin.sym} 220 1170 0 1 {name=l58 lab=icp}
C {lab_pin.sym} 220 1140 0 1 {name=l59 lab=vdd}
T {MOI: icp 1.17 uA: W 1.82 um (0.91 unit; width set by the tt run of bias_tb)} 140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1140 0 0 {name=MOS W=2.36 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1110 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 600 1140 0 0 {name=l61 lab=vp}
C {lab_pin.sym} 640 1170 0 1 {name=l62 lab=issc}
C {lab_pin.sym} 640 1140 0 1 {name=l63 lab=vdd}
T {MOS: issc 2.84 uA: 2 x 2.36 um (width set by the tt run of bias_tb)} 560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1140 0 0 {name=MOB W=2 L=4 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1020 1140 0 0 {name=l65 lab=vp}
C {lab_pin.sym} 1060 1170 0 1 {name=l66 lab=ibias}
C {lab_pin.sym} 1060 1140 0 1 {name=l67 lab=vdd}
T {MOB: ibias 10 uA: 8 units} 980 1190 0 0 0.2 0.2 {}
T {Estimated wire loads of the internal nets (2 fF per fan-out)} 140 1310 0 0 0.3 0.3 {}
C {capa.sym} 200 1400 0 0 {name=cw_vp m=1 value=14f}
C {lab_pin.sym} 200 1370 0 1 {name=l68 lab=vp}
C {lab_pin.sym} 200 1430 0 1 {name=l69 lab=vss}
T {cw_vp: estimated wire load} 140 1450 0 0 0.2 0.2 {}
C {capa.sym} 620 1400 0 0 {name=cw_vn m=1 value=8f}
C {lab_pin.sym} 620 1370 0 1 {name=l70 lab=vn}
C {lab_pin.sym} 620 1430 0 1 {name=l71 lab=vss}
T {cw_vn: estimated wire load} 560 1450 0 0 0.2 0.2 {}
C {capa.sym} 1040 1400 0 0 {name=cw_st m=1 value=4f}
C {lab_pin.sym} 1040 1370 0 1 {name=l72 lab=st}
C {lab_pin.sym} 1040 1430 0 1 {name=l73 lab=vss}
T {cw_st: estimated wire load} 980 1450 0 0 0.2 0.2 {}
C {capa.sym} 1460 1400 0 0 {name=cw_enb m=1 value=8f}
C {lab_pin.sym} 1460 1370 0 1 {name=l74 lab=enb}
C {lab_pin.sym} 1460 1430 0 1 {name=l75 lab=vss}
T {cw_enb: estimated wire load} 1400 1450 0 0 0.2 0.2 {}
T {bias: beta-multiplier reference (NMOS pair K = 4, poly resistor) with start-up and enable.} -400 -360 0 0 0.3 0.3 {}
T {Core branches ~5 uA each; PMOS unit 2/4 um carries 1.25 uA. Outputs are long-L PMOS sources from vp:} -400 -330 0 0 0.3 0.3 {}
T {icp 1.17 uA, issc 2.84 uA, ibias 10 uA, into a diode-connected NMOS of the consumer (0.5-0.8 V).} -400 -300 0 0 0.3 0.3 {}
T {en = 0: vp to vdd, vn to vss, start-up off: no output current. About 25 uA from vdd in all.} -400 -270 0 0 0.3 0.3 {}
