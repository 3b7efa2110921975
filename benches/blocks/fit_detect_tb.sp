* fit_detect_tb: the detectors and comparators for the model's fit (model/fit.py), one transient.
* Every clock enters through a real source impedance: an ideal 31.25 MHz source drives a two-stage
* kit inverter chain (srcbuf below), one chain per input, and the chain drives the cell (F5).
*  pfd:   ref and fb aligned; the up and dn pulse widths at half VDD in periods 2-4 give the on-time.
*  bbpd:  fb slides against ref by 4 ps a period, from 40 ps early to 40 ps late (a source of period
*         32 ns + 4 ps); bb is read 12 ns after each ref edge; the offset is where bb turns to 1
*         (fb late reads 1), at the midpoint of the two offsets around the change.
*  vcmon: vc of one copy ramps through the upper threshold, of another through the lower one, each
*         from 60 mV under VDD x (1.15 or 0.55)/1.8 at 6 mV per reference period; the threshold is
*         vc when hi rises or lo falls, less half a step.
* Prints pfd_on_s, pfd_up_s, pfd_dn_s, bb_offset_s, vcmon_hi, vcmon_lo (s, V).
* Max step 0.1 ns (the comparators' latches need it, doc/blocks/vcmon.md).
* Cost: 0.72 us simulated: 42 s of one core alone (tt), 85-91 s with the machine's other cores busy
* (signoff sim of the model bench, tt / ss / ff). Resolution: bb offset +-2 ps, thresholds +-3 mV.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/pfd.spice
.include build/netlists/bbpd.spice
.include build/netlists/vcmon.spice
.param tper=32n t0=4n tedge=100p slide=4p off0=-40p
.param vrate={6m/32n} vhi0={vdd*1.15/1.8-60m} vlo0={vdd*0.55/1.8-60m}
* the source impedance of every clock input: two kit inverters (a crystal oscillator's buffer)
.subckt srcbuf in out vdd vss
xp1 m in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
xn1 m in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
xp2 out m vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
xn2 out m vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
.ends
vdd vdd 0 {vdd}
* ideal sources (inverted by nothing: two stages keep the polarity)
vsr sr 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
vsf sf 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
vsb sb 0 pulse(0 {vdd} {t0+off0} {tedge} {tedge} {tper/2-tedge} {tper+slide})
* pfd: ref and fb aligned, each through its own chain; the pump's switch gates as its load
xbr1 sr refp vdd 0 srcbuf
xbf1 sf fbp vdd 0 srcbuf
xpfd refp fbp 0 up upb dn dnb vdd 0 pfd
cup up 0 7f
cupb upb 0 7f
cdn dn 0 7f
cdnb dnb 0 7f
* bbpd: ref and the sliding fb, each through its own chain
xbr2 sr refb vdd 0 srcbuf
xbf2 sb fbb vdd 0 srcbuf
xbb refb fbb bb vdd 0 bbpd
cbb bb 0 4f
* vcmon: two copies, clocked by the reference through a chain; vc ramps (an analog level)
xbr3 sr ckm vdd 0 srcbuf
vvh vch 0 pwl(0 {vhi0} 0.72u {vhi0+vrate*0.72u})
vvl vcl 0 pwl(0 {vlo0} 0.72u {vlo0+vrate*0.72u})
xmh vch ckm hih loh vdd 0 vcmon
xml vcl ckm hil lol vdd 0 vcmon
.option reltol=1e-4
.control
set num_threads=1
set nfail = 0
tran 2p 0.72u 0 0.1n
let vh = v(vdd)[0]/2
* --- pfd on-time: periods 2..4 (ref rises at t0 + k tper)
let su = 0
let sd = 0
let nok = 0
foreach kp 1 2 3
  let ts = 4n + $kp*32n - 2n
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  meas tran ur when v(up)=$&vh rise=1 td=$&ts
  meas tran uf when v(up)=$&vh fall=1 td=$&ts
  meas tran dr when v(dn)=$&vh rise=1 td=$&ts
  meas tran df when v(dn)=$&vh fall=1 td=$&ts
  if (ur gt ts) and (uf gt ur) and (dr gt ts) and (df gt dr) and ((uf - ur) lt 5n)
    let su = su + uf - ur
    let sd = sd + df - dr
    let nok = nok + 1
  end
end
if nok eq 3
  let pu = su/3
  let pd = sd/3
  let pon = (pu + pd)/2
  echo "pfd_up_s = $&pu"
  echo "pfd_dn_s = $&pd"
  echo "pfd_on_s = $&pon"
else
  echo "fit_detect_tb: ERROR pfd pulses not measured"
  set nfail = 1
end
* --- bbpd: decisions per period k = 1..20 (period 0 is the first after power-up, not used)
let nz = 0
let none = 0
let bad = 0
let prev = 0
let k = 1
while k le 20
  let ts = 4n + k*32n + 12n
  let bv = -1
  meas tran bv find v(bb) at=$&ts
  * a failed meas keeps the preset -1 (a settled low may read a few nV under 0)
  if bv lt -0.5
    let bad = 1
  end
  if bv gt vh
    let none = none + 1
    let prev = 1
  else
    if prev eq 1
      let bad = 1
    end
    let nz = nz + 1
  end
  let k = k + 1
end
if (bad eq 0) and (nz gt 0) and (none gt 0)
  * last 0 at k = nz, first 1 at nz + 1: offsets -40 + 4 k ps
  let bbo = -40e-12 + 4e-12*(nz + 0.5)
  echo "bb_offset_s = $&bbo"
else
  echo "fit_detect_tb: ERROR bbpd decisions not monotonic or no change within +-40 ps (zeros $&nz, ones $&none)"
  set nfail = 1
end
* --- vcmon thresholds
let thh = -1
let thl = -1
meas tran thh find v(vch) when v(hih)=$&vh rise=1 td=40n
meas tran thl find v(vcl) when v(lol)=$&vh fall=1 td=40n
let step = 6m
if (thh gt 0.5) and (thl gt 0.2)
  let th = thh - step/2
  let tl = thl - step/2
  echo "vcmon_hi = $&th"
  echo "vcmon_lo = $&tl"
else
  echo "fit_detect_tb: ERROR vcmon thresholds not found in the ramps"
  set nfail = 1
end
if $nfail eq 1
  echo "fit_detect_tb: FAILED"
  quit 1
end
.endc
.end
