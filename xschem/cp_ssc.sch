v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_ssc: the drawn pump-and-sensing cell of friar-clock (layout/cp_ssc.tcl).} -600 -700 0 0 0.3 0.3 {}
T {The charge pump (cp), the sensing circuit with Cx (ssc) and Cp (cp_mim) share vc, the control node;} -600 -670 0 0 0.3 0.3 {}
T {r0, r1, vdd and vss are common. The pump enable is cp_en; en and set belong to the sensing circuit.} -600 -640 0 0 0.3 0.3 {}
T {This is the circuit the layout is compared with: the loop (spice/pll_core.spice) joins the same three cells the same way.} -600 -610 0 0 0.3 0.3 {}
C {ipin.sym} -560 -560 0 0 {name=p0 lab=up}
C {ipin.sym} -560 -540 0 0 {name=p1 lab=upb}
C {ipin.sym} -560 -520 0 0 {name=p2 lab=dn}
C {ipin.sym} -560 -500 0 0 {name=p3 lab=dnb}
C {ipin.sym} -560 -480 0 0 {name=p4 lab=cp_en}
C {ipin.sym} -560 -460 0 0 {name=p5 lab=ck4}
C {ipin.sym} -560 -440 0 0 {name=p6 lab=ck2}
C {ipin.sym} -560 -420 0 0 {name=p7 lab=r0}
C {ipin.sym} -560 -400 0 0 {name=p8 lab=r1}
C {ipin.sym} -560 -380 0 0 {name=p9 lab=t0}
C {ipin.sym} -560 -360 0 0 {name=p10 lab=t1}
C {ipin.sym} -560 -340 0 0 {name=p11 lab=t2}
C {ipin.sym} -560 -320 0 0 {name=p12 lab=t3}
C {ipin.sym} -560 -300 0 0 {name=p13 lab=t4}
C {ipin.sym} -560 -280 0 0 {name=p14 lab=t5}
C {ipin.sym} -560 -260 0 0 {name=p15 lab=t6}
C {ipin.sym} -560 -240 0 0 {name=p16 lab=t7}
C {ipin.sym} -560 -220 0 0 {name=p17 lab=t8}
C {ipin.sym} -560 -200 0 0 {name=p18 lab=t9}
C {ipin.sym} -560 -180 0 0 {name=p19 lab=dsm}
C {ipin.sym} -560 -160 0 0 {name=p20 lab=en}
C {ipin.sym} -560 -140 0 0 {name=p21 lab=set}
C {iopin.sym} -400 -560 0 0 {name=p22 lab=vc}
C {iopin.sym} -400 -540 0 0 {name=p23 lab=icp}
C {iopin.sym} -400 -520 0 0 {name=p24 lab=issc}
C {iopin.sym} -400 -500 0 0 {name=p25 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p26 lab=vss}
C {xschem/cp.sym} 0 -300 0 0 {name=xcp}
C {lab_pin.sym} -80 -480 0 0 {name=l0 lab=up}
C {lab_pin.sym} -80 -460 0 0 {name=l1 lab=upb}
C {lab_pin.sym} -80 -440 0 0 {name=l2 lab=dn}
C {lab_pin.sym} -80 -420 0 0 {name=l3 lab=dnb}
C {lab_pin.sym} 80 -480 0 1 {name=l4 lab=vc}
C {lab_pin.sym} 80 -460 0 1 {name=l5 lab=icp}
C {lab_pin.sym} -80 -400 0 0 {name=l6 lab=r0}
C {lab_pin.sym} -80 -380 0 0 {name=l7 lab=r1}
C {lab_pin.sym} -80 -360 0 0 {name=l8 lab=cp_en}
C {lab_pin.sym} 0 -520 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 0 -80 0 1 {name=l10 lab=vss}
C {xschem/ssc.sym} 400 -300 0 0 {name=xssc}
C {lab_pin.sym} 320 -500 0 0 {name=l11 lab=ck4}
C {lab_pin.sym} 320 -480 0 0 {name=l12 lab=ck2}
C {lab_pin.sym} 480 -460 0 1 {name=l13 lab=vc}
C {lab_pin.sym} 320 -440 0 0 {name=l14 lab=issc}
C {lab_pin.sym} 320 -420 0 0 {name=l15 lab=r0}
C {lab_pin.sym} 320 -400 0 0 {name=l16 lab=r1}
C {lab_pin.sym} 320 -380 0 0 {name=l17 lab=t0}
C {lab_pin.sym} 320 -360 0 0 {name=l18 lab=t1}
C {lab_pin.sym} 320 -340 0 0 {name=l19 lab=t2}
C {lab_pin.sym} 320 -320 0 0 {name=l20 lab=t3}
C {lab_pin.sym} 320 -300 0 0 {name=l21 lab=t4}
C {lab_pin.sym} 320 -280 0 0 {name=l22 lab=t5}
C {lab_pin.sym} 320 -260 0 0 {name=l23 lab=t6}
C {lab_pin.sym} 320 -240 0 0 {name=l24 lab=t7}
C {lab_pin.sym} 320 -220 0 0 {name=l25 lab=t8}
C {lab_pin.sym} 320 -200 0 0 {name=l26 lab=t9}
C {lab_pin.sym} 320 -180 0 0 {name=l27 lab=dsm}
C {lab_pin.sym} 320 -160 0 0 {name=l28 lab=en}
C {lab_pin.sym} 320 -140 0 0 {name=l29 lab=set}
C {lab_pin.sym} 400 -540 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 400 -60 0 1 {name=l31 lab=vss}
C {xschem/cp_mim.sym} 800 -300 0 0 {name=xcpmim}
C {lab_pin.sym} 720 -320 0 0 {name=l32 lab=vc}
C {lab_pin.sym} 800 -240 0 1 {name=l33 lab=vss}
T {xcp: charge pump, Icp = (6 + r0 + 2 r1) x I(icp); en of the pump is cp_en} -60 -60 0 0 0.2 0.2 {}
T {xssc: sensing circuit with Cx (38.5 fF MIM) and its phase generator} 340 -60 0 0 0.2 0.2 {}
T {xcpmim: Cp, one 2.0 pF MIM; top plate vc, bottom plate vss} 740 -60 0 0 0.2 0.2 {}
