v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcset: parks the control voltage vc at 0.85 V while set = 1 (band search, lost reference).} -400 -560 0 0 0.3 0.3 {}
T {A transmission gate ties vc to a poly divider (0.85/1.8 of vdd); the divider is gated off while set = 0.} -400 -530 0 0 0.3 0.3 {}
T {Budgets: vc within 0.85 V +- 50 mV in 0.3 us from either rail; 0.85 V +- 20 mV at tt with 2 uA load.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -360 -300 0 0 {name=p1 lab=vc}
C {ipin.sym} -360 -270 0 0 {name=p2 lab=set}
C {iopin.sym} -360 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -360 -210 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l_MPI_0 lab=vdd}
C {lab_pin.sym} 120 -170 0 0 {name=l_MPI_1 lab=setb}
C {lab_pin.sym} 80 -200 0 0 {name=l_MPI_2 lab=set}
C {lab_pin.sym} 120 -200 0 0 {name=l_MPI_3 lab=vdd}
T {set inverter: minimum, drives two gates} 40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l_MNI_0 lab=setb}
C {lab_pin.sym} 540 -170 0 0 {name=l_MNI_1 lab=vss}
C {lab_pin.sym} 500 -200 0 0 {name=l_MNI_2 lab=set}
C {lab_pin.sym} 540 -200 0 0 {name=l_MNI_3 lab=vss}
T {set inverter: minimum} 460 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -200 0 0 {name=MPH W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -230 0 0 {name=l_MPH_0 lab=vdd}
C {lab_pin.sym} 960 -170 0 0 {name=l_MPH_1 lab=top}
C {lab_pin.sym} 920 -200 0 0 {name=l_MPH_2 lab=setb}
C {lab_pin.sym} 960 -200 0 0 {name=l_MPH_3 lab=vdd}
T {divider header: off when set = 0 (no divider current);} 880 -130 0 0 0.2 0.2 {}
T {Ron about 0.46 kOhm at 60 uA, counted in the top arm} 880 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -200 0 0 {name=RT L=14.66 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -230 0 0 {name=l_RT_0 lab=top}
C {lab_pin.sym} 1360 -170 0 0 {name=l_RT_1 lab=mid}
C {lab_pin.sym} 1340 -200 0 0 {name=l_RT_2 lab=vss}
T {top arm: 15.0 kOhm, with MPH 15.5 kOhm (0.95 V of 1.8 V)} 1300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 60 0 0 {name=RB L=13.44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 30 0 0 {name=l_RB_0 lab=mid}
C {lab_pin.sym} 100 90 0 0 {name=l_RB_1 lab=vss}
C {lab_pin.sym} 80 60 0 0 {name=l_RB_2 lab=vss}
T {bottom arm: 14.3 kOhm (0.85 V); Thevenin 7.6 kOhm, low enough} 40 130 0 0 0.2 0.2 {}
T {that 2 uA moves vc by < 20 mV; costs 60 uA while set = 1} 40 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MTN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l_MTN_0 lab=vc}
C {lab_pin.sym} 540 90 0 0 {name=l_MTN_1 lab=mid}
C {lab_pin.sym} 500 60 0 0 {name=l_MTN_2 lab=set}
C {lab_pin.sym} 540 60 0 0 {name=l_MTN_3 lab=vss}
T {switch n: with MTP about 0.6 kOhm at 0.85 V (tt), wide enough} 460 130 0 0 0.2 0.2 {}
T {for the 20 mV hold at ss; total 8.2 kOhm x 2.02 pF = 17 ns} 460 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=MTP W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 30 0 0 {name=l_MTP_0 lab=mid}
C {lab_pin.sym} 960 90 0 0 {name=l_MTP_1 lab=vc}
C {lab_pin.sym} 920 60 0 0 {name=l_MTP_2 lab=setb}
C {lab_pin.sym} 960 60 0 0 {name=l_MTP_3 lab=vdd}
T {switch p: 2x the n; carries most of the pull-down from vdd} 880 130 0 0 0.2 0.2 {}
C {capa.sym} 1360 60 0 0 {name=cw_setb value=4f m=1}
C {lab_pin.sym} 1360 30 0 0 {name=l_cw_setb_0 lab=setb}
C {lab_pin.sym} 1360 90 0 0 {name=l_cw_setb_1 lab=vss}
T {wire load, fan-out 2} 1300 130 0 0 0.2 0.2 {}
C {capa.sym} 100 320 0 0 {name=cw_mid value=2f m=1}
C {lab_pin.sym} 100 290 0 0 {name=l_cw_mid_0 lab=mid}
C {lab_pin.sym} 100 350 0 0 {name=l_cw_mid_1 lab=vss}
T {wire load, fan-out 1} 40 390 0 0 0.2 0.2 {}
