* ring_tb: quick look at the ring at one corner (tt as committed; copy with another header for ss/ff)
* 1) band 12, vc = 0.85 V (about 1 GHz at tt): frequency, supply power, duty and swing of ck
* 2) band 0, vc = 0 V (slowest setting): still oscillates, ck swing rail to rail
* 3) en falls at 20 ns: ck must stop low, supply current must fall to leakage
* Cost: about 3 s.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ring.spice
.param vcv=0.85 c0=0 c1=0 c2=1 c3=1 tenoff=1
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} {tenoff} {vdd} {tenoff+50p} 0)
vc vc 0 {vcv}
vb0 b0 0 {c0*vdd}
vb1 b1 0 {c1*vdd}
vb2 b2 0 {c2*vdd}
vb3 b3 0 {c3*vdd}
x1 vc b0 b1 b2 b3 en ck vdd 0 ring
.ic v(x1.n0)=0
.control
set num_threads=1
set nfail = 0
* --- 1) band 12 at vc = 0.85 V
tran 10p 20n 0 10p
let vh = v(vdd)[0]/2
let ta = -1
let tb = -1
let tf = -1
meas tran ta when v(ck)=$&vh rise=6
meas tran tb when v(ck)=$&vh rise=14
meas tran tf when v(ck)=$&vh fall=6
if (ta gt 0) and (tb gt ta) and (tf gt 0)
  let per = (tb - ta)/8
  let f_mhz = 1e-6/per
  let th = tf - ta
  if th lt 0
    let th = th + per
  end
  let duty_pct = 100*th/per
  meas tran iavg avg i(vdd) from=$&ta to=$&tb
  let p_mw = -iavg*v(vdd)[0]*1e3
  meas tran ckmin min v(ck) from=$&ta to=$&tb
  meas tran ckmax max v(ck) from=$&ta to=$&tb
  echo "f_b12_085_mhz = $&f_mhz"
  echo "power_b12_085_mw = $&p_mw"
  echo "duty_b12_085_pct = $&duty_pct"
  echo "ck_low_b12_085_v = $&ckmin"
  echo "ck_high_b12_085_v = $&ckmax"
else
  echo "ring_tb: ERROR no oscillation at band 12, vc = 0.85 V"
  set nfail = 1
end
destroy all
* --- 2) band 0 at vc = 0 V, the slowest setting
alterparam c2 = 0
alterparam c3 = 0
alterparam vcv = 0
reset
tran 20p 60n 0 20p
let vh = v(vdd)[0]/2
let ta = -1
let tb = -1
meas tran ta when v(ck)=$&vh rise=6
meas tran tb when v(ck)=$&vh rise=14
if (ta gt 0) and (tb gt ta)
  let f_mhz = 8e-6/(tb - ta)
  meas tran ckmin min v(ck) from=$&ta to=$&tb
  meas tran ckmax max v(ck) from=$&ta to=$&tb
  let swing_pct = 100*(ckmax - ckmin)/v(vdd)[0]
  echo "f_b00_vc0_mhz = $&f_mhz"
  echo "ck_swing_b00_vc0_pct = $&swing_pct"
else
  echo "ring_tb: ERROR no oscillation at band 0, vc = 0 V"
  set nfail = 1
end
destroy all
* --- 3) power-down: en falls at 20 ns (band 12, vc = 0.85 V)
alterparam c2 = 1
alterparam c3 = 1
alterparam vcv = 0.85
alterparam tenoff = 20e-9
reset
tran 20p 40n 0 20p
let ckoff = -1
let ioff = 1
meas tran ckoff max v(ck) from=30e-9 to=40e-9
meas tran ioff avg i(vdd) from=35e-9 to=40e-9
if (ckoff ge -0.1) and (ioff le 0.5e-3)
  let ioff_ua = -ioff*1e6
  echo "ck_max_off_v = $&ckoff"
  echo "idd_off_ua = $&ioff_ua"
else
  echo "ring_tb: ERROR power-down measures failed"
  set nfail = 1
end
if $nfail eq 1
  echo "ring_tb: FAILED"
  quit 1
end
.endc
.end
