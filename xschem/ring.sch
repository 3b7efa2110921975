v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vc}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=band3}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=en}
C {opin.sym} -400 -480 0 0 {name=p7 lab=ck}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vss}
T {ring: 3-stage ring, lightly starved: plain inverters plus a vc-starved inverter per stage; 4-bit binary MIM band; one buffer to ck} -400 -800 0 0 0.4 0.4 {}
T {f rises with vc; band code 15 fastest (a band capacitor is in when its bit is 0); en=0 stops the ring, ck=0} -400 -760 0 0 0.25 0.25 {}
T {Most of each stage current is unstarved (plain inverter, no bias noise); vc adds current through a starved inverter (5 x I_vc per stage); bands set the range} -400 -730 0 0 0.25 0.25 {}
T {Phase noise (model/noise.py, ss, 1 GHz): the bias chain and the main inverters set it; the bias chain runs at 3x the old I_vc with large devices; doc/blocks/ring.md} -400 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MENP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -430 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter: logic, static; minimum L is fine} 60 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MENN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -270 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter pull-down} 60 -320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -400 0 0 {name=MVI W=24 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l9 sig_type=std_logic lab=vp}
C {lab_pin.sym} 520 -370 0 0 {name=l10 sig_type=std_logic lab=xs}
C {lab_pin.sym} 480 -400 0 0 {name=l11 sig_type=std_logic lab=vc}
C {lab_pin.sym} 520 -400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {V-to-I input: lvt so vc=0.45 V conducts; wide so RVI sets the gain; L=1, 24 um2 for flicker; I_vc ~3x the old ring (relative noise falls with current)} 560 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -300 0 0 {name=RVI L=0.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -330 0 0 {name=l13 sig_type=std_logic lab=xs}
C {lab_pin.sym} 520 -270 0 0 {name=l14 sig_type=std_logic lab=xr}
C {lab_pin.sym} 500 -300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {degeneration (xhigh_po, L=0.9 um, 6.4 kOhm at tt, 5.5-7.3 kOhm ff-ss): sets I_vc and so Kv/f (~0.3 /V); a resistor has no flicker} 580 -320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MVE W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l16 sig_type=std_logic lab=xr}
C {lab_pin.sym} 520 -170 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -200 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 -200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {en switch of the V-to-I (triode, small against RVI)} 560 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=MPD W=24 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 0 {name=l20 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1320 -430 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l22 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1320 -400 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {PMOS diode of I_vc: lvt keeps vp high (MVI saturated to vc=1.25 V); W/L 24 (not wider): more overdrive, less relative thermal noise} 1360 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -250 0 0 {name=MPM W=24 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -220 0 0 {name=l24 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1320 -280 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -250 0 0 {name=l26 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1320 -250 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {1:1 copy of I_vc to the NMOS diode} 1360 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MND W=12 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l28 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1320 -70 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -100 0 0 {name=l30 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1320 -100 0 0 {name=l31 sig_type=std_logic lab=vss}
T {NMOS diode: starvers = 5.3 x its W/L; L=2, 24 um2: its flicker led the old ring (x13, in step, into all stages)} 1360 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MPU W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 0 {name=l32 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1720 -430 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -400 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 -400 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {en=0: vp to vdd, PMOS starvers off} 1760 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -250 0 0 {name=MNU W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 0 {name=l36 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1720 -220 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -250 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 -250 0 0 {name=l39 sig_type=std_logic lab=vss}
T {en=0: vn to vss, NMOS starvers off} 1760 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -400 0 0 {name=CDP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 0 {name=l40 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2100 -370 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {~250 fF: holds vp against the stages gate kicks} 2160 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -250 0 0 {name=CDN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -280 0 0 {name=l42 sig_type=std_logic lab=vn}
C {lab_pin.sym} 2100 -220 0 0 {name=l43 sig_type=std_logic lab=vss}
T {~250 fF: holds vn against the stages gate kicks} 2160 -270 0 0 0.18 0.18 {}
T {stage 0: n2 -> n0} -400 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP0 W=34 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l44 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 270 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l46 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 300 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {main inverter PMOS, unstarved: most of the stage current at full overdrive (low relative flicker, no bias noise); L=0.3 (2x min); W 34 against the NMOS 25.5 at L 0.45, 2 x its W/L; width sets the white floor (~1/power)} 60 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MN0 W=25.5 L=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l48 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 480 0 0 {name=l49 sig_type=std_logic lab=se}
C {lab_pin.sym} -20 450 0 0 {name=l50 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 450 0 0 {name=l51 sig_type=std_logic lab=vss}
T {main inverter NMOS, unstarved; L=0.45, W 25.5: 2.25x the gate area of L 0.3 at the same drive, for its flicker (the 1/f corner is this device) (source on the en footer MEN)} 60 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MPS0 W=16 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l52 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 420 270 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l54 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 300 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {PMOS starver: 5.3 x MPD, carries only the vc part; L=1 for flicker} 460 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 450 0 0 {name=MPT0 W=25 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 480 0 0 {name=l56 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 420 0 0 {name=l57 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 380 450 0 0 {name=l58 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 450 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {starved inverter PMOS: lvt (L min 0.35) so the starved path keeps headroom at ss; W 25 against the NMOS 12.6 at L 0.3, 1.7 x its W/L} 460 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MNT0 W=12.6 L=0.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l60 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 630 0 0 {name=l61 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 380 600 0 0 {name=l62 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 600 0 0 {name=l63 sig_type=std_logic lab=vss}
T {starved inverter NMOS: lvt, L=0.3} 460 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MNS0 W=8 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l64 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 420 780 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 750 0 0 {name=l66 sig_type=std_logic lab=vn}
C {lab_pin.sym} 420 750 0 0 {name=l67 sig_type=std_logic lab=vss}
T {NMOS starver: 5.3 x MND; L=2 for flicker} 460 730 0 0 0.18 0.18 {}
C {capa.sym} -200 450 0 0 {name=cw_n0 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 420 0 0 {name=l68 sig_type=std_logic lab=n0}
C {lab_pin.sym} -200 480 0 0 {name=l69 sig_type=std_logic lab=vss}
T {wire load estimate} -160 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 450 0 0 {name=CB00 model=cap_mim_m3_1 W=4.06 L=4.06 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 420 0 0 {name=l70 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1000 480 0 0 {name=l71 sig_type=std_logic lab=x00}
T {band bit 0: 1 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 1060 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 630 0 0 {name=MSW00 W=3.15 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 600 0 0 {name=l72 sig_type=std_logic lab=x00}
C {lab_pin.sym} 1000 660 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 630 0 0 {name=l74 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1000 630 0 0 {name=l75 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 1040 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 450 0 0 {name=CB01 model=cap_mim_m3_1 W=4.06 L=4.06 MF=2 spiceprefix=X}
C {lab_pin.sym} 1400 420 0 0 {name=l76 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1400 480 0 0 {name=l77 sig_type=std_logic lab=x01}
T {band bit 1: 2 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 1460 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 630 0 0 {name=MSW01 W=3.15 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 600 0 0 {name=l78 sig_type=std_logic lab=x01}
C {lab_pin.sym} 1400 660 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 630 0 0 {name=l80 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1400 630 0 0 {name=l81 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 1440 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 450 0 0 {name=CB02 model=cap_mim_m3_1 W=4.06 L=4.06 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 420 0 0 {name=l82 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1800 480 0 0 {name=l83 sig_type=std_logic lab=x02}
T {band bit 2: 4 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 1860 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 630 0 0 {name=MSW02 W=3.15 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 600 0 0 {name=l84 sig_type=std_logic lab=x02}
C {lab_pin.sym} 1800 660 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 630 0 0 {name=l86 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 1800 630 0 0 {name=l87 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 1840 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 450 0 0 {name=CB03 model=cap_mim_m3_1 W=4.06 L=4.06 MF=8 spiceprefix=X}
C {lab_pin.sym} 2200 420 0 0 {name=l88 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2200 480 0 0 {name=l89 sig_type=std_logic lab=x03}
T {band bit 3: 8 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 2260 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 630 0 0 {name=MSW03 W=3.15 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 600 0 0 {name=l90 sig_type=std_logic lab=x03}
C {lab_pin.sym} 2200 660 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 630 0 0 {name=l92 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 2200 630 0 0 {name=l93 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 2240 610 0 0 0.18 0.18 {}
T {stage 1: n0 -> n1} -400 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MP1 W=34 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l94 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 1270 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l96 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 1300 0 0 {name=l97 sig_type=std_logic lab=vdd}
T {main inverter PMOS, unstarved: most of the stage current at full overdrive (low relative flicker, no bias noise); L=0.3 (2x min); W 34 against the NMOS 25.5 at L 0.45, 2 x its W/L; width sets the white floor (~1/power)} 60 1280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=MN1 W=25.5 L=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1420 0 0 {name=l98 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 1480 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1450 0 0 {name=l100 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 1450 0 0 {name=l101 sig_type=std_logic lab=vss}
T {main inverter NMOS, unstarved; L=0.45, W 25.5: 2.25x the gate area of L 0.3 at the same drive, for its flicker (the 1/f corner is this device)} 60 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=MPS1 W=16 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=l102 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 420 1270 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l104 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 1300 0 0 {name=l105 sig_type=std_logic lab=vdd}
T {PMOS starver: 5.3 x MPD, carries only the vc part; L=1 for flicker} 460 1280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1450 0 0 {name=MPT1 W=25 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1480 0 0 {name=l106 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 1420 0 0 {name=l107 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 380 1450 0 0 {name=l108 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 1450 0 0 {name=l109 sig_type=std_logic lab=vdd}
T {starved inverter PMOS: lvt (L min 0.35) so the starved path keeps headroom at ss; W 25 against the NMOS 12.6 at L 0.3, 1.7 x its W/L} 460 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MNT1 W=12.6 L=0.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l110 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 1630 0 0 {name=l111 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 380 1600 0 0 {name=l112 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 1600 0 0 {name=l113 sig_type=std_logic lab=vss}
T {starved inverter NMOS: lvt, L=0.3} 460 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1750 0 0 {name=MNS1 W=8 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1720 0 0 {name=l114 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 420 1780 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1750 0 0 {name=l116 sig_type=std_logic lab=vn}
C {lab_pin.sym} 420 1750 0 0 {name=l117 sig_type=std_logic lab=vss}
T {NMOS starver: 5.3 x MND; L=2 for flicker} 460 1730 0 0 0.18 0.18 {}
C {capa.sym} -200 1450 0 0 {name=cw_n1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 1420 0 0 {name=l118 sig_type=std_logic lab=n1}
C {lab_pin.sym} -200 1480 0 0 {name=l119 sig_type=std_logic lab=vss}
T {wire load estimate} -160 1440 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1450 0 0 {name=CB10 model=cap_mim_m3_1 W=4.06 L=4.06 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1420 0 0 {name=l120 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1000 1480 0 0 {name=l121 sig_type=std_logic lab=x10}
T {band bit 0: 1 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 1060 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1630 0 0 {name=MSW10 W=3.15 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1600 0 0 {name=l122 sig_type=std_logic lab=x10}
C {lab_pin.sym} 1000 1660 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1630 0 0 {name=l124 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1000 1630 0 0 {name=l125 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 1040 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1450 0 0 {name=CB11 model=cap_mim_m3_1 W=4.06 L=4.06 MF=2 spiceprefix=X}
C {lab_pin.sym} 1400 1420 0 0 {name=l126 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1400 1480 0 0 {name=l127 sig_type=std_logic lab=x11}
T {band bit 1: 2 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 1460 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1630 0 0 {name=MSW11 W=3.15 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1600 0 0 {name=l128 sig_type=std_logic lab=x11}
C {lab_pin.sym} 1400 1660 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 1630 0 0 {name=l130 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1400 1630 0 0 {name=l131 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 1440 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1450 0 0 {name=CB12 model=cap_mim_m3_1 W=4.06 L=4.06 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 1420 0 0 {name=l132 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1800 1480 0 0 {name=l133 sig_type=std_logic lab=x12}
T {band bit 2: 4 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 1860 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1630 0 0 {name=MSW12 W=3.15 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1600 0 0 {name=l134 sig_type=std_logic lab=x12}
C {lab_pin.sym} 1800 1660 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1630 0 0 {name=l136 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 1800 1630 0 0 {name=l137 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 1840 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1450 0 0 {name=CB13 model=cap_mim_m3_1 W=4.06 L=4.06 MF=8 spiceprefix=X}
C {lab_pin.sym} 2200 1420 0 0 {name=l138 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2200 1480 0 0 {name=l139 sig_type=std_logic lab=x13}
T {band bit 3: 8 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 2260 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1630 0 0 {name=MSW13 W=3.15 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1600 0 0 {name=l140 sig_type=std_logic lab=x13}
C {lab_pin.sym} 2200 1660 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1630 0 0 {name=l142 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 2200 1630 0 0 {name=l143 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 2240 1610 0 0 0.18 0.18 {}
T {stage 2: n1 -> n2} -400 2180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MP2 W=34 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2330 0 0 {name=l144 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 2270 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2300 0 0 {name=l146 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 2300 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {main inverter PMOS, unstarved: most of the stage current at full overdrive (low relative flicker, no bias noise); L=0.3 (2x min); W 34 against the NMOS 25.5 at L 0.45, 2 x its W/L; width sets the white floor (~1/power)} 60 2280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2450 0 0 {name=MN2 W=25.5 L=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2420 0 0 {name=l148 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 2480 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2450 0 0 {name=l150 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 2450 0 0 {name=l151 sig_type=std_logic lab=vss}
T {main inverter NMOS, unstarved; L=0.45, W 25.5: 2.25x the gate area of L 0.3 at the same drive, for its flicker (the 1/f corner is this device)} 60 2430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2300 0 0 {name=MPS2 W=16 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2330 0 0 {name=l152 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 420 2270 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2300 0 0 {name=l154 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 2300 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {PMOS starver: 5.3 x MPD, carries only the vc part; L=1 for flicker} 460 2280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2450 0 0 {name=MPT2 W=25 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2480 0 0 {name=l156 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 2420 0 0 {name=l157 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 380 2450 0 0 {name=l158 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 2450 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {starved inverter PMOS: lvt (L min 0.35) so the starved path keeps headroom at ss; W 25 against the NMOS 12.6 at L 0.3, 1.7 x its W/L} 460 2430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2600 0 0 {name=MNT2 W=12.6 L=0.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l160 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 2630 0 0 {name=l161 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 380 2600 0 0 {name=l162 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 2600 0 0 {name=l163 sig_type=std_logic lab=vss}
T {starved inverter NMOS: lvt, L=0.3} 460 2580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2750 0 0 {name=MNS2 W=8 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2720 0 0 {name=l164 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 420 2780 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2750 0 0 {name=l166 sig_type=std_logic lab=vn}
C {lab_pin.sym} 420 2750 0 0 {name=l167 sig_type=std_logic lab=vss}
T {NMOS starver: 5.3 x MND; L=2 for flicker} 460 2730 0 0 0.18 0.18 {}
C {capa.sym} -200 2450 0 0 {name=cw_n2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 2420 0 0 {name=l168 sig_type=std_logic lab=n2}
C {lab_pin.sym} -200 2480 0 0 {name=l169 sig_type=std_logic lab=vss}
T {wire load estimate} -160 2440 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2450 0 0 {name=CB20 model=cap_mim_m3_1 W=4.06 L=4.06 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 2420 0 0 {name=l170 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1000 2480 0 0 {name=l171 sig_type=std_logic lab=x20}
T {band bit 0: 1 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 1060 2430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 2630 0 0 {name=MSW20 W=3.15 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2600 0 0 {name=l172 sig_type=std_logic lab=x20}
C {lab_pin.sym} 1000 2660 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 2630 0 0 {name=l174 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1000 2630 0 0 {name=l175 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 1040 2610 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2450 0 0 {name=CB21 model=cap_mim_m3_1 W=4.06 L=4.06 MF=2 spiceprefix=X}
C {lab_pin.sym} 1400 2420 0 0 {name=l176 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1400 2480 0 0 {name=l177 sig_type=std_logic lab=x21}
T {band bit 1: 2 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 1460 2430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2630 0 0 {name=MSW21 W=3.15 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2600 0 0 {name=l178 sig_type=std_logic lab=x21}
C {lab_pin.sym} 1400 2660 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 2630 0 0 {name=l180 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1400 2630 0 0 {name=l181 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 1440 2610 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2450 0 0 {name=CB22 model=cap_mim_m3_1 W=4.06 L=4.06 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 2420 0 0 {name=l182 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1800 2480 0 0 {name=l183 sig_type=std_logic lab=x22}
T {band bit 2: 4 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 1860 2430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2630 0 0 {name=MSW22 W=3.15 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2600 0 0 {name=l184 sig_type=std_logic lab=x22}
C {lab_pin.sym} 1800 2660 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 2630 0 0 {name=l186 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 1800 2630 0 0 {name=l187 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 1840 2610 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2450 0 0 {name=CB23 model=cap_mim_m3_1 W=4.06 L=4.06 MF=8 spiceprefix=X}
C {lab_pin.sym} 2200 2420 0 0 {name=l188 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2200 2480 0 0 {name=l189 sig_type=std_logic lab=x23}
T {band bit 3: 8 unit(s) 4.06 x 4.06 um (~36 fF); the unit sets b15/b0 ~2.9 at 0.85 V, for the ss/ff spread of plain inverters} 2260 2430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 2630 0 0 {name=MSW23 W=3.15 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 2600 0 0 {name=l190 sig_type=std_logic lab=x23}
C {lab_pin.sym} 2200 2660 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 2630 0 0 {name=l192 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 2200 2630 0 0 {name=l193 sig_type=std_logic lab=vss}
T {switch, 3.15 um per unit: R_on x C ~ 3 ps; small drain keeps the off C small} 2240 2610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 3100 0 0 {name=MEN W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 3070 0 0 {name=l194 sig_type=std_logic lab=se}
C {lab_pin.sym} -780 3130 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 3100 0 0 {name=l196 sig_type=std_logic lab=en}
C {lab_pin.sym} -780 3100 0 0 {name=l197 sig_type=std_logic lab=vss}
T {en footer of stage 0 main NMOS: wide, triode, ~1/3 of MN0 resistance} -740 3080 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 3250 0 0 {name=MOFF0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 3280 0 0 {name=l198 sig_type=std_logic lab=n0}
C {lab_pin.sym} -780 3220 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 3250 0 0 {name=l200 sig_type=std_logic lab=en}
C {lab_pin.sym} -780 3250 0 0 {name=l201 sig_type=std_logic lab=vdd}
T {en=0: n0 high (stage 0 cut), so n1 low, n2 high: the ring stops} -740 3230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3100 0 0 {name=MBP0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3130 0 0 {name=l202 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 620 3070 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3100 0 0 {name=l204 sig_type=std_logic lab=band0}
C {lab_pin.sym} 620 3100 0 0 {name=l205 sig_type=std_logic lab=vdd}
T {bit inverter: static logic} 660 3080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3250 0 0 {name=MBN0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3220 0 0 {name=l206 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 620 3280 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 3250 0 0 {name=l208 sig_type=std_logic lab=band0}
C {lab_pin.sym} 620 3250 0 0 {name=l209 sig_type=std_logic lab=vss}
T {bit inverter} 660 3230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3100 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3130 0 0 {name=l210 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1020 3070 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 3100 0 0 {name=l212 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1020 3100 0 0 {name=l213 sig_type=std_logic lab=vdd}
T {bit inverter: static logic} 1060 3080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3250 0 0 {name=MBN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3220 0 0 {name=l214 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1020 3280 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 3250 0 0 {name=l216 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1020 3250 0 0 {name=l217 sig_type=std_logic lab=vss}
T {bit inverter} 1060 3230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3100 0 0 {name=MBP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3130 0 0 {name=l218 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 1420 3070 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 3100 0 0 {name=l220 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1420 3100 0 0 {name=l221 sig_type=std_logic lab=vdd}
T {bit inverter: static logic} 1460 3080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3250 0 0 {name=MBN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3220 0 0 {name=l222 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 1420 3280 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 3250 0 0 {name=l224 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1420 3250 0 0 {name=l225 sig_type=std_logic lab=vss}
T {bit inverter} 1460 3230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3100 0 0 {name=MBP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3130 0 0 {name=l226 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 1820 3070 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 3100 0 0 {name=l228 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1820 3100 0 0 {name=l229 sig_type=std_logic lab=vdd}
T {bit inverter: static logic} 1860 3080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3250 0 0 {name=MBN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3220 0 0 {name=l230 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 1820 3280 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 3250 0 0 {name=l232 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1820 3250 0 0 {name=l233 sig_type=std_logic lab=vss}
T {bit inverter} 1860 3230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3100 0 0 {name=MBUFP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3130 0 0 {name=l234 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 3070 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3100 0 0 {name=l236 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 3100 0 0 {name=l237 sig_type=std_logic lab=vdd}
T {buffer: drives 15 fF + the dividers and outbuf; small so n2 is not loaded much} 60 3080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3250 0 0 {name=MBUFN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3220 0 0 {name=l238 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 3280 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3250 0 0 {name=l240 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 3250 0 0 {name=l241 sig_type=std_logic lab=vss}
T {buffer NMOS} 60 3230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 3100 0 0 {name=MOFF W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 3130 0 0 {name=l242 sig_type=std_logic lab=n2}
C {lab_pin.sym} -380 3070 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 3100 0 0 {name=l244 sig_type=std_logic lab=en}
C {lab_pin.sym} -380 3100 0 0 {name=l245 sig_type=std_logic lab=vdd}
T {en=0: n2 high so ck=0 while stopped} -340 3080 0 0 0.18 0.18 {}
C {capa.sym} 200 3250 0 0 {name=cw_ck m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 3220 0 0 {name=l246 sig_type=std_logic lab=ck}
C {lab_pin.sym} 200 3280 0 0 {name=l247 sig_type=std_logic lab=vss}
T {wire load to dividers and buffer} 240 3240 0 0 0.18 0.18 {}
