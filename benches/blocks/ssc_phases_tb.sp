* ---- ssc_phases_tb.sp  sensing circuit phases on the drawn loads ---------------------------
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ssc.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/div678.spice
.include build/netlists/div4_mon.spice
.include build/netlists/bias.spice
.csparam vdd_c={vdd}
.param fosc=1e9

* kit inverter from kit fets, at the sizes of the standard cells named above
.subckt kinv a y vdd vss wn=1.3 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

vdd vdd 0 {vdd}
vsrc ck0 0 pulse(0 {vdd} 0.5n 60p 60p {0.5/fosc-60p} {1/fosc})
xi1 ck0 ckm vdd 0 kinv wn=1.3 wp=2
xi2 ckm ck vdd 0 kinv wn=2.6 wp=4
cw_ck ck 0 15f
c_outbuf ck 0 4f
* divider reset released at 1 ns (op at t = 0 with the divider in reset: bias and mirrors settled)
vrst rstb 0 pwl(0 0 1n 0 1.05n {vdd})
xdiv4 ck rstb ck4 ck2 vdd 0 div4_tspc
xdivn ck4 0 vdd rstb fb vdd 0 div678
xdivm ck4 rstb ck16 vdd 0 div4_mon
cw_fb fb 0 8f
cw_ck16 ck16 0 2f
* bias cell: issc into the sensing circuit, the other outputs into 0.7 V (a pump and a comparator diode)
xbias vdd icp issc ibias 0 0 0 0 vdds vdd 0 bias
vicp icp 0 0.7
vib ibias 0 0.7
cw_issc issc 0 2f
* sensing circuit: N = 32 (r1 = 1), code 512 (t9 = 1), en = 1, set = 0; vc on 2 pF held near 0.85 V
* 0 V sources in the clock pins read the charge the sensing circuit's gates draw
vm4 ck4 ck4i 0
vm2 ck2 ck2i 0
x1 ck4i ck2i vc issc 0 vdds 0 0 0 0 0 0 0 0 0 vdds 0 vdds 0 vdds 0 ssc
* the sensing circuit on its own supply source, for its current
vdds vdds 0 {vdd}
cp vc 0 2p
rvc vc vcs 1e6
vvcs vcs 0 0.85

* ---- drawn wiring of the phase generator -----------------------------------------------------
* Capacitance of each net as drawn by layout/cp_ssc.tcl (commit 340a043): Magic 8.3.629, the cell
* flattened, nets labelled on their channel tracks, extract with ext2spice cthresh 0 (run
* build/run/ssc2/ext, cp_flat.spice), every capacitor of the net to ground and to other nets
* summed. Each value below is that total less the schematic's own cw_* on the same net, so the
* net carries its drawn load. ck4 and ck2 carry the cell's own wiring of the pins.
cd_ck4     ck4i       0  3.38f
cd_ck2     ck2i       0 11.95f
cd_chgb    x1.chgb    0 19.48f
cd_c2      x1.c2      0  3.36f
cd_c3      x1.c3      0 10.74f
cd_c4      x1.c4      0  7.32f
cd_dmpb    x1.dmpb    0 16.57f
cd_ndmp_s  x1.ndmp_s  0  3.83f
cd_ck2b    x1.ck2b    0  8.73f
cd_setb    x1.setb    0  5.47f
cd_okb     x1.okb     0  8.18f
cd_nok_s   x1.nok_s   0  3.97f
cd_q       x1.q       0  8.99f
cd_qb      x1.qb      0 15.20f
cd_rq_s0   x1.rq_s0   0  2.86f
cd_rqb_s0  x1.rqb_s0  0  3.03f
cd_rqb_s1  x1.rqb_s1  0  2.95f
cd_p1b     x1.p1b     0 19.49f
cd_np1_s0  x1.np1_s0  0  4.95f
cd_np1_s1  x1.np1_s1  0  4.80f
cd_p1      x1.p1      0 12.00f
cd_p1x     x1.p1x     0  5.91f
cd_p2b     x1.p2b     0  7.85f
cd_np2_s0  x1.np2_s0  0  4.73f
cd_np2_s1  x1.np2_s1  0  4.55f
cd_p2      x1.p2      0 17.23f

.options reltol=1e-4 abstol=1e-13 chgtol=1e-17

.control
set num_threads=1
tran 5p 21n 0 10p
let vd = vdd_c
let v90 = 0.9*vd
let v10 = 0.1*vd
let v50 = 0.5*vd
let bad = 0
* reference time: the 3rd rising edge of ck4 after the release (every Phi gate is low then)
let t0 = -1
meas tran t0 when v(ck4)=$&v50 rise=3
if t0 lt 0
  echo "ERROR: ck4 did not rise three times: the divider did not run"
  quit 1
end
let t4 = 4/1e9
* tw: 0.5 ns into the charge window, where every Phi gate is low
let tw = t0 + 0.5e-9
let tend = t0 + 2*t4
let tcut = tend - 0.05e-9
meas tran p1hi max v(x1.p1) from=$&t0 to=$&tend
meas tran p2hi max v(x1.p2) from=$&t0 to=$&tend
meas tran p1blo min v(x1.p1b) from=$&t0 to=$&tend
* widths above 90 %: two periods; a gate that never reaches 90 % is a runt of width 0
let w1 = 0
let w2 = 0
if p1hi gt v90
  let wa = -1
  let wb = -1
  meas tran wa trig v(x1.p1) val=$&v90 td=$&tw rise=1 targ v(x1.p1) val=$&v90 td=$&tw fall=1
  meas tran wb trig v(x1.p1) val=$&v90 td=$&tw rise=2 targ v(x1.p1) val=$&v90 td=$&tw fall=2
  if wa le 0
    let bad = 1
  end
  if wb le 0
    let bad = 1
  end
  let w1 = wa
  if wb lt wa
    let w1 = wb
  end
end
if p2hi gt v90
  let wc = -1
  let wd = -1
  meas tran wc trig v(x1.p2) val=$&v90 td=$&tw rise=1 targ v(x1.p2) val=$&v90 td=$&tw fall=1
  meas tran wd trig v(x1.p2) val=$&v90 td=$&tw rise=2 targ v(x1.p2) val=$&v90 td=$&tw fall=2
  if wc le 0
    let bad = 1
  end
  if wd le 0
    let bad = 1
  end
  let w2 = wc
  if wd lt wc
    let w2 = wd
  end
end
* widths first: a runt Phi2 has no 50 % edge, and the gaps below then stop the deck
if bad gt 0
  echo "ERROR: a width measurement failed (edge missing in the window); no figure printed"
  quit 1
end
let ps = 1e12
let phi1w = w1*ps
let phi2w = w2*ps
let phiw = phi1w
if phi2w lt phiw
  let phiw = phi2w
end
echo "phi1_width_ps = $&phi1w"
echo "phi2_width_ps = $&phi2w"
echo "phi1_high_v = $&p1hi"
echo "phi2_high_v = $&p2hi"
echo "phi_width_ps = $&phiw"
let w3 = 0
if p1blo lt v10
  let we = -1
  let wf = -1
  meas tran we trig v(x1.p1b) val=$&v10 td=$&tw fall=1 targ v(x1.p1b) val=$&v10 td=$&tw rise=1
  meas tran wf trig v(x1.p1b) val=$&v10 td=$&tw fall=2 targ v(x1.p1b) val=$&v10 td=$&tw rise=2
  if we le 0
    let bad = 1
  end
  if wf le 0
    let bad = 1
  end
  let w3 = we
  if wf lt we
    let w3 = wf
  end
end
if bad gt 0
  echo "ERROR: the Phi1 p-gate width measurement failed (p1b low at the start of the window)"
  quit 1
end
let phi1bw = w3*ps
echo "phi1b_width_ps = $&phi1bw"
* 50 % edges, k = 1, 2: charge gate off (chgb rises), Phi1 on (p1 rises, p1b falls) and off, Phi2
* on and off, next charge on (chgb falls after t0 + 2 ns)
let ga = vector(2)
let gb = vector(2)
let gc = vector(2)
let tc = vector(2)
let k = 1
while k le 2
  let e0 = -1
  let e1 = -1
  let e2 = -1
  let e3 = -1
  let e4 = -1
  let e5 = -1
  let e6 = -1
  let e7 = -1
  let e8 = -1
  let tk = t0 + (k - 1)*t4 - 0.3e-9
  meas tran e0 when v(x1.chgb)=$&v50 fall=1 td=$&tk
  let te0 = e0
  meas tran e1 when v(x1.chgb)=$&v50 rise=1 td=$&te0
  meas tran e2 when v(x1.p1)=$&v50 rise=1 td=$&te0
  meas tran e3 when v(x1.p1b)=$&v50 fall=1 td=$&te0
  meas tran e4 when v(x1.p1)=$&v50 fall=1 td=$&te0
  meas tran e5 when v(x1.p1b)=$&v50 rise=1 td=$&te0
  meas tran e6 when v(x1.p2)=$&v50 rise=1 td=$&te0
  meas tran e7 when v(x1.p2)=$&v50 fall=1 td=$&te0
  let te7 = e7
  meas tran e8 when v(x1.chgb)=$&v50 fall=1 td=$&te7
  if e0 le 0
    let bad = 1
  end
  if e1 le 0
    let bad = 1
  end
  if e2 le 0
    let bad = 1
  end
  if e3 le 0
    let bad = 1
  end
  if e4 le 0
    let bad = 1
  end
  if e5 le 0
    let bad = 1
  end
  if e6 le 0
    let bad = 1
  end
  if e7 le 0
    let bad = 1
  end
  if e8 le 0
    let bad = 1
  end
  let a1 = e2 - e1
  if e3 - e1 lt a1
    let a1 = e3 - e1
  end
  let b1 = e6 - e4
  if e6 - e5 lt b1
    let b1 = e6 - e5
  end
  let ga[k-1] = a1
  let gb[k-1] = b1
  let gc[k-1] = e8 - e7
  let tc[k-1] = e1 - e0
  let k = k + 1
end
* the divider's d at the sensing circuit's pins: a ck2 falling edge -> the ck4 rising edge it causes
let tk2 = -1
let tk4 = -1
let tq = t0 + t4 - 0.5e-9
meas tran tk2 when v(ck2)=$&v50 fall=1 td=$&tq
let tk2b = tk2
meas tran tk4 when v(ck4)=$&v50 rise=1 td=$&tk2b
if tk2 le 0
  let bad = 1
end
if tk4 le 0
  let bad = 1
end
let dk = tk4 - tk2
meas tran issa avg i(vdds) from=$&t0 to=$&tend
* input charge on one rising edge of ck4 (at t0) and of ck2 (the next after t0), over 0.4 ns
let qa = t0 - 0.1e-9
let qb = t0 + 0.3e-9
let q4 = 1
meas tran q4 integ i(vm4) from=$&qa to=$&qb
let tr2 = -1
meas tran tr2 when v(ck2)=$&v50 rise=1 td=$&t0
if tr2 le 0
  let bad = 1
end
let qc = tr2 - 0.1e-9
let qd = tr2 + 0.3e-9
let q2 = 1
meas tran q2 integ i(vm2) from=$&qc to=$&qd
if abs(q4) ge 1
  let bad = 1
end
if abs(q2) ge 1
  let bad = 1
end
if bad gt 0
  echo "ERROR: a gap measurement failed (edge missing in the window); no gap printed"
  quit 1
end
let g1 = vecmin(ga)*ps
let g2 = vecmin(gb)*ps
let g3 = vecmin(gc)*ps
let tch = vecmin(tc)*ps
let tchx = vecmax(tc)*ps
let dkp = dk*ps
echo "gap_charge_phi1_ps = $&g1"
echo "gap_phi1_phi2_ps = $&g2"
echo "gap_phi2_charge_ps = $&g3"
echo "t_charge_ps = $&tch"
echo "t_charge_max_ps = $&tchx"
echo "ck4_delay_ps = $&dkp"
let iss = -issa*1e6
echo "idd_ssc_ua = $&iss"
let c4f = q4/vd*1e15
let c2f = q2/vd*1e15
echo "cin_ck4_ff = $&c4f"
echo "cin_ck2_ff = $&c2f"
let phig = g1
if g2 lt phig
  let phig = g2
end
if g3 lt phig
  let phig = g3
end
echo "phi_gap_ps = $&phig"
quit 0
.endc
.end
