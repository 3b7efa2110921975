* ---- fit_dac_tb  the trim DAC's current at every code, N = 32, for model/fit.py ----------------
* Circuit: the sensing circuit in its charging state (ck4 high, ck2 low), x held at 0.85 V through
*   1 mOhm; Issc from an ideal source set to the bias cell's output (read in a first operating
*   point); the code is a swept level cd whose bits come from B-sources.
* Sweep: .dc over cd 0..1023, each point started from the one before.
* Writes: @@RUNDIR@@/fit_dac_32.txt, "code Issc" a line (A, into x).
* Prints: dac_points, issc_dac_0 / _512 / _1023 (A), dac_lsb_a (A), dac_dnl_max (LSB, the largest
*   step off the mean step), dac_nonmono (steps that fall), dac_redone (codes
*   solved again). A step still 3 LSB off after its fresh solutions stops the deck (exit 1).
* Cost: 1024 operating points in one sweep and about 20 fresh ones: 93 s of one core at tt.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/bias.spice
.include build/netlists/ssc.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vr0 r0 0 0
vr1 r1 0 {vdd}
vck4 ck4 0 {vdd}
vcd cd 0 0
* bit k of the code: cd + 0.5 keeps floor() off its steps
bt0 t0 0 v = {vdd}*(floor((v(cd)+0.5)/1) - 2*floor((v(cd)+0.5)/2))
bt1 t1 0 v = {vdd}*(floor((v(cd)+0.5)/2) - 2*floor((v(cd)+0.5)/4))
bt2 t2 0 v = {vdd}*(floor((v(cd)+0.5)/4) - 2*floor((v(cd)+0.5)/8))
bt3 t3 0 v = {vdd}*(floor((v(cd)+0.5)/8) - 2*floor((v(cd)+0.5)/16))
bt4 t4 0 v = {vdd}*(floor((v(cd)+0.5)/16) - 2*floor((v(cd)+0.5)/32))
bt5 t5 0 v = {vdd}*(floor((v(cd)+0.5)/32) - 2*floor((v(cd)+0.5)/64))
bt6 t6 0 v = {vdd}*(floor((v(cd)+0.5)/64) - 2*floor((v(cd)+0.5)/128))
bt7 t7 0 v = {vdd}*(floor((v(cd)+0.5)/128) - 2*floor((v(cd)+0.5)/256))
bt8 t8 0 v = {vdd}*(floor((v(cd)+0.5)/256) - 2*floor((v(cd)+0.5)/512))
bt9 t9 0 v = {vdd}*(floor((v(cd)+0.5)/512) - 2*floor((v(cd)+0.5)/1024))
* copy B, powered in the first pass only (withb = 1): the bias cell into the sensing circuit's input
* diode, read once at code 512 (vib); powered in the sweep it costs the Newton solver some 600
* iterations a point (gmin stepping at each code), unpowered it sits at 0 V
.param withb=1 iref=2.8e-6
vddb vddb 0 {vdd*withb}
xb vddb icp iscb ib vddb 0 bias
xlp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
vib iscb iscd 0
xsb vddb 0 xhb iscd 0 vddb 0 0 0 0 0 0 0 0 0 vddb 0 vddb 0 vddb 0 ssc
rxb xsb.x xhb 1e-3
vxb xhb 0 {0.85*withb}
* copy S, swept: that current from an ideal source, so that no sweep point can fall into the bias
* cell's zero-current state (seen at 14 codes of a sweep fed by the cell itself)
iref vdd isc {iref}
xs ck4 0 vcs isc r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 en 0 vdd 0 ssc
vvcs vcs 0 0.85
rxh xs.x xh 1e-3
vxh xh 0 0.85
* tight tolerance: a step of the finest bit is about 1e-3 of Issc
.options reltol=1e-5 klu
.control
set num_threads=1
op
let ib = i(vib)
if ib lt 1e-7
  echo "fit_dac_tb: ERROR the bias cell gives $&ib A"
  quit 1
end
echo "issc_bias_a = $&ib"
alterparam iref=$&ib
alterparam withb=0
reset
dc vcd 0 1023 1
set dcplot = "$curplot"
let iss = i(vxh)
* A code step more than 1.5 LSB off the mean is solved again at both its codes from a fresh
* operating point: the sweep carries each solution to the next code, and across a large step the
* kit poly resistors' voltage terms can lead Newton to another solution (2-4 LSB off at a few codes,
* once 0.13 Issc; the fresh operating point gives the rising value, build/run/dac).
let lsb = (iss[1023] - iss[0])/1023
let d = abs((iss[1,1023] - iss[0,1022])/lsb - 1)
let bad = d gt 1.5
set nredo = 0
let k = 0
while k lt 1023
  if bad[k] gt 0.5
    let c0 = k
    let c1 = k + 1
    foreach cc $&c0 $&c1
      alter vcd dc=$cc
      op
      let vv = i(vxh)
      set vnew = "$&vv"
      setplot $dcplot
      let iss[$cc] = $vnew
      let nr = $nredo + 1
      set nredo = "$&nr"
    end
  end
  let k = k + 1
end
let d = (iss[1,1023] - iss[0,1022])/lsb - 1
let dnlmax = vecmax(abs(d))
let nfall = mean(d le -1)*1023
let i0 = iss[0]
let i512 = iss[512]
let i1023 = iss[1023]
let ilo = vecmin(iss)
set wr_singlescale
wrdata @@RUNDIR@@/fit_dac_32.txt iss
if (length(iss) eq 1024) and (ilo gt 1e-7) and (i1023 gt i0) and (dnlmax lt 3)
  echo "dac_points = 1024"
  echo "dac_redone = $nredo"
  echo "issc_dac_0 = $&i0"
  echo "issc_dac_512 = $&i512"
  echo "issc_dac_1023 = $&i1023"
  echo "dac_lsb_a = $&lsb"
  echo "dac_dnl_max = $&dnlmax"
  echo "dac_nonmono = $&nfall"
else
  echo "fit_dac_tb: ERROR Issc $&ilo .. $&i1023 A, a step $&dnlmax LSB off the mean after the fresh solutions"
  quit 1
end
.endc
.end
