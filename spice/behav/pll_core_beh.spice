* Behavioural pll_core: the same ports as spice/pll_core.spice, ideal blocks (osc_beh, pfd_beh,
* cp_beh, ssc_beh, ideal 2 pF Cp and an ideal vc_set switch). For the loop bench's own checks.
.subckt pll_core ref_in clk_out band0 band1 band2 band3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm r0 r1
+ en cp_en pfd_rst vc_set bb fb ck16 vc_hi vc_lo vdd vss
xosc  vc band0 band1 band2 band3 ck ck2 ck4 fb ck16 vdd vss osc_beh
xpfd  ref_in fb pfd_rst up upb dn dnb vdd vss pfd_beh
xcp   up upb dn dnb vc 0 r0 r1 cp_en vdd vss cp_beh
xssc  ck4 ck2 vc 0 en vc_set vdd vss ssc_beh
cp    vc vss 2p
.model set_sw sw(vt=0.9 vh=0.01 ron=5k roff=1e12)
vmid  mid vss 0.85
sset  vc mid vc_set vss set_sw
eout  clk_out vss ck vss 1
.ends pll_core
