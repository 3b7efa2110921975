* run B, step 1: the vc that puts the transistor ring at 1.0 GHz, with the loop's loads on ck
* (div4_tspc, outbuf driving its 0.5 pF of kit MIM) and the loop's simulator settings (KLU, 40 ps
* largest step), so that the whole transistor loop of run B starts at this frequency.
* A secant search on vc (bracketed, at most 10 transients). Each run starts as run B's loop run
* does: from the operating point with the ring's first node held low there (a kick, .ic), so the
* band capacitors' switch nodes start settled; the mean frequency is measured where the loop run's
* ten reference periods fall: 300 periods from tm (0.37 us: 0.37-0.67 us at 1 GHz; the run's 0.72 us
* holds them down to 0.86 GHz); the loop run takes its trim on the held loop until 0.35 us.
* Stops when the ring is within tol_ppm (default 100 ppm, half the 0.02 % of the plan) of ftarget.
* Prints: band, per run ring_try_vc / ring_try_hz, then vc_bisect_v, ring_f_hz, ring_err_ppm,
* ring_tries. A failed search prints an error line and exits non-zero.
* Run alone at tt: ngspice -b benches/run_b_ring.sp. benches/run_b.py runs it one try at a time at any
* corner (tol_ppm huge), two first tries side by side, and takes the secant steps itself.
* Cost: about 40 s of one core per try, 2-5 tries.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ring.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/outbuf.spice
.param band=13 vca=0.85 vcb=0.75 ftarget=1e9 tol_ppm=100 tm=0.37u tring=0.72u
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
.param vcv=0.85
vdd vdd 0 {vdd}
vvc vc 0 {vcv}
vb0 b0 0 {vdd*bit(band,0)}
vb1 b1 0 {vdd*bit(band,1)}
vb2 b2 0 {vdd*bit(band,2)}
vb3 b3 0 {vdd*bit(band,3)}
xr vc b0 b1 b2 b3 vdd ck vdd 0 ring
xd ck vdd ck4 ck2 vdd 0 div4_tspc
xo ck clk_out vdd 0 outbuf
xl clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
* the kick: the ring's first node held low through the operating point, free from t = 0
.ic v(xr.n0)=0
* the search's settings, for the control section
vpa pa 0 {vca}
vpb pb 0 {vcb}
vpf pf 0 {ftarget/1e9}
vpt pt 0 {tol_ppm}
vpband pband 0 {band}
rpa pa 0 1meg
rpb pb 0 1meg
rpf pf 0 1meg
vptm ptm 0 {tm}
rptm ptm 0 1meg
vptr ptr 0 {tring}
rptr ptr 0 1meg
rpt pt 0 1meg
rpband pband 0 1meg
.options klu
.control
set num_threads=1
let ft = @vpf[dc]*1e9
let tol = @vpt[dc]
let bnd = @vpband[dc]
echo "band = $&bnd"
let vd0 = @vdd[dc]
let tmv = @vptm[dc]
let trv = @vptr[dc]
let vh = vd0/2
* x: the two latest points (vc, f); lo/hi bracket
let xa = @vpa[dc]
let xb = @vpb[dc]
let fa = 0
let fb = 0
let vlo = 0.0
let vhi = vd0
let ntry = 0
let done = 0
let vnext = xa
while ntry lt 10
  alterparam vcv = $&vnext
  reset
  tran 40p $&trv 0 40p
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ck)=$&vh rise=1 td=$&tmv
  meas tran t2 when v(ck)=$&vh rise=301 td=$&tmv
  if t1 lt 0
    echo "ERROR run_b_ring: the ring did not run at vc = $&vnext"
    quit 1
  end
  if t2 le t1
    echo "ERROR run_b_ring: fewer than 300 ring periods after tm at vc = $&vnext"
    quit 1
  end
  let fk = 300/(t2 - t1)
  let ntry = ntry + 1
  echo "ring_try_vc = $&vnext"
  echo "ring_try_hz = $&fk"
  let err = (fk/ft - 1)*1e6
  if abs(err) lt tol
    let done = 1
    break
  end
  * keep the bracket (f rises with vc)
  if fk lt ft
    let vlo = max(vlo, vnext)
  else
    let vhi = min(vhi, vnext)
  end
  if ntry eq 1
    let xa = vnext
    let fa = fk
    let vnext = xb
  else
    let xb = xa
    let fb = fa
    let xa = vnext
    let fa = fk
    let vs = xa + (ft - fa)*(xa - xb)/(fa - fb)
    * a secant step that leaves the bracket becomes a bisection of it
    if vs le vlo
      let vs = (vlo + vhi)/2
    end
    if vs ge vhi
      let vs = (vlo + vhi)/2
    end
    let vnext = vs
  end
end
if done eq 0
  echo "ERROR run_b_ring: no vc within $&tol ppm of the target in 10 tries"
  quit 1
end
echo "vc_bisect_v = $&vnext"
echo "ring_f_hz = $&fk"
let aerr = abs(err)
echo "ring_err_ppm = $&aerr"
echo "ring_tries = $&ntry"
.endc
.end
