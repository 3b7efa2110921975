* pll_core of run A: the transistor bias, pfd, bbpd, cp, ssc, cp_mim, vcset and vcmon of
* spice/pll_core.spice, with its wire loads, around the behavioural ring and dividers (osc_runa,
* spice/behav/osc_runa.spice). The oscillator's parameters pass through; benches/run_a.py sets them.
* Ports: as pll_core without the band and clk_out, plus up and dn (the pump's inputs, for the
* phase-error monitor's rule C1), th (the ring's phase in cycles) and vc.
.subckt pll_core_runa ref_in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm r0 r1
+ en cp_en pfd_rst vc_set bb fb ck16 vc_hi vc_lo up dn th vc vdd vss
+ f0=1e9 vl=0.85 fl=1e9 k1=3e8 k2=0 k3=0 xlo=-0.1 xhi=0.1 kv=3e8 trel=1u
+ dr2=280p df2=280p dr4=170p df4=170p
xbias  en icp issc ibias t5 t6 t7 t8 t9 vdd vss bias
xpfd   ref_in fb pfd_rst up upb dn dnb vdd vss pfd
xbbpd  ref_in fb bb vdd vss bbpd
xcp    up upb dn dnb vc icp r0 r1 cp_en vdd vss cp
xssc   ck4 ck2 vc issc r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm en vc_set vdd vss ssc
xcpmim vc vss cp_mim
xvcset vc vc_set vdd vss vcset
xvcmon vc ref_in vc_hi vc_lo vdd vss vcmon
xosc   vc ck2 ck4 fb ck16 th vdd vss osc_runa f0={f0} vl={vl} fl={fl} k1={k1} k2={k2} k3={k3}
+ xlo={xlo} xhi={xhi} kv={kv} trel={trel} dr2={dr2} df2={df2} dr4={dr4} df4={df4} n=32
cw_vc     vc     vss 20f
cw_ref    ref_in vss 6f
cw_fb     fb     vss 8f
cw_up     up     vss 2f
cw_upb    upb    vss 2f
cw_dn     dn     vss 2f
cw_dnb    dnb    vss 2f
cw_icp    icp    vss 2f
cw_issc   issc   vss 2f
.ends pll_core_runa
