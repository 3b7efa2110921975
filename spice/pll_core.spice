* friar-clock pll_core: the transistor loop, SPICE above the xschem leaf cells.
* Ports:
*   ref_in            31.25 MHz reference (crystal oscillator output, CMOS levels)
*   clk_out           output clock (N x 31.25 MHz) after the output buffer
*   band0..band3      oscillator band, binary, 15 = fastest
*   t0..t9, dsm       sensing-current trim (code 512 = mid) and its delta-sigma bit
*   r0, r1            ratio: 00 -> N 24, 01 -> 28, 10 -> 32
*   en                enable: bias, ring, dividers (reset while low), sensing circuit
*   cp_en             pump enable (pump off while low)
*   pfd_rst           holds the PFD in reset (up and dn low)
*   vc_set            parks vc at 0.85 V and opens the sensing circuit's share switch
*   bb                bang-bang flop at the detector inputs: 1 when fb is late
*   fb                feedback clock at the PFD (f / N), for the logic
*   ck16              oscillator / 16, for the frequency monitor
*   vc_hi, vc_lo      vc above 1.15 V, below 0.55 V (sampled on ref_in)
*   up, dn            the PFD's pump commands, for the logic (rule C1: the trim direction from the
*                     PFD while the phase error is large; cycle-slip detection)
*   vdd, vss          1.8 V supply and ground
* Wire loads (architecture.md): 20 fF on vc, 2 fF per fan-out on ref_in, fb and the pump and
* sensing nets between cells; the ring's nodes and its 15 fF clock load are inside the ring cell.
.subckt pll_core ref_in clk_out band0 band1 band2 band3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm r0 r1
+ en cp_en pfd_rst vc_set bb fb ck16 vc_hi vc_lo up dn vdd vss
xbias  en icp issc ibias t5 t6 t7 t8 t9 vdd vss bias
xpfd   ref_in fb pfd_rst up upb dn dnb vdd vss pfd
xbbpd  ref_in fb bb vdd vss bbpd
xcp    up upb dn dnb vc icp r0 r1 cp_en vdd vss cp
xssc   ck4 ck2 vc issc r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm en vc_set vdd vss ssc
xcpmim vc vss cp_mim
xvcset vc vc_set vdd vss vcset
xvcmon vc ref_in vc_hi vc_lo vdd vss vcmon
xring  vc band0 band1 band2 band3 en ck vdd vss ring
xdiv4  ck en ck4 ck2 vdd vss div4_tspc
xdivn  ck4 r0 r1 en fb vdd vss div678
xdivm  ck4 en ck16 vdd vss div4_mon
xout   ck clk_out vdd vss outbuf
cw_vc     vc     vss 20f
cw_ref    ref_in vss 6f
cw_fb     fb     vss 8f
cw_up     up     vss 2f
cw_upb    upb    vss 2f
cw_dn     dn     vss 2f
cw_dnb    dnb    vss 2f
cw_icp    icp    vss 2f
cw_issc   issc   vss 2f
.ends pll_core
