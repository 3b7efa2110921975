* Behavioural sensing circuit: ideal switches and an ideal current source. Charge Cx while ck4 is
* high; share with vc (Phi1) while ck4 and ck2 are low; empty Cx (Phi2) while ck4 is low and ck2 high.
* Open (Phi1 off) when en is low or set is high.
.subckt ssc_beh ck4 ck2 vc issc en set vdd vss issc0=22.72e-6 cx=54e-15
.model ssc_sw sw(vt=0.9 vh=0.01 ron=200 roff=1e12)
Bph1 ph1 vss V = (v(ck4,vss) < 0.9 && v(ck2,vss) < 0.9 && v(en,vss) > 0.9 && v(set,vss) < 0.9) ? 1.8 : 0
Bph2 ph2 vss V = (v(ck4,vss) < 0.9 && v(ck2,vss) > 0.9) ? 1.8 : 0
Bchg vss vx I = {issc0}*(v(ck4,vss) > 0.9 ? 1 : 0)
Cx vx vss {cx}
S1 vx vc ph1 vss ssc_sw
S2 vx vss ph2 vss ssc_sw
.ends ssc_beh
