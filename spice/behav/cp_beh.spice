* Behavioural charge pump: Icp = n x 0.29 uA sourced while up is high, sunk while dn is high.
.subckt cp_beh up upb dn dnb vc icp r0 r1 en vdd vss icp0=9.28e-6
Bup vss vc I = {icp0}*(v(en,vss) > 0.9 ? 1 : 0)*((v(up,vss) > 0.9 ? 1 : 0) - (v(dn,vss) > 0.9 ? 1 : 0))
.ends cp_beh
