* ring_1g_tb: the ring with the loop's loads (div4_tspc with its ck4/ck2 gate loads, outbuf on its
* 0.5 pF MIM), frequency at ck for a list of (band, vc) points. model/noise.py runs it twice: bands
* 6-15 at vc = 0.85 V (1 GHz lies among them at every corner), then the band nearest 1 GHz at four
* vc around its estimate (62 ns, rises 42..50: settled), and fits the vc of 1 GHz. Standalone it runs
* bands 6-15 at 0.85 V at tt. Each point: 32 ns from the kick, mean period over rises 8..14 of ck (after the bias has settled).
* Prints f_pKK (MHz) for point KK of the list; a failed measure prints an ERROR line and quits 1.
* Cost: about 4.5 s of one core per point (10 points 47 s at tt, alone); the 62 ns points of the vc search about 9 s each.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ring.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/outbuf.spice
.param vcv=0.85 c0=0 c1=0 c2=0 c3=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc vc 0 {vcv}
vb0 b0 0 {c0*vdd}
vb1 b1 0 {c1*vdd}
vb2 b2 0 {c2*vdd}
vb3 b3 0 {c3*vdd}
x1 vc b0 b1 b2 b3 en ck vdd 0 ring
xdiv ck en ck4 ck2 vdd 0 div4_tspc
cl4 ck4 0 15f
cl2 ck2 0 4f
xout ck clk_out vdd 0 outbuf
* the 0.5 pF clock-tree load: 15.66 um square of kit MIM (2.00 fF/um2 with its 0.15 um dw)
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
.ic v(x1.n0)=0
.control
set num_threads=1
set nfail = 0
* @points-begin (band code and vc of each point; model/noise.py rewrites this block)
let bands = vector(10) + 6
let vcs = 0*vector(10) + 0.85
* @points-end
let np = length(bands)
let k = 0
while k lt np
  let bk = bands[k]
  let c0v = bk - 2*floor(bk/2)
  let c1v = floor(bk/2) - 2*floor(bk/4)
  let c2v = floor(bk/4) - 2*floor(bk/8)
  let c3v = floor(bk/8)
  let vct = vcs[k]
  alterparam c0 = $&c0v
  alterparam c1 = $&c1v
  alterparam c2 = $&c2v
  alterparam c3 = $&c3v
  alterparam vcv = $&vct
  reset
  tran 10p 32n 0 10p
  let vh = v(vdd)[0]/2
  let ta = -1
  let tb = -1
  meas tran ta when v(ck)=$&vh rise=8
  meas tran tb when v(ck)=$&vh rise=14
  let vcm = v(vc)[0]
  let good = (ta gt 0) and (tb gt ta) and (abs(vcm - vct) lt 1e-3)
  if k lt 10
    set kk = "_p0$&k"
  else
    set kk = "_p$&k"
  end
  if good
    let fmhz = 6e-6/(tb - ta)
    echo "f{$kk} = $&fmhz"
  else
    echo "ring_1g_tb: ERROR no frequency at point {$kk}"
    set nfail = 1
  end
  destroy all
  let k = k + 1
end
if $nfail eq 1
  quit 1
end
.endc
.end
