* ---- cpssc.sp  drawn pump and sensing cell, spurs and phases ------------------------------
.include build/netlists/bias.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/div678.spice
.include build/netlists/div4_mon.spice
.include build/netlists/pfd.spice
.param code=512 trel=1 vhold=0.85 fclk=1e9 fref=31.25e6
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* clock driver: 50 Ohm and two kit inverters
.subckt bdrv in out vdd vss
rs in a 50
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends bdrv

vdd vdd 0 {vdd}

* ---- 1 GHz clock, divide-by-4 and its other loads (N = 32)
vclk clks 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fclk-50p} {1/fclk})
xdclk clks ck vdd 0 bdrv
xd ck vdd ck4 ck2 vdd 0 div4_tspc
xdivn ck4 0 vdd vdd fb4 vdd 0 div678
xdivm ck4 vdd ck16 vdd 0 div4_mon

* ---- reference and feedback edges together into the PFD
vref refs 0 pulse(0 {vdd} 4n 50p 50p {0.5/fref-50p} {1/fref})
xdref refs ref vdd 0 bdrv
xdfb refs fb vdd 0 bdrv
xpfd ref fb 0 up upb dn dnb vdd 0 pfd

* ---- bias
xb vdd icp issc ibias t5 t6 t7 t8 t9 vdd 0 bias
xl3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2
* The bias core has a zero-current state, and the kit's xhigh_po resistor gives the mirror's source
* nodes false solutions kilovolts away (sph at -7.4 kV at code 512, tt). The core is steered off its
* state by .nodeset. The source nodes are held at t = 0 only, at their values from one good
* operating point at the corner's start code, so every transient starts on the right solution.
.nodeset v(xb.vn)=0.76 v(xb.vp)=0.53
.nodeset v(xdut.xssc.spd)={vdd-0.1} v(xdut.xssc.sph)={vdd-0.1} v(xdut.xssc.spc0)={vdd-0.1}
+ v(xdut.xssc.spc1)={vdd-0.1} v(xdut.xssc.spc2)={vdd-0.1} v(xdut.xssc.spc3)={vdd-0.1}
+ v(xdut.xssc.spc4)={vdd-0.1} v(xdut.xssc.spfa)={vdd-0.1} v(xdut.xssc.spfb)={vdd-0.1}
.param hold=0 hspd=1.6 hsph=1.6 hspc0=1.6 hspc1=1.6 hspc2=1.6 hspc3=1.6 hspc4=1.6 hspfa=1.6 hspfb=1.6
vholdon holdon 0 pwl(0 {hold} 1p 0)
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e15
vnhspd   nhspd   0 {hspd}
shspd   xdut.xssc.spd    nhspd   holdon 0 swhold
vnhsph   nhsph   0 {hsph}
shsph   xdut.xssc.sph    nhsph   holdon 0 swhold
vnhspc0  nhspc0  0 {hspc0}
shspc0  xdut.xssc.spc0   nhspc0  holdon 0 swhold
vnhspc1  nhspc1  0 {hspc1}
shspc1  xdut.xssc.spc1   nhspc1  holdon 0 swhold
vnhspc2  nhspc2  0 {hspc2}
shspc2  xdut.xssc.spc2   nhspc2  holdon 0 swhold
vnhspc3  nhspc3  0 {hspc3}
shspc3  xdut.xssc.spc3   nhspc3  holdon 0 swhold
vnhspc4  nhspc4  0 {hspc4}
shspc4  xdut.xssc.spc4   nhspc4  holdon 0 swhold
vnhspfa  nhspfa  0 {hspfa}
shspfa  xdut.xssc.spfa   nhspfa  holdon 0 swhold
vnhspfb  nhspfb  0 {hspfb}
shspfb  xdut.xssc.spfb   nhspfb  holdon 0 swhold

* ---- trim code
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

* ---- the cell: up upb dn dnb cp_en ck4 ck2 r0 r1 t0..t9 dsm en set vc icp issc vdd vss
xdut up upb dn dnb vdd ck4 ck2 0 vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 vdd 0 vc icp issc vdd 0 cp_ssc

* vc held until trel; i(vvc) > 0 is current from the cell into vc
vvc vh 0 {vhold}
vrel rel 0 pwl(0 1 {trel} 1 {trel+0.1n} 0)
.model swrel sw vt=0.5 vh=0.1 ron=10 roff=1e15
srel vc vh rel 0 swrel
* Gear: trapezoidal integration stopped at a clock edge on the extracted cell.
.options klu method=gear

.control
set num_threads=1
let vd = @vdd[dc]
let v90 = 0.9*vd
let v10 = 0.1*vd
let v50 = 0.5*vd
let ps = 1e12

* ---- 1. trim search, vc held
* The search starts from a bracket 48 codes wide about the corner's code on the extracted cell
* (doc/blocks/cp_ssc.md); the corner is told by its supply. One try is 8 ns of settling and one
* reference period averaged. Secant steps widen a bracket that misses, then close it to one code.
* Where the start code's own operating point is false, it is found again with vhold 0.2 mV higher,
* which moves only the first iterations.
let c0 = 721
if vd lt 1.75
  let c0 = 927
end
if vd gt 1.85
  let c0 = 529
end
* one operating point at the start code, its source nodes kept for the held starts
alterparam code = $&c0
let nudge = 0
let spurious = 1
while spurious gt 0
  let vh = 0.85 + 2e-4*nudge
  alterparam vhold = $&vh
  reset
  op
  let spurious = 0
  foreach node spd sph spc0 spc1 spc2 spc3 spc4 spfa spfb
    let vs = v(xdut.xssc.$node)
    if vs lt 1 or vs gt vd
      let spurious = 1
    end
  end
  let nudge = nudge + 1
  if spurious gt 0 and nudge gt 3
    echo "ERROR cpssc: no operating point with the mirror's source nodes on the supply side"
    quit 1
  end
end
let vs = v(xdut.xssc.spd)
alterparam hspd = $&vs
let vs = v(xdut.xssc.sph)
alterparam hsph = $&vs
let vs = v(xdut.xssc.spc0)
alterparam hspc0 = $&vs
let vs = v(xdut.xssc.spc1)
alterparam hspc1 = $&vs
let vs = v(xdut.xssc.spc2)
alterparam hspc2 = $&vs
let vs = v(xdut.xssc.spc3)
alterparam hspc3 = $&vs
let vs = v(xdut.xssc.spc4)
alterparam hspc4 = $&vs
let vs = v(xdut.xssc.spfa)
alterparam hspfa = $&vs
let vs = v(xdut.xssc.spfb)
alterparam hspfb = $&vs
alterparam vhold = 0.85
alterparam hold = 1
setplot const

let notrim = 0
let lo = -1
let ilo = 0
let hi = 2000
let ihi = 0
let ca = -1
let ia = 0
let cnext = max(0, c0 - 24)
let ntry = 0
while ntry lt 8
  alterparam code = $&cnext
  alterparam trel = 1
  reset
  tran 20p 40n 0 20p
  let tend = time[length(time) - 1]
  if tend lt 39.9n
    echo "ERROR cpssc: the trim transient stopped at $&tend s"
    quit 1
  end
  foreach node spd sph spc0 spc1 spc2 spc3 spc4 spfa spfb
    let vs = -1e6
    meas tran vs min v(xdut.xssc.$node)
    if vs lt 1
      echo "ERROR cpssc: the mirror's source node $node fell to $&vs V at code $&cnext"
      quit 1
    end
  end
  let ik = 1e3
  meas tran ik avg i(vvc) from=8n to=40n
  if ik ge 1e3
    echo "ERROR cpssc: no current measured in the trim search"
    quit 1
  end
  let vin = 0
  meas tran vin avg v(issc) from=8n to=40n
  if vin lt 0.5
    echo "ERROR cpssc: the bias did not start (issc at $&vin V)"
    quit 1
  end
  let ina = ik*1e9
  echo "cpssc_try_code = $&cnext"
  echo "cpssc_try_na = $&ina"
  let ntry = ntry + 1
  if ik lt 0
    if cnext gt lo
      let lo = cnext
      let ilo = ik
    end
  else
    if cnext lt hi
      let hi = cnext
      let ihi = ik
    end
  end
  let cprev = cnext
  if ntry eq 1
    let cnext = min(1023, c0 + 24)
  else
    if lo ge 0 and hi le 1023
      if hi - lo le 1
        break
      end
      let cs = floor(lo - ilo*(hi - lo)/(ihi - ilo) + 0.5)
      let cs = max(lo + 1, min(hi - 1, cs))
      let cnext = cs
    else
      if ik eq ia
        echo "cpssc: two codes gave the same current, so the code does not reach vc"
        let notrim = 1
        break
      end
      let cs = floor(cprev - ik*(cprev - ca)/(ik - ia) + 0.5)
      let cs = max(0, min(1023, cs))
      if cs eq cprev
        if ik gt 0
          let cs = max(0, cprev - 8)
        else
          let cs = min(1023, cprev + 8)
        end
      end
      let cnext = cs
    end
  end
  let ca = cprev
  let ia = ik
end
if notrim eq 0 and (lo lt 0 or hi gt 1023)
  if (lo lt 0 and hi eq 0) or (hi gt 1023 and lo eq 1023)
    echo "cpssc: no code up to the end of the range brings the current through zero (lo $&lo, hi $&hi)"
    let notrim = 1
  else
    echo "ERROR cpssc: the trim search found no code on one side of zero current (lo $&lo, hi $&hi)"
    quit 1
  end
end
* A cell that no code can trim cannot hold the loop locked: its spur is written as 0 dBc, the
* carrier's own level, and the bench stops there.
if notrim gt 0
  echo "ref_spur_dbc = 0"
  quit 0
end
if hi - lo gt 1
  echo "ERROR cpssc: the trim search ended with zero current between codes $&lo and $&hi"
  quit 1
end
let cbest = lo
let ibest = ilo
if abs(ihi) lt abs(ilo)
  let cbest = hi
  let ibest = ihi
end
let inabest = ibest*1e9
let lsbna = (ihi - ilo)*1e9
echo "trim_code = $&cbest"
echo "itrim_na = $&inabest"
echo "trim_lsb_na = $&lsbna"
echo "trim_tries = $&ntry"

* ---- 2. released at the kept code: one period to settle, two measured
alterparam code = $&cbest
alterparam trel = 2n
reset
tran 10p 96n 32n 10p
let tend = time[length(time) - 1]
if tend lt 95.9n
  echo "ERROR cpssc: the spur transient stopped at $&tend s"
  quit 1
end
foreach node spd sph spc0 spc1 spc2 spc3 spc4 spfa spfb
  let vs = -1e6
  meas tran vs min v(xdut.xssc.$node)
  if vs lt 1
    echo "ERROR cpssc: the mirror's source node $node fell to $&vs V"
    quit 1
  end
end
let vm = 0
meas tran vm avg v(vc) from=32n to=96n
if vm eq 0
  echo "ERROR cpssc: no vc in the measured window"
  quit 1
end
echo "vc_mean_v = $&vm"
if vm lt 0.45 or vm gt 1.25
  echo "ERROR cpssc: vc left the window (mean $&vm V)"
  quit 1
end

* ---- phases over two ck4 periods from the first ck4 rise after 36 ns
let bad = 0
let t0 = -1
meas tran t0 when v(ck4)=$&v50 rise=1 td=36n
if t0 lt 0
  echo "ERROR cpssc: ck4 did not rise after 36 ns"
  quit 1
end
let tw = t0 + 0.5n
let tend = t0 + 8n
meas tran p1hi max v(xdut.xssc.p1) from=$&t0 to=$&tend
meas tran p2hi max v(xdut.xssc.p2) from=$&t0 to=$&tend
let w1 = 0
let w2 = 0
if p1hi gt v90
  let wa = -1
  let wb = -1
  meas tran wa trig v(xdut.xssc.p1) val=$&v90 td=$&tw rise=1 targ v(xdut.xssc.p1) val=$&v90 td=$&tw fall=1
  meas tran wb trig v(xdut.xssc.p1) val=$&v90 td=$&tw rise=2 targ v(xdut.xssc.p1) val=$&v90 td=$&tw fall=2
  if wa le 0 or wb le 0
    let bad = 1
  end
  let w1 = min(wa, wb)
end
if p2hi gt v90
  let wc = -1
  let wd = -1
  meas tran wc trig v(xdut.xssc.p2) val=$&v90 td=$&tw rise=1 targ v(xdut.xssc.p2) val=$&v90 td=$&tw fall=1
  meas tran wd trig v(xdut.xssc.p2) val=$&v90 td=$&tw rise=2 targ v(xdut.xssc.p2) val=$&v90 td=$&tw fall=2
  if wc le 0 or wd le 0
    let bad = 1
  end
  let w2 = min(wc, wd)
end
if bad gt 0
  echo "ERROR cpssc: a phase width measurement found no edge in its window"
  quit 1
end
let phi1w = w1*ps
let phi2w = w2*ps
echo "phi1_width_ps = $&phi1w"
echo "phi2_width_ps = $&phi2w"
let phiw = min(phi1w, phi2w)
echo "phi_width_ps = $&phiw"

* gaps at 50 %: charge gate off to phi1 on, phi1 off to phi2 on, phi2 off to the next charge
let ga = vector(2)
let gb = vector(2)
let gc = vector(2)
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
  let tk = t0 + (k - 1)*4n - 0.3n
  meas tran e0 when v(xdut.xssc.chgb)=$&v50 fall=1 td=$&tk
  let te0 = e0
  meas tran e1 when v(xdut.xssc.chgb)=$&v50 rise=1 td=$&te0
  meas tran e2 when v(xdut.xssc.p1)=$&v50 rise=1 td=$&te0
  meas tran e3 when v(xdut.xssc.p1b)=$&v50 fall=1 td=$&te0
  meas tran e4 when v(xdut.xssc.p1)=$&v50 fall=1 td=$&te0
  meas tran e5 when v(xdut.xssc.p1b)=$&v50 rise=1 td=$&te0
  meas tran e6 when v(xdut.xssc.p2)=$&v50 rise=1 td=$&te0
  meas tran e7 when v(xdut.xssc.p2)=$&v50 fall=1 td=$&te0
  let te7 = e7
  meas tran e8 when v(xdut.xssc.chgb)=$&v50 fall=1 td=$&te7
  if e0 le 0 or e1 le 0 or e2 le 0 or e3 le 0 or e4 le 0 or e5 le 0 or e6 le 0 or e7 le 0 or e8 le 0
    let bad = 1
  end
  let ga[k-1] = min(e2 - e1, e3 - e1)
  let gb[k-1] = min(e6 - e4, e6 - e5)
  let gc[k-1] = e8 - e7
  let k = k + 1
end
if bad gt 0
  echo "ERROR cpssc: a phase gap measurement found no edge in its window"
  quit 1
end
let g1 = vecmin(ga)*ps
let g2 = vecmin(gb)*ps
let g3 = vecmin(gc)*ps
echo "gap_charge_phi1_ps = $&g1"
echo "gap_phi1_phi2_ps = $&g2"
echo "gap_phi2_charge_ps = $&g3"
let phig = min(g1, min(g2, g3))
echo "phi_gap_ps = $&phig"

* ---- spurs: Fourier amplitude of vc at k x fref after the drift line, through Kv = 400 MHz/V
linearize v(vc)
let tt = time
let vv = v(vc)
let tm = mean(tt)
let vmn = mean(vv)
let slope = mean((tt - tm)*(vv - vmn))/mean((tt - tm)*(tt - tm))
let dv = vv - vmn - slope*(tt - tm)
let worst = -1000
let k = 1
while k le 8
  let fk = k*31.25e6
  let ak = 2*mean(dv*cos(2*pi*fk*tt))
  let bk = 2*mean(dv*sin(2*pi*fk*tt))
  let amp = sqrt(ak*ak + bk*bk)
  let spur = 20*log10(400e6*amp/(2*fk) + 1e-30)
  let uv = amp*1e6
  echo "ripple_uv_k$&k = $&uv"
  echo "spur_dbc_k$&k = $&spur"
  if spur gt worst
    let worst = spur
  end
  let k = k + 1
end
echo "ref_spur_dbc = $&worst"
quit 0
.endc
.end
