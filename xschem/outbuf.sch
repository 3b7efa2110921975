v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: clock output buffer of friar-clock, ring ck to clk_out (0.5 pF kit MIM load in the bench).} -400 -560 0 0 0.3 0.3 {}
T {Four inverters (even: clk_out in phase with ck), taper about x3.2 per stage.} -400 -530 0 0 0.3 0.3 {}
T {Budgets: input gate <= 10 fF, edges <= 150 ps 10-90 %, duty 45-55 % at 1 GHz, 3.2 mW with load (tt).} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -360 -300 0 0 {name=p1 lab=ck}
C {opin.sym} -360 -270 0 0 {name=p2 lab=clk_out}
C {iopin.sym} -360 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -360 -210 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MP1 W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l_MP1_0 lab=vdd}
C {lab_pin.sym} 120 -170 0 0 {name=l_MP1_1 lab=n1}
C {lab_pin.sym} 80 -200 0 0 {name=l_MP1_2 lab=ck}
C {lab_pin.sym} 120 -200 0 0 {name=l_MP1_3 lab=vdd}
T {stage 1 p: 2.2x the n for equal edges;} 40 -130 0 0 0.2 0.2 {}
T {input gate about 4 fF (outbuf_tb, tt) < 10 fF budget} 40 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 0 {name=MN1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l_MN1_0 lab=n1}
C {lab_pin.sym} 540 -170 0 0 {name=l_MN1_1 lab=vss}
C {lab_pin.sym} 500 -200 0 0 {name=l_MN1_2 lab=ck}
C {lab_pin.sym} 540 -200 0 0 {name=l_MN1_3 lab=vss}
T {stage 1 n: smallest that keeps the} 460 -130 0 0 0.2 0.2 {}
T {taper at about 3.2 per stage} 460 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -200 0 0 {name=MP2 W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -230 0 0 {name=l_MP2_0 lab=vdd}
C {lab_pin.sym} 960 -170 0 0 {name=l_MP2_1 lab=n2}
C {lab_pin.sym} 920 -200 0 0 {name=l_MP2_2 lab=n1}
C {lab_pin.sym} 960 -200 0 0 {name=l_MP2_3 lab=vdd}
T {stage 2 p: x3.2 taper} 880 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -200 0 0 {name=MN2 W=3.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 0 {name=l_MN2_0 lab=n2}
C {lab_pin.sym} 1380 -170 0 0 {name=l_MN2_1 lab=vss}
C {lab_pin.sym} 1340 -200 0 0 {name=l_MN2_2 lab=n1}
C {lab_pin.sym} 1380 -200 0 0 {name=l_MN2_3 lab=vss}
T {stage 2 n: x3.2 taper} 1300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=MP3 W=24 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l_MP3_0 lab=vdd}
C {lab_pin.sym} 120 90 0 0 {name=l_MP3_1 lab=n3}
C {lab_pin.sym} 80 60 0 0 {name=l_MP3_2 lab=n2}
C {lab_pin.sym} 120 60 0 0 {name=l_MP3_3 lab=vdd}
T {stage 3 p: x3.4 taper, 2 fingers;} 40 130 0 0 0.2 0.2 {}
T {2.4x the n so rise and fall of the last stage match} 40 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MN3 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l_MN3_0 lab=n3}
C {lab_pin.sym} 540 90 0 0 {name=l_MN3_1 lab=vss}
C {lab_pin.sym} 500 60 0 0 {name=l_MN3_2 lab=n2}
C {lab_pin.sym} 540 60 0 0 {name=l_MN3_3 lab=vss}
T {stage 3 n: x3.2 taper, 2 fingers} 460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=MP4 W=80 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 30 0 0 {name=l_MP4_0 lab=vdd}
C {lab_pin.sym} 960 90 0 0 {name=l_MP4_1 lab=clk_out}
C {lab_pin.sym} 920 60 0 0 {name=l_MP4_2 lab=n3}
C {lab_pin.sym} 960 60 0 0 {name=l_MP4_3 lab=vdd}
T {stage 4 p: drives 0.5 pF; 2.5x the n, 8 fingers of 10 um;} 880 130 0 0 0.2 0.2 {}
T {rise <= 150 ps at ss 125 C 1.71 V} 880 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 60 0 0 {name=MN4 W=32 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l_MN4_0 lab=clk_out}
C {lab_pin.sym} 1380 90 0 0 {name=l_MN4_1 lab=vss}
C {lab_pin.sym} 1340 60 0 0 {name=l_MN4_2 lab=n3}
C {lab_pin.sym} 1380 60 0 0 {name=l_MN4_3 lab=vss}
T {stage 4 n: drives 0.5 pF, 8 fingers of 4 um;} 1300 130 0 0 0.2 0.2 {}
T {fall <= 150 ps at ss 125 C 1.71 V} 1300 148 0 0 0.2 0.2 {}
C {capa.sym} 100 320 0 0 {name=cw_n1 value=2f m=1}
C {lab_pin.sym} 100 290 0 0 {name=l_cw_n1_0 lab=n1}
C {lab_pin.sym} 100 350 0 0 {name=l_cw_n1_1 lab=vss}
T {wire load, fan-out 1} 40 390 0 0 0.2 0.2 {}
C {capa.sym} 520 320 0 0 {name=cw_n2 value=2f m=1}
C {lab_pin.sym} 520 290 0 0 {name=l_cw_n2_0 lab=n2}
C {lab_pin.sym} 520 350 0 0 {name=l_cw_n2_1 lab=vss}
T {wire load, fan-out 1} 460 390 0 0 0.2 0.2 {}
C {capa.sym} 940 320 0 0 {name=cw_n3 value=2f m=1}
C {lab_pin.sym} 940 290 0 0 {name=l_cw_n3_0 lab=n3}
C {lab_pin.sym} 940 350 0 0 {name=l_cw_n3_1 lab=vss}
T {wire load, fan-out 1} 880 390 0 0 0.2 0.2 {}
