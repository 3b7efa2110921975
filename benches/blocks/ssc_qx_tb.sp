* ---- ssc_qx_tb.sp  sensing circuit, charge on Cx per phase edge ---------------------------
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ssc.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/div678.spice
.include build/netlists/div4_mon.spice
.include build/netlists/bias.spice
.csparam vdd_c={vdd}
.param fosc=1e9 vcs0=0.85 t9v=1
* Cx as drawn in xschem/ssc.sch: cap_mim_m3_1 W = L = 4.24 um (keep equal to the schematic)
.param cxval={sw_cap_mim_ca*(4.24+sw_cap_mim_dw*1e6)**2}

* kit inverter
.subckt kinv a y vdd vss wn=1.3 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

* ---- clock chain
vdd vdd 0 {vdd}
vsrc ck0 0 pulse(0 {vdd} 0.5n 60p 60p {0.5/fosc-60p} {1/fosc})
xi1 ck0 ckm vdd 0 kinv wn=1.3 wp=2
xi2 ckm ck vdd 0 kinv wn=2.6 wp=4
cw_ck ck 0 15f
c_outbuf ck 0 4f
vrst rstb 0 pwl(0 0 1n 0 1.05n {vdd})
xdiv4 ck rstb ck4 ck2 vdd 0 div4_tspc
xdivn ck4 0 vdd rstb fb vdd 0 div678
xdivm ck4 rstb ck16 vdd 0 div4_mon
cw_fb fb 0 8f
cw_ck16 ck16 0 2f

* ---- bias cell
xbias vdd icp issc ibias 0 0 0 0 t9n vdd 0 bias
vicp icp 0 0.7
vib ibias 0 0.7
cw_issc issc 0 2f

* ---- sensing circuit: N = 32, code 512 (0 in the third transient), run; vc on 2 pF, 0 V source in series to read its charge
x1 ck4 ck2 vc issc 0 vdds 0 0 0 0 0 0 0 0 0 t9n 0 vdds 0 vdds 0 ssc
vt9 t9n 0 {t9v*vdd}
vdds vdds 0 {vdd}
cp vcp 0 2p
vmcp vc vcp 0
rvc vc vcs 1e6
vvcs vcs 0 {vcs0}
vcx cxm 0 {cxval*1e15}

.nodeset v(x1.spd)={vdd-0.1} v(x1.sph)={vdd-0.1} v(x1.spc0)={vdd-0.1} v(x1.spc1)={vdd-0.1}
+ v(x1.spc2)={vdd-0.1} v(x1.spc3)={vdd-0.1} v(x1.spc4)={vdd-0.1} v(x1.spfa)={vdd-0.1}
+ v(x1.spfb)={vdd-0.1} v(x1.spcb)={vdd-0.35}

.options reltol=1e-4 abstol=1e-13 chgtol=1e-17

.control
set num_threads=1
setplot const
let xpre = 0
let cxf = 0
let pass = 1
let qon = vector(2)
let qoff = vector(2)
let son = vector(2)
let soff = vector(2)
let q_p1on = 0
let q_p1off = 0
let q_p2on = 0
let q_p2off = 0
let qv_p1off = 0
let xg1v = 0

while const.pass le 3
  if const.pass eq 2
    alterparam vcs0=$&const.xpre
    reset
  end
  if const.pass eq 3
    alterparam t9v=0
    reset
  end
  tran 5p 18n 0 10p
  let cxf = v(cxm)[0]*1e-15
  let const.cxf = cxf
  let vd = vdd_c
  let v50 = 0.5*vd
  let v10 = 0.1*vd
  let v90 = 0.9*vd
  let bad = 0

* ---- reference: the 3rd ck4 rising edge; one period's edges from there
  let t0 = -1
  meas tran t0 when v(ck4)=$&v50 rise=3
  if t0 lt 0
    echo "ERROR: ck4 did not rise three times: the divider did not run"
    quit 1
  end
  let sph0 = 0
  meas tran sph0 min v(x1.sph) from=0 to=$&t0
  if sph0 lt 0.5
    echo "ERROR: the mirror's source node sph fell to $&sph0 V (spurious solution)"
    quit 1
  end
  let tk = t0 - 0.3e-9
  let ecoff = -1
  meas tran ecoff when v(x1.chgb)=$&v50 rise=1 td=$&tk
  let te = ecoff
  let g1a = -1
  let g1b = -1
  meas tran g1a when v(x1.p1b)=$&v90 fall=1 td=$&te
  meas tran g1b when v(x1.p1)=$&v10 rise=1 td=$&te
  let g1 = g1a
  if g1b lt g1
    let g1 = g1b
  end
  let ep1on = -1
  meas tran ep1on when v(x1.p1)=$&v50 rise=1 td=$&te
  let te = ep1on
  let g2a = -1
  let g2b = -1
  meas tran g2a when v(x1.p1)=$&v90 fall=1 td=$&te
  meas tran g2b when v(x1.p1b)=$&v10 rise=1 td=$&te
  let g2 = g2a
  if g2b lt g2
    let g2 = g2b
  end
  let ep1off = -1
  meas tran ep1off when v(x1.p1)=$&v50 fall=1 td=$&te
  let te = ep1off
  let g3 = -1
  meas tran g3 when v(x1.p2)=$&v10 rise=1 td=$&te
  let ep2on = -1
  meas tran ep2on when v(x1.p2)=$&v50 rise=1 td=$&te
  let te = ep2on
  let g4 = -1
  meas tran g4 when v(x1.p2)=$&v90 fall=1 td=$&te
  let ep2off = -1
  meas tran ep2off when v(x1.p2)=$&v50 fall=1 td=$&te
  let te = ep2off
  let g5 = -1
  meas tran g5 when v(x1.chgb)=$&v90 fall=1 td=$&te
  let econ = -1
  meas tran econ when v(x1.chgb)=$&v50 fall=1 td=$&te
  let tlast = econ + 0.9e-9
  if tlast gt 18e-9
    let bad = 1
  end
  foreach edge ecoff g1a g1b ep1on g2a g2b ep1off g3 ep2on g4 ep2off g5 econ
    if $edge le 0
      let bad = 1
    end
  end
  if bad gt 0
    echo "ERROR: an edge was not found in the period after the third ck4 rise; no figure printed"
    quit 1
  end

* ---- x at the quiet points
  let xg1 = 0
  let xg2 = 0
  let xg3 = 0
  let xg4 = 0
  let xg5 = 0
  meas tran xg1 find v(x1.x) at=$&g1
  meas tran xg2 find v(x1.x) at=$&g2
  meas tran xg3 find v(x1.x) at=$&g3
  meas tran xg4 find v(x1.x) at=$&g4
  meas tran xg5 find v(x1.x) at=$&g5
  if const.pass eq 1
    let const.xpre = xg1
    echo "x before Phi1, first transient: $&xg1 V"
  end

* ---- charge gate: the Issc ramp at 0.25, 0.5 and 0.75 ns from each edge, extrapolated to the edge
* by the parabola through the three points (the ramp bends as x rises)
  let h = 0.25e-9
  let xa = 0
  let xb = 0
  let xc = 0
  let ta = ecoff - 3*h
  let tb = ecoff - 2*h
  let tc = ecoff - h
  meas tran xa find v(x1.x) at=$&ta
  meas tran xb find v(x1.x) at=$&tb
  meas tran xc find v(x1.x) at=$&tc
  let xroff = xa - 3*xb + 3*xc
  let sroff = (3*xa - 8*xb + 5*xc)/(2*h)
  let xd = 0
  let xe = 0
  let xf = 0
  let td1 = econ + h
  let te1 = econ + 2*h
  let tf1 = econ + 3*h
  meas tran xd find v(x1.x) at=$&td1
  meas tran xe find v(x1.x) at=$&te1
  meas tran xf find v(x1.x) at=$&tf1
  let xron = 3*xd - 3*xe + xf
  let sron = (-5*xd + 8*xe - 3*xf)/(2*h)

* ---- charge into Cp across Phi1's edges
  let qcp_on = 0
  let qcp_off = 0
  meas tran qcp_on integ i(vmcp) from=$&g1 to=$&g2
  meas tran qcp_off integ i(vmcp) from=$&g2 to=$&g3
  if const.pass eq 2
    let const.q_p1on = cxf*(xg2 - xg1) + qcp_on
    let const.q_p1off = cxf*(xg3 - xg2)
    let const.q_p2on = cxf*xg4
    let const.q_p2off = cxf*(xg5 - xg4)
    let const.qv_p1off = qcp_off
    let const.xg1v = xg1
  end
  if const.pass eq 2
    let const.qon[0] = cxf*(xron - xg5)
    let const.qoff[0] = cxf*(xg1 - xroff)
    let const.son[0] = cxf*sron
    let const.soff[0] = cxf*sroff
  end
  if const.pass eq 3
    let const.qon[1] = cxf*(xron - xg5)
    let const.qoff[1] = cxf*(xg1 - xroff)
    let const.son[1] = cxf*sron
    let const.soff[1] = cxf*sroff
  end
  let const.pass = const.pass + 1
end

* ---- charge gate on: the step at code 512 and at code 0 is q + I*t, the gate's own charge q and a
* late start t that scales with Issc (I = Cx times the ramp's slope). At the closing edge x differs
* by a factor of two between the codes, so that edge is read at code 512 alone.
setplot const
let fc = 1e15
let q_con = (qon[0]*son[1] - qon[1]*son[0])/(son[1] - son[0])*fc
let t_con = (qon[1] - qon[0])/(son[0] - son[1])*1e12
let q_coff = qoff[0]*fc
let q_p1on = q_p1on*fc
let q_p1off = q_p1off*fc
let q_p2on = q_p2on*fc
let q_p2off = q_p2off*fc
let qv_p1off = qv_p1off*fc
let xg1 = xg1v
let qs = vector(6)
let qs[0] = abs(q_p1on)
let qs[1] = abs(q_p1off)
let qs[2] = abs(q_p2on)
let qs[3] = abs(q_p2off)
let qs[4] = abs(q_con)
let qs[5] = abs(q_coff)
let qmax = vecmax(qs)
let cxff = cxf*fc
echo "cx_ff = $&cxff"
echo "x_before_phi1_v = $&xg1"
echo "qx_phi1_on_fc = $&q_p1on"
echo "qx_phi1_off_fc = $&q_p1off"
echo "qx_phi2_on_fc = $&q_p2on"
echo "qx_phi2_off_fc = $&q_p2off"
echo "qx_charge_on_fc = $&q_con"
echo "qx_charge_off_fc = $&q_coff"
echo "qvc_phi1_off_fc = $&qv_p1off"
echo "t_charge_on_shift_ps = $&t_con"
echo "qx_max_fc = $&qmax"
quit 0
.endc
.end
