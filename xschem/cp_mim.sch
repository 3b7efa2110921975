v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_mim: loop-filter capacitor Cp of friar-clock, one sky130 MIM (cap_mim_m3_1).} -400 -560 0 0 0.3 0.3 {}
T {Sized for 2.0 pF at tt; cap corners +12.1 % / -11.5 % (kit ca and dw spread).} -400 -530 0 0 0.3 0.3 {}
T {Top plate c0 = vc (the sensitive node); bottom plate c1 = vss.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -360 -300 0 0 {name=p1 lab=vc}
C {iopin.sym} -360 -270 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=CP model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l_CP_0 lab=vc}
C {lab_pin.sym} 100 -170 0 0 {name=l_CP_1 lab=vss}
T {Cp = ca (W+dw)(L+dw) = 2 fF/um2 x 31.62 um x 31.62 um = 2.000 pF at tt} 40 -130 0 0 0.2 0.2 {}
T {(kit model: area term only, dw = 0.15 um); c0 (top plate, metal 4 side) on vc,} 40 -112 0 0 0.2 0.2 {}
T {c1 (bottom plate, metal 3) on vss so the bottom-plate parasitic sits on ground} 40 -94 0 0 0.2 0.2 {}
