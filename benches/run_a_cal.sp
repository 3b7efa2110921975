* ---- run_a_cal.sp  sensing circuit on transistor and behavioural dividers ------------------------
.include build/kit/tt_27C_1v80.spice
.include build/netlists/bias.spice
.include build/netlists/ssc.spice
.include build/netlists/div4_tspc.spice
.include spice/behav/osc_runa.spice
.param code=512 vlo=0.75 vstep=0.2 dr2=280p df2=280p dr4=170p df4=170p dtrim=40p
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

.subckt calbuf in out vdd vss
xp1 m in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
xn1 m in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
xp2 out m vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
xn2 out m vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
.ends
.subckt calload in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
.ends

* -- common --------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 {vdd}
vr1 r1 0 {vdd}
vt0 t0 0 {vdd*bit(code,0)}
vt1 t1 0 {vdd*bit(code,1)}
vt2 t2 0 {vdd*bit(code,2)}
vt3 t3 0 {vdd*bit(code,3)}
vt4 t4 0 {vdd*bit(code,4)}
vt5 t5 0 {vdd*bit(code,5)}
vt6 t6 0 {vdd*bit(code,6)}
vt7 t7 0 {vdd*bit(code,7)}
vt8 t8 0 {vdd*bit(code,8)}
vt9 t9 0 {vdd*bit(code,9)}
vpvlo pvlo 0 {vlo}
rpvlo pvlo 0 1meg
vpvstep pvstep 0 {vstep}
rpvstep pvstep 0 1meg
vvcb vcb 0 0.85

* -- transistor divider (a 1 GHz clock through two kit inverters) ----------------------------
vos os 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
xsb os ck vdd 0 calbuf
xd4 ck vdd ck4t ck2t vdd 0 div4_tspc
xl1 ck4t vdd 0 calload
xl2 ck4t vdd 0 calload
xbt en icpt isst ibt t5 t6 t7 t8 t9 vdd 0 bias
xlt icpt icpt 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
xst ck4t ck2t vct isst 0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 en 0 vdd 0 ssc
vvct vct 0 pwl(0 {vlo} 40n {vlo} 41n {vlo+vstep})

* -- behavioural dividers at the fitted delays, and with the fall of ck4 dtrim earlier --------
xoa vcb ck2a ck4a fba ck16a tha vdd 0 osc_runa f0=1e9 vl=0.85 fl=1e9 k1=0 kv=0 trel=1
+ dr2={dr2} df2={df2} dr4={dr4} df4={df4}
xba en icpa issa iba t5 t6 t7 t8 t9 vdd 0 bias
xla icpa icpa 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
xsa ck4a ck2a vca issa 0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 en 0 vdd 0 ssc
vvca vca 0 pwl(0 {vlo} 40n {vlo} 41n {vlo+vstep})
xob vcb ck2b ck4b fbb ck16b thb vdd 0 osc_runa f0=1e9 vl=0.85 fl=1e9 k1=0 kv=0 trel=1
+ dr2={dr2} df2={df2} dr4={dr4} df4={df4-dtrim}
xbb en icpb issb ibb t5 t6 t7 t8 t9 vdd 0 bias
xlb icpb icpb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
xsb2 ck4b ck2b vcbb issb 0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 en 0 vdd 0 ssc
vvcbb vcbb 0 pwl(0 {vlo} 40n {vlo} 41n {vlo+vstep})

* The mirror's source nodes start from a guess (.nodeset), away from the kit poly resistor's
* spurious solutions; the deck prints them and the script checks.
.nodeset v(xst.spd)={vdd-0.1} v(xst.sph)={vdd-0.1} v(xsa.spd)={vdd-0.1} v(xsa.sph)={vdd-0.1}
+ v(xsb2.spd)={vdd-0.1} v(xsb2.sph)={vdd-0.1}
.options reltol=1e-3
.control
set num_threads=1
tran 10p 80n 0 20p
let vdd0 = v(vdd)[0]
foreach cell t a bb
  let ilo = 1
  let ihi = 1
  meas tran ilo avg i(vvc$cell) from=8n to=40n
  meas tran ihi avg i(vvc$cell) from=48n to=80n
  if ilo eq 1
    echo "run_a_cal: ERROR no current measured on copy $cell"
    quit 1
  end
  let gs = (ilo - ihi)/v(pvstep)[0]
  let veq = v(pvlo)[0] + ilo/gs
  echo "veq_$cell = $&veq"
  echo "g_$cell = $&gs"
end
let sp1 = 0
let sp2 = 0
let sp3 = 0
meas tran sp1 find v(xst.sph) at=4n
meas tran sp2 find v(xsa.sph) at=4n
meas tran sp3 find v(xsb2.sph) at=4n
let spmin = min(sp1, min(sp2, sp3))
echo "sph_min_v = $&spmin"
echo "run_a_cal_done = 1"
.endc
.end
