* friar-clock loop bench: the whole transistor loop (pll_core) at N = 32, one transient.
* The run starts from a supply ramp (no operating point: the detector latches and the ring have
* none that ngspice finds reliably), and stops along the way to act as the control logic will:
* 1. 0-0.45 us: supply and enable up, bias start-up; vc parked at 0.85 V (vc_set), pump off, PFD
*    held in reset.
* 2. Band search at 0.45-0.70 us: four binary steps on the ring frequency counted over 12 cycles with
*    vc parked, then the neighbour across 1.0 GHz; the nearer is kept (architecture.md, R4). The
*    park voltage is printed at each step: vc_park_error_mv against 0.85 V, and vc_park_pull_mv
*    against the vcset divider's own tap (0.4723 VDD), the pull of the sensing circuit and pump
*    while vc_set is high (review case C3).
* 3. Just after 0.78 us, release: the pump and PFD are enabled and vc is let go 4 ns before a
*    feedback edge, and the reference starts 2 ns ahead of that edge (the specification's phase
*    error; start_offset_ns prints what the first comparison saw). Trim at its mid code (512), no
*    trim search (it comes with the logic). The run ends at 4.5 us: at ss_125C_1v71 the loop
*    still rang over 1000 ppm at 3.5 us (doc/failures.md).
* Prints: freq_error_ppm (mean output frequency over the last 16 reference periods against
* 1.0 GHz), spe_before_trim_ps (|mean fb - ref| over the last 8 periods), fmon_count_error (ck16
* rising edges in 16 reference periods, once locked, against N x 16 / 16 = 32), power_mw (all supply current over
* the last 16 periods, the buffer driving 0.5 pF of kit MIM), band, vc_lock, and the lock time.
.include spice/pll_core.spice
vdd vdd 0 pwl(0 0 20n {vdd})
vref ref_in 0 pulse(0 {vdd} 1 50p 50p 15.95n 32n)
* control inputs: N = 32 (r1 r0 = 10), trim mid code 512 (t9 = 1), dsm 0; en, t9 and r1 follow vdd
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
* pump enable, PFD reset and vc park: held until the release, which the run sets (a PWL step)
vcpen cp_en 0 pwl(0 0 10 0)
vrst pfd_rst 0 pwl(0 {vdd} 10 {vdd})
vset vc_set 0 pwl(0 {vdd} 10 {vdd})
xpll ref_in clk_out band0 band1 band2 band3 0 0 0 0 0 0 0 0 0 vdd 0 0 vdd
+ vdd cp_en pfd_rst vc_set bb fb ck16 vc_hi vc_lo up dn vdd 0 pll_core
* the clock-tree load: 0.5 pF of kit MIM (22 x 22 um)
* the 0.5 pF clock-tree load: 15.66 um square of kit MIM (2.00 fF/um2 with its 0.15 um dw)
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
* phase-error probe (ideal, bench side): integral of (up - dn)/VDD; its rise over one reference
* period is the mean pump-on difference, the phase error in seconds
bpe 0 pe i = (v(up) - v(dn))/{vdd}
cpe pe 0 1
rpe pe 0 1e15
.options klu
.tran 40p 4.5u 0 40p uic
.control
set num_threads=1
save v(fb) v(ref_in) v(vdd) i(vdd) v(xpll.ck) v(ck16) v(xpll.vc) v(pe)
let vd0 = @vdd[pwl][3]
set vd = "$&vd0"
let vh0 = vd0/2
set vh = "$&vh0"
* stops: five band-search steps, then the release
stop when time = 450n
stop when time = 500n
stop when time = 550n
stop when time = 600n
stop when time = 650n
stop when time = 700n
stop when time = 780n
set code = 0
set bit = 8
set cbest = 0
set fbest = 0
set dbest = 1e12
set nbr = 0
set pass = 0
set tnow = 450e-9
run
* ---- band search
while $pass lt 5
  if $pass lt 4
    let tryv = $code + $bit
  else
    let tryv = $nbr
  end
  let b0 = (tryv % 2)*$vd
  let b1 = (floor(tryv/2) % 2)*$vd
  let b2 = (floor(tryv/4) % 2)*$vd
  let b3 = (floor(tryv/8) % 2)*$vd
  set try = "$&tryv"
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vb3 dc = $&b3
  resume
  let ta = $tnow + 20n
  meas tran tc1 when v(xpll.ck)=$vh rise=1 td=$&ta
  meas tran tc2 when v(xpll.ck)=$vh rise=13 td=$&ta
  let fk = 12/(tc2 - tc1)
  let tb = $tnow + 50n
  meas tran vpark avg v(xpll.vc) from=$&ta to=$&tb
  let vperr = abs(vpark - 0.85)*1000
  let vpull = abs(vpark - 0.4723*$vd)*1000
  echo "band_search_f_hz = $&fk band $try"
  echo "vc_park_error_mv = $&vperr"
  echo "vc_park_pull_mv = $&vpull"
  let dk = abs(fk - 1e9)
  if dk lt $dbest
    set dbest = "$&dk"
    set cbest = $try
    set fbest = "$&fk"
  end
  if $pass lt 4
    if fk lt 1e9
      set code = $try
    end
    let bitv = $bit/2
    set bit = "$&bitv"
    if $pass eq 3
      if fk lt 1e9
        let nv = $try + 1
      else
        let nv = $try - 1
      end
      let nv = max(0, min(15, nv))
      set nbr = "$&nv"
    end
  end
  let pv = $pass + 1
  set pass = "$&pv"
  let tn = $tnow + 50n
  set tnow = "$&tn"
end
echo "band = $cbest"
echo "band_f085_hz = $fbest"
let cb = $cbest
let b0 = (cb % 2)*$vd
let b1 = (floor(cb/2) % 2)*$vd
let b2 = (floor(cb/4) % 2)*$vd
let b3 = (floor(cb/8) % 2)*$vd
alter vb0 dc = $&b0
alter vb1 dc = $&b1
alter vb2 dc = $&b2
alter vb3 dc = $&b3
resume
* ---- release after 0.78 us: two feedback edges after the final band is set (0.70 us) give the
* feedback period; tnext is the first feedback edge after 0.786 us. The PFD, pump and vc are released 4 ns before it and the
* reference's first edge comes 2 ns before it, so the first comparison sees the reference 2 ns
* ahead (no feedback edge falls between the release and tnext: the period is about 31 ns)
meas tran tfa when v(fb)=$vh rise=1 td=705n
meas tran tfb when v(fb)=$vh rise=2 td=705n
let tfp = tfb - tfa
let tnext = tfb
while tnext lt 786n
  let tnext = tnext + tfp
end
let tdr = tnext - 2n
let trl = tnext - 4n
let trl2 = trl + 50p
echo "ref_start_s = $&tdr"
echo "release_s = $&trl"
alter @vref[pulse] = [ 0 $vd $&tdr 50p 50p 15.95n 32n ]
alter @vrst[pwl] = [ 0 $vd $&trl $vd $&trl2 0 ]
alter @vset[pwl] = [ 0 $vd $&trl $vd $&trl2 0 ]
alter @vcpen[pwl] = [ 0 0 $&trl 0 $&trl2 $vd ]
resume
* the offset the first comparison saw: first feedback edge minus first reference edge after release
meas tran tr0 when v(ref_in)=$vh rise=1 td=$&trl
meas tran tf0 when v(fb)=$vh rise=1 td=$&trl
let off0 = (tf0 - tr0)*1e9
echo "start_offset_ns = $&off0"
* ---- figures
* mean output frequency over the last 16 reference periods, from 17 fb rising edges
meas tran tfa when v(fb)=$vh rise=1 td=3.95u
meas tran tfz when v(fb)=$vh rise=17 td=3.95u
let fout = 16*32/(tfz - tfa)
let ppm = abs(fout/1e9 - 1)*1e6
echo "fout_hz = $&fout"
echo "freq_error_ppm = $&ppm"
* static phase error at the trim's mid code: mean (fb - ref) over 8 periods
let acc = 0
let k = 1
while k le 8
  meas tran tr when v(ref_in)=$vh rise=$&k td=4.2u
  meas tran tf when v(fb)=$vh rise=$&k td=4.2u
  let d = tf - tr
  if d gt 16n
    let d = d - 32n
  end
  if d lt -16n
    let d = d + 32n
  end
  let acc = acc + d
  let k = k + 1
end
let spe = abs(acc/8)*1e12
let spes = acc/8*1e12
echo "spe_signed_ps = $&spes"
echo "spe_before_trim_ps = $&spe"
* frequency monitor: ck16 rising edges in 16 reference periods, from a reference edge
meas tran twa when v(ref_in)=$vh rise=1 td=3.4u
meas tran twb when v(ref_in)=$vh rise=17 td=3.4u
let cnt = 0
let m = 28
while m le 36
  meas tran tm when v(ck16)=$vh rise=$&m td=$&twa
  if tm lt twb
    let cnt = m
  end
  let m = m + 1
end
let cerr = abs(cnt - 32)
echo "fmon_count = $&cnt"
echo "fmon_count_error = $&cerr"
* power: all supply current over the last 16 reference periods
meas tran iavg avg i(vdd) from=3.988u to=4.5u
let pmw = -iavg*$vd*1e3
echo "power_mw = $&pmw"
meas tran vclock avg v(xpll.vc) from=3.988u to=4.5u
echo "vc_lock = $&vclock"
* the lock transient for benches/plot_lock.py: vc and the phase-error integral at every time point
wrdata loop_wave.txt v(xpll.vc) v(pe)
.endc
.end
