v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmon: control-voltage monitor of friar-clock. On each rising edge of ck (31.25 MHz reference)} -400 -560 0 0 0.3 0.3 {}
T {hi := vc > 1.15 V (n-input StrongARM) and lo := vc < 0.55 V (p-input StrongARM); buffered SR latches hold} -400 -530 0 0 0.3 0.3 {}
T {the result for the whole period. Thresholds from a poly divider of vdd (13:12:11), about 4.5 uA.} -400 -500 0 0 0.3 0.3 {}
T {vc and the taps reach the latches through always-on cascoded preamps, so no clocked gate sits on vc.} -400 -470 0 0 0.3 0.3 {}
C {iopin.sym} -360 -300 0 0 {name=p1 lab=vc}
C {ipin.sym} -360 -270 0 0 {name=p2 lab=ck}
C {opin.sym} -360 -240 0 0 {name=p3 lab=hi}
C {opin.sym} -360 -210 0 0 {name=p4 lab=lo}
C {iopin.sym} -360 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -360 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -200 0 0 {name=RA L=21.67 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -230 0 0 {name=l_RA_0 lab=vdd}
C {lab_pin.sym} 100 -170 0 0 {name=l_RA_1 lab=vth_hi}
C {lab_pin.sym} 80 -200 0 0 {name=l_RA_2 lab=vss}
T {divider top: 144 kOhm (0.65 V of 1.8 V); about 4.5 uA through} 40 -130 0 0 0.2 0.2 {}
T {the divider, 8 uW} 40 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -200 0 0 {name=RB L=20.23 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -230 0 0 {name=l_RB_0 lab=vth_hi}
C {lab_pin.sym} 520 -170 0 0 {name=l_RB_1 lab=vth_lo}
C {lab_pin.sym} 500 -200 0 0 {name=l_RB_2 lab=vss}
T {divider middle: 133 kOhm (0.60 V)} 460 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 940 -200 0 0 {name=RC L=18.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -230 0 0 {name=l_RC_0 lab=vth_lo}
C {lab_pin.sym} 940 -170 0 0 {name=l_RC_1 lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l_RC_2 lab=vss}
T {divider bottom: 122 kOhm (0.55 V)} 880 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -200 0 0 {name=MCH W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 0 {name=l_MCH_0 lab=vss}
C {lab_pin.sym} 1380 -170 0 0 {name=l_MCH_1 lab=vss}
C {lab_pin.sym} 1340 -200 0 0 {name=l_MCH_2 lab=vth_hi}
C {lab_pin.sym} 1380 -200 0 0 {name=l_MCH_3 lab=vss}
T {decoupling of vth_hi, about 0.49 pF (inverted n gate):} 1300 -130 0 0 0.2 0.2 {}
T {absorbs the latch kick on the 92 kOhm node} 1300 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=MCL W=8 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l_MCL_0 lab=vdd}
C {lab_pin.sym} 120 90 0 0 {name=l_MCL_1 lab=vdd}
C {lab_pin.sym} 80 60 0 0 {name=l_MCL_2 lab=vth_lo}
C {lab_pin.sym} 120 60 0 0 {name=l_MCL_3 lab=vdd}
T {decoupling of vth_lo, about 0.43 pF (inverted p gate} 40 130 0 0 0.2 0.2 {}
T {at 0.55 V, n gate would be near threshold)} 40 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MHT W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l_MHT_0 lab=th}
C {lab_pin.sym} 540 90 0 0 {name=l_MHT_1 lab=vss}
C {lab_pin.sym} 500 60 0 0 {name=l_MHT_2 lab=ck}
C {lab_pin.sym} 540 60 0 0 {name=l_MHT_3 lab=vss}
T {hi tail: switch, 2 um for a fast decision} 460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 60 0 0 {name=MH1 W=1.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 30 0 0 {name=l_MH1_0 lab=xh1}
C {lab_pin.sym} 960 90 0 0 {name=l_MH1_1 lab=th}
C {lab_pin.sym} 920 60 0 0 {name=l_MH1_2 lab=ahp}
C {lab_pin.sym} 960 60 0 0 {name=l_MH1_3 lab=vss}
T {hi latch input on ahp: L = 2x min for matching, W = 1 um} 880 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 60 0 0 {name=MH2 W=1.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l_MH2_0 lab=xh2}
C {lab_pin.sym} 1380 90 0 0 {name=l_MH2_1 lab=th}
C {lab_pin.sym} 1340 60 0 0 {name=l_MH2_2 lab=ahn}
C {lab_pin.sym} 1380 60 0 0 {name=l_MH2_3 lab=vss}
T {hi latch input on ahn, equal to MH1} 1300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MH3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l_MH3_0 lab=oh1}
C {lab_pin.sym} 120 350 0 0 {name=l_MH3_1 lab=xh1}
C {lab_pin.sym} 80 320 0 0 {name=l_MH3_2 lab=oh2}
C {lab_pin.sym} 120 320 0 0 {name=l_MH3_3 lab=vss}
T {latch n} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MH4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l_MH4_0 lab=oh2}
C {lab_pin.sym} 540 350 0 0 {name=l_MH4_1 lab=xh2}
C {lab_pin.sym} 500 320 0 0 {name=l_MH4_2 lab=oh1}
C {lab_pin.sym} 540 320 0 0 {name=l_MH4_3 lab=vss}
T {latch n} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 320 0 0 {name=MH5 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l_MH5_0 lab=vdd}
C {lab_pin.sym} 960 350 0 0 {name=l_MH5_1 lab=oh1}
C {lab_pin.sym} 920 320 0 0 {name=l_MH5_2 lab=oh2}
C {lab_pin.sym} 960 320 0 0 {name=l_MH5_3 lab=vdd}
T {latch p} 880 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 320 0 0 {name=MH6 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 290 0 0 {name=l_MH6_0 lab=vdd}
C {lab_pin.sym} 1380 350 0 0 {name=l_MH6_1 lab=oh2}
C {lab_pin.sym} 1340 320 0 0 {name=l_MH6_2 lab=oh1}
C {lab_pin.sym} 1380 320 0 0 {name=l_MH6_3 lab=vdd}
T {latch p} 1300 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=MH7 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 550 0 0 {name=l_MH7_0 lab=vdd}
C {lab_pin.sym} 120 610 0 0 {name=l_MH7_1 lab=oh1}
C {lab_pin.sym} 80 580 0 0 {name=l_MH7_2 lab=ck}
C {lab_pin.sym} 120 580 0 0 {name=l_MH7_3 lab=vdd}
T {precharge while ck = 0} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 580 0 0 {name=MH8 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 550 0 0 {name=l_MH8_0 lab=vdd}
C {lab_pin.sym} 540 610 0 0 {name=l_MH8_1 lab=oh2}
C {lab_pin.sym} 500 580 0 0 {name=l_MH8_2 lab=ck}
C {lab_pin.sym} 540 580 0 0 {name=l_MH8_3 lab=vdd}
T {precharge while ck = 0} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 580 0 0 {name=MH9 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 550 0 0 {name=l_MH9_0 lab=vdd}
C {lab_pin.sym} 960 610 0 0 {name=l_MH9_1 lab=xh1}
C {lab_pin.sym} 920 580 0 0 {name=l_MH9_2 lab=ck}
C {lab_pin.sym} 960 580 0 0 {name=l_MH9_3 lab=vdd}
T {precharge of the input drains:} 880 650 0 0 0.2 0.2 {}
T {no memory between decisions} 880 668 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 580 0 0 {name=MH10 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 550 0 0 {name=l_MH10_0 lab=vdd}
C {lab_pin.sym} 1380 610 0 0 {name=l_MH10_1 lab=xh2}
C {lab_pin.sym} 1340 580 0 0 {name=l_MH10_2 lab=ck}
C {lab_pin.sym} 1380 580 0 0 {name=l_MH10_3 lab=vdd}
T {precharge of the input drains} 1300 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 840 0 0 {name=MH11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 0 0 {name=l_MH11_0 lab=vdd}
C {lab_pin.sym} 120 870 0 0 {name=l_MH11_1 lab=sh}
C {lab_pin.sym} 80 840 0 0 {name=l_MH11_2 lab=oh1}
C {lab_pin.sym} 120 840 0 0 {name=l_MH11_3 lab=vdd}
T {buffer of oh1: the latch behind it would load oh1 and oh2} 40 910 0 0 0.2 0.2 {}
T {unequally, by its state (hysteresis, see Failures)} 40 928 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=MH12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 810 0 0 {name=l_MH12_0 lab=sh}
C {lab_pin.sym} 540 870 0 0 {name=l_MH12_1 lab=vss}
C {lab_pin.sym} 500 840 0 0 {name=l_MH12_2 lab=oh1}
C {lab_pin.sym} 540 840 0 0 {name=l_MH12_3 lab=vss}
T {buffer of oh1: sh = 1 when vc > vth_hi} 460 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 840 0 0 {name=MH13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 810 0 0 {name=l_MH13_0 lab=vdd}
C {lab_pin.sym} 960 870 0 0 {name=l_MH13_1 lab=rh}
C {lab_pin.sym} 920 840 0 0 {name=l_MH13_2 lab=oh2}
C {lab_pin.sym} 960 840 0 0 {name=l_MH13_3 lab=vdd}
T {buffer of oh2, equal to the oh1 buffer} 880 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 840 0 0 {name=MH14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 810 0 0 {name=l_MH14_0 lab=rh}
C {lab_pin.sym} 1380 870 0 0 {name=l_MH14_1 lab=vss}
C {lab_pin.sym} 1340 840 0 0 {name=l_MH14_2 lab=oh2}
C {lab_pin.sym} 1380 840 0 0 {name=l_MH14_3 lab=vss}
T {buffer of oh2: rh = 1 when vc < vth_hi} 1300 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MH15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l_MH15_0 lab=qh}
C {lab_pin.sym} 120 1130 0 0 {name=l_MH15_1 lab=vss}
C {lab_pin.sym} 80 1100 0 0 {name=l_MH15_2 lab=rh}
C {lab_pin.sym} 120 1100 0 0 {name=l_MH15_3 lab=vss}
T {NOR SR latch: qh = nor(rh, qhb)} 40 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=MH16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l_MH16_0 lab=qh}
C {lab_pin.sym} 540 1130 0 0 {name=l_MH16_1 lab=vss}
C {lab_pin.sym} 500 1100 0 0 {name=l_MH16_2 lab=qhb}
C {lab_pin.sym} 540 1100 0 0 {name=l_MH16_3 lab=vss}
T {NOR latch} 460 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1100 0 0 {name=MH17 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l_MH17_0 lab=ph1}
C {lab_pin.sym} 960 1130 0 0 {name=l_MH17_1 lab=qh}
C {lab_pin.sym} 920 1100 0 0 {name=l_MH17_2 lab=rh}
C {lab_pin.sym} 960 1100 0 0 {name=l_MH17_3 lab=vdd}
T {NOR latch, series p 4x the n} 880 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1100 0 0 {name=MH18 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1070 0 0 {name=l_MH18_0 lab=vdd}
C {lab_pin.sym} 1380 1130 0 0 {name=l_MH18_1 lab=ph1}
C {lab_pin.sym} 1340 1100 0 0 {name=l_MH18_2 lab=qhb}
C {lab_pin.sym} 1380 1100 0 0 {name=l_MH18_3 lab=vdd}
T {NOR latch} 1300 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1360 0 0 {name=MH23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1330 0 0 {name=l_MH23_0 lab=qhb}
C {lab_pin.sym} 120 1390 0 0 {name=l_MH23_1 lab=vss}
C {lab_pin.sym} 80 1360 0 0 {name=l_MH23_2 lab=sh}
C {lab_pin.sym} 120 1360 0 0 {name=l_MH23_3 lab=vss}
T {NOR latch: qhb = nor(sh, qh)} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1360 0 0 {name=MH24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1330 0 0 {name=l_MH24_0 lab=qhb}
C {lab_pin.sym} 540 1390 0 0 {name=l_MH24_1 lab=vss}
C {lab_pin.sym} 500 1360 0 0 {name=l_MH24_2 lab=qh}
C {lab_pin.sym} 540 1360 0 0 {name=l_MH24_3 lab=vss}
T {NOR latch} 460 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1360 0 0 {name=MH25 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1330 0 0 {name=l_MH25_0 lab=ph2}
C {lab_pin.sym} 960 1390 0 0 {name=l_MH25_1 lab=qhb}
C {lab_pin.sym} 920 1360 0 0 {name=l_MH25_2 lab=sh}
C {lab_pin.sym} 960 1360 0 0 {name=l_MH25_3 lab=vdd}
T {NOR latch} 880 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1360 0 0 {name=MH26 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1330 0 0 {name=l_MH26_0 lab=vdd}
C {lab_pin.sym} 1380 1390 0 0 {name=l_MH26_1 lab=ph2}
C {lab_pin.sym} 1340 1360 0 0 {name=l_MH26_2 lab=qh}
C {lab_pin.sym} 1380 1360 0 0 {name=l_MH26_3 lab=vdd}
T {NOR latch} 1300 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1620 0 0 {name=MH19 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1590 0 0 {name=l_MH19_0 lab=vdd}
C {lab_pin.sym} 120 1650 0 0 {name=l_MH19_1 lab=hi}
C {lab_pin.sym} 80 1620 0 0 {name=l_MH19_2 lab=qhb}
C {lab_pin.sym} 120 1620 0 0 {name=l_MH19_3 lab=vdd}
T {output inverter: hi = not qhb = qh} 40 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1620 0 0 {name=MH20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1590 0 0 {name=l_MH20_0 lab=hi}
C {lab_pin.sym} 540 1650 0 0 {name=l_MH20_1 lab=vss}
C {lab_pin.sym} 500 1620 0 0 {name=l_MH20_2 lab=qhb}
C {lab_pin.sym} 540 1620 0 0 {name=l_MH20_3 lab=vss}
T {output inverter} 460 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1620 0 0 {name=MH21 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1590 0 0 {name=l_MH21_0 lab=vdd}
C {lab_pin.sym} 960 1650 0 0 {name=l_MH21_1 lab=qhd}
C {lab_pin.sym} 920 1620 0 0 {name=l_MH21_2 lab=qh}
C {lab_pin.sym} 960 1620 0 0 {name=l_MH21_3 lab=vdd}
T {dummy inverter: equal load on qh and qhb} 880 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1620 0 0 {name=MH22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1590 0 0 {name=l_MH22_0 lab=qhd}
C {lab_pin.sym} 1380 1650 0 0 {name=l_MH22_1 lab=vss}
C {lab_pin.sym} 1340 1620 0 0 {name=l_MH22_2 lab=qh}
C {lab_pin.sym} 1380 1620 0 0 {name=l_MH22_3 lab=vss}
T {dummy inverter} 1300 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1880 0 0 {name=MCKP W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1850 0 0 {name=l_MCKP_0 lab=vdd}
C {lab_pin.sym} 120 1910 0 0 {name=l_MCKP_1 lab=ckb}
C {lab_pin.sym} 80 1880 0 0 {name=l_MCKP_2 lab=ck}
C {lab_pin.sym} 120 1880 0 0 {name=l_MCKP_3 lab=vdd}
T {clock inverter for the p comparator} 40 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1880 0 0 {name=MCKN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1850 0 0 {name=l_MCKN_0 lab=ckb}
C {lab_pin.sym} 540 1910 0 0 {name=l_MCKN_1 lab=vss}
C {lab_pin.sym} 500 1880 0 0 {name=l_MCKN_2 lab=ck}
C {lab_pin.sym} 540 1880 0 0 {name=l_MCKN_3 lab=vss}
T {clock inverter} 460 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1880 0 0 {name=MLT W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1850 0 0 {name=l_MLT_0 lab=vdd}
C {lab_pin.sym} 960 1910 0 0 {name=l_MLT_1 lab=tl}
C {lab_pin.sym} 920 1880 0 0 {name=l_MLT_2 lab=ckb}
C {lab_pin.sym} 960 1880 0 0 {name=l_MLT_3 lab=vdd}
T {lo tail: switch, 2x the n tail for equal speed} 880 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1880 0 0 {name=ML1 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1850 0 0 {name=l_ML1_0 lab=tl}
C {lab_pin.sym} 1380 1910 0 0 {name=l_ML1_1 lab=yl1}
C {lab_pin.sym} 1340 1880 0 0 {name=l_ML1_2 lab=alp}
C {lab_pin.sym} 1380 1880 0 0 {name=l_ML1_3 lab=vdd}
T {lo latch input on alp: p, 1/0.3 um like the n inputs} 1300 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2140 0 0 {name=ML2 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2110 0 0 {name=l_ML2_0 lab=tl}
C {lab_pin.sym} 120 2170 0 0 {name=l_ML2_1 lab=yl2}
C {lab_pin.sym} 80 2140 0 0 {name=l_ML2_2 lab=aln}
C {lab_pin.sym} 120 2140 0 0 {name=l_ML2_3 lab=vdd}
T {lo latch input on aln, equal to ML1} 40 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2140 0 0 {name=ML3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2110 0 0 {name=l_ML3_0 lab=yl1}
C {lab_pin.sym} 540 2170 0 0 {name=l_ML3_1 lab=ol1}
C {lab_pin.sym} 500 2140 0 0 {name=l_ML3_2 lab=ol2}
C {lab_pin.sym} 540 2140 0 0 {name=l_ML3_3 lab=vdd}
T {latch p} 460 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2140 0 0 {name=ML4 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2110 0 0 {name=l_ML4_0 lab=yl2}
C {lab_pin.sym} 960 2170 0 0 {name=l_ML4_1 lab=ol2}
C {lab_pin.sym} 920 2140 0 0 {name=l_ML4_2 lab=ol1}
C {lab_pin.sym} 960 2140 0 0 {name=l_ML4_3 lab=vdd}
T {latch p} 880 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2140 0 0 {name=ML5 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2110 0 0 {name=l_ML5_0 lab=ol1}
C {lab_pin.sym} 1380 2170 0 0 {name=l_ML5_1 lab=vss}
C {lab_pin.sym} 1340 2140 0 0 {name=l_ML5_2 lab=ol2}
C {lab_pin.sym} 1380 2140 0 0 {name=l_ML5_3 lab=vss}
T {latch n} 1300 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2400 0 0 {name=ML6 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2370 0 0 {name=l_ML6_0 lab=ol2}
C {lab_pin.sym} 120 2430 0 0 {name=l_ML6_1 lab=vss}
C {lab_pin.sym} 80 2400 0 0 {name=l_ML6_2 lab=ol1}
C {lab_pin.sym} 120 2400 0 0 {name=l_ML6_3 lab=vss}
T {latch n} 40 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2400 0 0 {name=ML7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l_ML7_0 lab=ol1}
C {lab_pin.sym} 540 2430 0 0 {name=l_ML7_1 lab=vss}
C {lab_pin.sym} 500 2400 0 0 {name=l_ML7_2 lab=ckb}
C {lab_pin.sym} 540 2400 0 0 {name=l_ML7_3 lab=vss}
T {discharge while ck = 0} 460 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2400 0 0 {name=ML8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2370 0 0 {name=l_ML8_0 lab=ol2}
C {lab_pin.sym} 960 2430 0 0 {name=l_ML8_1 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l_ML8_2 lab=ckb}
C {lab_pin.sym} 960 2400 0 0 {name=l_ML8_3 lab=vss}
T {discharge while ck = 0} 880 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2400 0 0 {name=ML9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2370 0 0 {name=l_ML9_0 lab=yl1}
C {lab_pin.sym} 1380 2430 0 0 {name=l_ML9_1 lab=vss}
C {lab_pin.sym} 1340 2400 0 0 {name=l_ML9_2 lab=ckb}
C {lab_pin.sym} 1380 2400 0 0 {name=l_ML9_3 lab=vss}
T {discharge of the input drains} 1300 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2660 0 0 {name=ML10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2630 0 0 {name=l_ML10_0 lab=yl2}
C {lab_pin.sym} 120 2690 0 0 {name=l_ML10_1 lab=vss}
C {lab_pin.sym} 80 2660 0 0 {name=l_ML10_2 lab=ckb}
C {lab_pin.sym} 120 2660 0 0 {name=l_ML10_3 lab=vss}
T {discharge of the input drains} 40 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2660 0 0 {name=ML11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2630 0 0 {name=l_ML11_0 lab=vdd}
C {lab_pin.sym} 540 2690 0 0 {name=l_ML11_1 lab=sl}
C {lab_pin.sym} 500 2660 0 0 {name=l_ML11_2 lab=ol1}
C {lab_pin.sym} 540 2660 0 0 {name=l_ML11_3 lab=vdd}
T {buffer of ol1 (equal loads, as for hi):} 460 2730 0 0 0.2 0.2 {}
T {sl = 0 when vc < vth_lo} 460 2748 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2660 0 0 {name=ML12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2630 0 0 {name=l_ML12_0 lab=sl}
C {lab_pin.sym} 960 2690 0 0 {name=l_ML12_1 lab=vss}
C {lab_pin.sym} 920 2660 0 0 {name=l_ML12_2 lab=ol1}
C {lab_pin.sym} 960 2660 0 0 {name=l_ML12_3 lab=vss}
T {buffer of ol1} 880 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2660 0 0 {name=ML13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2630 0 0 {name=l_ML13_0 lab=vdd}
C {lab_pin.sym} 1380 2690 0 0 {name=l_ML13_1 lab=rl}
C {lab_pin.sym} 1340 2660 0 0 {name=l_ML13_2 lab=ol2}
C {lab_pin.sym} 1380 2660 0 0 {name=l_ML13_3 lab=vdd}
T {buffer of ol2, equal to the ol1 buffer} 1300 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2920 0 0 {name=ML14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2890 0 0 {name=l_ML14_0 lab=rl}
C {lab_pin.sym} 120 2950 0 0 {name=l_ML14_1 lab=vss}
C {lab_pin.sym} 80 2920 0 0 {name=l_ML14_2 lab=ol2}
C {lab_pin.sym} 120 2920 0 0 {name=l_ML14_3 lab=vss}
T {buffer of ol2: rl = 0 when vc > vth_lo} 40 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2920 0 0 {name=ML15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2890 0 0 {name=l_ML15_0 lab=vdd}
C {lab_pin.sym} 540 2950 0 0 {name=l_ML15_1 lab=ql}
C {lab_pin.sym} 500 2920 0 0 {name=l_ML15_2 lab=sl}
C {lab_pin.sym} 540 2920 0 0 {name=l_ML15_3 lab=vdd}
T {NAND SR latch: ql = nand(sl, qlb)} 460 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2920 0 0 {name=ML16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2890 0 0 {name=l_ML16_0 lab=vdd}
C {lab_pin.sym} 960 2950 0 0 {name=l_ML16_1 lab=ql}
C {lab_pin.sym} 920 2920 0 0 {name=l_ML16_2 lab=qlb}
C {lab_pin.sym} 960 2920 0 0 {name=l_ML16_3 lab=vdd}
T {NAND latch} 880 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2920 0 0 {name=ML17 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2890 0 0 {name=l_ML17_0 lab=ql}
C {lab_pin.sym} 1380 2950 0 0 {name=l_ML17_1 lab=nl1}
C {lab_pin.sym} 1340 2920 0 0 {name=l_ML17_2 lab=sl}
C {lab_pin.sym} 1380 2920 0 0 {name=l_ML17_3 lab=vss}
T {NAND latch, series n 2x} 1300 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3180 0 0 {name=ML18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3150 0 0 {name=l_ML18_0 lab=nl1}
C {lab_pin.sym} 120 3210 0 0 {name=l_ML18_1 lab=vss}
C {lab_pin.sym} 80 3180 0 0 {name=l_ML18_2 lab=qlb}
C {lab_pin.sym} 120 3180 0 0 {name=l_ML18_3 lab=vss}
T {NAND latch} 40 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3180 0 0 {name=ML23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3150 0 0 {name=l_ML23_0 lab=vdd}
C {lab_pin.sym} 540 3210 0 0 {name=l_ML23_1 lab=qlb}
C {lab_pin.sym} 500 3180 0 0 {name=l_ML23_2 lab=rl}
C {lab_pin.sym} 540 3180 0 0 {name=l_ML23_3 lab=vdd}
T {NAND latch: qlb = nand(rl, ql)} 460 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 3180 0 0 {name=ML24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 3150 0 0 {name=l_ML24_0 lab=vdd}
C {lab_pin.sym} 960 3210 0 0 {name=l_ML24_1 lab=qlb}
C {lab_pin.sym} 920 3180 0 0 {name=l_ML24_2 lab=ql}
C {lab_pin.sym} 960 3180 0 0 {name=l_ML24_3 lab=vdd}
T {NAND latch} 880 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3180 0 0 {name=ML25 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3150 0 0 {name=l_ML25_0 lab=qlb}
C {lab_pin.sym} 1380 3210 0 0 {name=l_ML25_1 lab=nl2}
C {lab_pin.sym} 1340 3180 0 0 {name=l_ML25_2 lab=rl}
C {lab_pin.sym} 1380 3180 0 0 {name=l_ML25_3 lab=vss}
T {NAND latch} 1300 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3440 0 0 {name=ML26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3410 0 0 {name=l_ML26_0 lab=nl2}
C {lab_pin.sym} 120 3470 0 0 {name=l_ML26_1 lab=vss}
C {lab_pin.sym} 80 3440 0 0 {name=l_ML26_2 lab=ql}
C {lab_pin.sym} 120 3440 0 0 {name=l_ML26_3 lab=vss}
T {NAND latch} 40 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3440 0 0 {name=ML19 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3410 0 0 {name=l_ML19_0 lab=vdd}
C {lab_pin.sym} 540 3470 0 0 {name=l_ML19_1 lab=lo}
C {lab_pin.sym} 500 3440 0 0 {name=l_ML19_2 lab=qlb}
C {lab_pin.sym} 540 3440 0 0 {name=l_ML19_3 lab=vdd}
T {output inverter: lo = not qlb = ql} 460 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 3440 0 0 {name=ML20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 3410 0 0 {name=l_ML20_0 lab=lo}
C {lab_pin.sym} 960 3470 0 0 {name=l_ML20_1 lab=vss}
C {lab_pin.sym} 920 3440 0 0 {name=l_ML20_2 lab=qlb}
C {lab_pin.sym} 960 3440 0 0 {name=l_ML20_3 lab=vss}
T {output inverter} 880 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 3440 0 0 {name=ML21 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3410 0 0 {name=l_ML21_0 lab=vdd}
C {lab_pin.sym} 1380 3470 0 0 {name=l_ML21_1 lab=qld}
C {lab_pin.sym} 1340 3440 0 0 {name=l_ML21_2 lab=ql}
C {lab_pin.sym} 1380 3440 0 0 {name=l_ML21_3 lab=vdd}
T {dummy inverter: equal load on ql and qlb} 1300 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3700 0 0 {name=ML22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3670 0 0 {name=l_ML22_0 lab=qld}
C {lab_pin.sym} 120 3730 0 0 {name=l_ML22_1 lab=vss}
C {lab_pin.sym} 80 3700 0 0 {name=l_ML22_2 lab=ql}
C {lab_pin.sym} 120 3700 0 0 {name=l_ML22_3 lab=vss}
T {dummy inverter} 40 3770 0 0 0.2 0.2 {}
C {capa.sym} 520 3700 0 0 {name=cw_ckb value=10f m=1}
C {lab_pin.sym} 520 3670 0 0 {name=l_cw_ckb_0 lab=ckb}
C {lab_pin.sym} 520 3730 0 0 {name=l_cw_ckb_1 lab=vss}
T {wire load, fan-out 5} 460 3770 0 0 0.2 0.2 {}
C {capa.sym} 940 3700 0 0 {name=cw_oh1 value=2f m=1}
C {lab_pin.sym} 940 3670 0 0 {name=l_cw_oh1_0 lab=oh1}
C {lab_pin.sym} 940 3730 0 0 {name=l_cw_oh1_1 lab=vss}
T {wire load, fan-out 1} 880 3770 0 0 0.2 0.2 {}
C {capa.sym} 1360 3700 0 0 {name=cw_oh2 value=2f m=1}
C {lab_pin.sym} 1360 3670 0 0 {name=l_cw_oh2_0 lab=oh2}
C {lab_pin.sym} 1360 3730 0 0 {name=l_cw_oh2_1 lab=vss}
T {wire load, fan-out 1} 1300 3770 0 0 0.2 0.2 {}
C {capa.sym} 100 3960 0 0 {name=cw_ol1 value=2f m=1}
C {lab_pin.sym} 100 3930 0 0 {name=l_cw_ol1_0 lab=ol1}
C {lab_pin.sym} 100 3990 0 0 {name=l_cw_ol1_1 lab=vss}
T {wire load, fan-out 1} 40 4030 0 0 0.2 0.2 {}
C {capa.sym} 520 3960 0 0 {name=cw_ol2 value=2f m=1}
C {lab_pin.sym} 520 3930 0 0 {name=l_cw_ol2_0 lab=ol2}
C {lab_pin.sym} 520 3990 0 0 {name=l_cw_ol2_1 lab=vss}
T {wire load, fan-out 1} 460 4030 0 0 0.2 0.2 {}
C {capa.sym} 940 3960 0 0 {name=cw_sh value=2f m=1}
C {lab_pin.sym} 940 3930 0 0 {name=l_cw_sh_0 lab=sh}
C {lab_pin.sym} 940 3990 0 0 {name=l_cw_sh_1 lab=vss}
T {wire load, fan-out 1} 880 4030 0 0 0.2 0.2 {}
C {capa.sym} 1360 3960 0 0 {name=cw_rh value=2f m=1}
C {lab_pin.sym} 1360 3930 0 0 {name=l_cw_rh_0 lab=rh}
C {lab_pin.sym} 1360 3990 0 0 {name=l_cw_rh_1 lab=vss}
T {wire load, fan-out 1} 1300 4030 0 0 0.2 0.2 {}
C {capa.sym} 100 4220 0 0 {name=cw_sl value=2f m=1}
C {lab_pin.sym} 100 4190 0 0 {name=l_cw_sl_0 lab=sl}
C {lab_pin.sym} 100 4250 0 0 {name=l_cw_sl_1 lab=vss}
T {wire load, fan-out 1} 40 4290 0 0 0.2 0.2 {}
C {capa.sym} 520 4220 0 0 {name=cw_rl value=2f m=1}
C {lab_pin.sym} 520 4190 0 0 {name=l_cw_rl_0 lab=rl}
C {lab_pin.sym} 520 4250 0 0 {name=l_cw_rl_1 lab=vss}
T {wire load, fan-out 1} 460 4290 0 0 0.2 0.2 {}
C {capa.sym} 940 4220 0 0 {name=cw_vth_hi value=2f m=1}
C {lab_pin.sym} 940 4190 0 0 {name=l_cw_vth_hi_0 lab=vth_hi}
C {lab_pin.sym} 940 4250 0 0 {name=l_cw_vth_hi_1 lab=vss}
T {wire load, fan-out 1} 880 4290 0 0 0.2 0.2 {}
C {capa.sym} 1360 4220 0 0 {name=cw_vth_lo value=2f m=1}
C {lab_pin.sym} 1360 4190 0 0 {name=l_cw_vth_lo_0 lab=vth_lo}
C {lab_pin.sym} 1360 4250 0 0 {name=l_cw_vth_lo_1 lab=vss}
T {wire load, fan-out 1} 1300 4290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4480 0 0 {name=MHA1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4450 0 0 {name=l_MHA1_0 lab=chn}
C {lab_pin.sym} 120 4510 0 0 {name=l_MHA1_1 lab=tha}
C {lab_pin.sym} 80 4480 0 0 {name=l_MHA1_2 lab=vc}
C {lab_pin.sym} 120 4480 0 0 {name=l_MHA1_3 lab=vss}
T {hi preamp on vc: never switched, so vc} 40 4550 0 0 0.2 0.2 {}
T {sees no clocked gate; 2/0.5 for gm and match} 40 4568 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4480 0 0 {name=MHA2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4450 0 0 {name=l_MHA2_0 lab=chp}
C {lab_pin.sym} 540 4510 0 0 {name=l_MHA2_1 lab=tha}
C {lab_pin.sym} 500 4480 0 0 {name=l_MHA2_2 lab=vth_hi}
C {lab_pin.sym} 540 4480 0 0 {name=l_MHA2_3 lab=vss}
T {hi preamp on the 1.15 V tap, equal to MHA1} 460 4550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 4480 0 0 {name=MHC1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 4450 0 0 {name=l_MHC1_0 lab=ahn}
C {lab_pin.sym} 960 4510 0 0 {name=l_MHC1_1 lab=chn}
C {lab_pin.sym} 920 4480 0 0 {name=l_MHC1_2 lab=vdd}
C {lab_pin.sym} 960 4480 0 0 {name=l_MHC1_3 lab=vss}
T {cascode, gate on vdd: keeps the latch kick} 880 4550 0 0 0.2 0.2 {}
T {on ahn off the drain of MHA1; minimum L} 880 4568 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 4480 0 0 {name=MHC2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 4450 0 0 {name=l_MHC2_0 lab=ahp}
C {lab_pin.sym} 1380 4510 0 0 {name=l_MHC2_1 lab=chp}
C {lab_pin.sym} 1340 4480 0 0 {name=l_MHC2_2 lab=vdd}
C {lab_pin.sym} 1380 4480 0 0 {name=l_MHC2_3 lab=vss}
T {cascode, equal to MHC1} 1300 4550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4740 0 0 {name=MHAT W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4710 0 0 {name=l_MHAT_0 lab=tha}
C {lab_pin.sym} 120 4770 0 0 {name=l_MHAT_1 lab=vss}
C {lab_pin.sym} 80 4740 0 0 {name=l_MHAT_2 lab=vth_hi}
C {lab_pin.sym} 120 4740 0 0 {name=l_MHAT_3 lab=vss}
T {hi preamp tail, biased by the tap (no bias pin):} 40 4810 0 0 0.2 0.2 {}
T {L = 10 for 1.4 uA at tt (0.8-2.4 uA)} 40 4828 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 4740 0 0 {name=RHL1 L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 4710 0 0 {name=l_RHL1_0 lab=vdd}
C {lab_pin.sym} 520 4770 0 0 {name=l_RHL1_1 lab=ahn}
C {lab_pin.sym} 500 4740 0 0 {name=l_RHL1_2 lab=vss}
T {hi preamp load, about 300 kOhm: gain 2.6-7.0,} 460 4810 0 0 0.2 0.2 {}
T {outputs near 1.6 V for a fast n latch} 460 4828 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 940 4740 0 0 {name=RHL2 L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 4710 0 0 {name=l_RHL2_0 lab=vdd}
C {lab_pin.sym} 940 4770 0 0 {name=l_RHL2_1 lab=ahp}
C {lab_pin.sym} 920 4740 0 0 {name=l_RHL2_2 lab=vss}
T {hi preamp load, equal to RHL1} 880 4810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 4740 0 0 {name=MLAT W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 4710 0 0 {name=l_MLAT_0 lab=vdd}
C {lab_pin.sym} 1380 4770 0 0 {name=l_MLAT_1 lab=tpa}
C {lab_pin.sym} 1340 4740 0 0 {name=l_MLAT_2 lab=vth_lo}
C {lab_pin.sym} 1380 4740 0 0 {name=l_MLAT_3 lab=vdd}
T {lo preamp tail, biased by the 0.55 V tap:} 1300 4810 0 0 0.2 0.2 {}
T {L = 1 for 1.4 uA at every corner} 1300 4828 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 5000 0 0 {name=MLA1 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4970 0 0 {name=l_MLA1_0 lab=tpa}
C {lab_pin.sym} 120 5030 0 0 {name=l_MLA1_1 lab=cln}
C {lab_pin.sym} 80 5000 0 0 {name=l_MLA1_2 lab=vc}
C {lab_pin.sym} 120 5000 0 0 {name=l_MLA1_3 lab=vdd}
T {lo preamp on vc: never switched; 2/0.5 as MHA1} 40 5070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 5000 0 0 {name=MLA2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4970 0 0 {name=l_MLA2_0 lab=tpa}
C {lab_pin.sym} 540 5030 0 0 {name=l_MLA2_1 lab=clp}
C {lab_pin.sym} 500 5000 0 0 {name=l_MLA2_2 lab=vth_lo}
C {lab_pin.sym} 540 5000 0 0 {name=l_MLA2_3 lab=vdd}
T {lo preamp on the 0.55 V tap, equal to MLA1} 460 5070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 5000 0 0 {name=MLC1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 4970 0 0 {name=l_MLC1_0 lab=cln}
C {lab_pin.sym} 960 5030 0 0 {name=l_MLC1_1 lab=aln}
C {lab_pin.sym} 920 5000 0 0 {name=l_MLC1_2 lab=vss}
C {lab_pin.sym} 960 5000 0 0 {name=l_MLC1_3 lab=vdd}
T {cascode, gate on vss: keeps the latch kick} 880 5070 0 0 0.2 0.2 {}
T {on aln off the drain of MLA1; minimum L} 880 5088 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 5000 0 0 {name=MLC2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 4970 0 0 {name=l_MLC2_0 lab=clp}
C {lab_pin.sym} 1380 5030 0 0 {name=l_MLC2_1 lab=alp}
C {lab_pin.sym} 1340 5000 0 0 {name=l_MLC2_2 lab=vss}
C {lab_pin.sym} 1380 5000 0 0 {name=l_MLC2_3 lab=vdd}
T {cascode, equal to MLC1} 1300 5070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 5260 0 0 {name=RLL1 L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 5230 0 0 {name=l_RLL1_0 lab=aln}
C {lab_pin.sym} 100 5290 0 0 {name=l_RLL1_1 lab=vss}
C {lab_pin.sym} 80 5260 0 0 {name=l_RLL1_2 lab=vss}
T {lo preamp load, about 300 kOhm: gain 3.4-3.9,} 40 5330 0 0 0.2 0.2 {}
T {outputs near 0.2 V for a fast p latch} 40 5348 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 5260 0 0 {name=RLL2 L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 5230 0 0 {name=l_RLL2_0 lab=alp}
C {lab_pin.sym} 520 5290 0 0 {name=l_RLL2_1 lab=vss}
C {lab_pin.sym} 500 5260 0 0 {name=l_RLL2_2 lab=vss}
T {lo preamp load, equal to RLL1} 460 5330 0 0 0.2 0.2 {}
C {capa.sym} 940 5260 0 0 {name=cw_ahp value=2f m=1}
C {lab_pin.sym} 940 5230 0 0 {name=l_cw_ahp_0 lab=ahp}
C {lab_pin.sym} 940 5290 0 0 {name=l_cw_ahp_1 lab=vss}
T {wire load, fan-out 1} 880 5330 0 0 0.2 0.2 {}
C {capa.sym} 1360 5260 0 0 {name=cw_ahn value=2f m=1}
C {lab_pin.sym} 1360 5230 0 0 {name=l_cw_ahn_0 lab=ahn}
C {lab_pin.sym} 1360 5290 0 0 {name=l_cw_ahn_1 lab=vss}
T {wire load, fan-out 1} 1300 5330 0 0 0.2 0.2 {}
C {capa.sym} 100 5520 0 0 {name=cw_alp value=2f m=1}
C {lab_pin.sym} 100 5490 0 0 {name=l_cw_alp_0 lab=alp}
C {lab_pin.sym} 100 5550 0 0 {name=l_cw_alp_1 lab=vss}
T {wire load, fan-out 1} 40 5590 0 0 0.2 0.2 {}
C {capa.sym} 520 5520 0 0 {name=cw_aln value=2f m=1}
C {lab_pin.sym} 520 5490 0 0 {name=l_cw_aln_0 lab=aln}
C {lab_pin.sym} 520 5550 0 0 {name=l_cw_aln_1 lab=vss}
T {wire load, fan-out 1} 460 5590 0 0 0.2 0.2 {}
