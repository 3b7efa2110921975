* ---- fit_dac_tb.sp  trim DAC current at every code, N = 32 ---------------------------------------
.include build/kit/tt_27C_1v80.spice
.include build/netlists/bias.spice
.include build/netlists/ssc.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vr0 r0 0 0
vr1 r1 0 {vdd}

* -- sensing circuit in its charging state -------------------------------------------------------
vck4 ck4 0 {vdd}
vcd cd 0 0

* code bits; cd + 0.5 keeps floor() off its steps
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

* Issc's reference from an ideal source at the bias cell's output current (fit_misc_tb's
* issc_bias_a): a sweep fed by the cell itself fell into its zero-current state at 14 codes, and a
* bias copy in the deck, even unpowered, sends every point at ff into gmin stepping
.param iref=2.8e-6
iref vdd isc {iref}
xs ck4 0 vcs isc r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 en 0 vdd 0 ssc
vvcs vcs 0 0.85
rxh xs.x xh 1e-3
vxh xh 0 0.85

* Starting guesses for the poly resistors' nodes. The kit's res_xhigh_po has a second solution
* with a node kV away (seen on RPFB at ff: spfb -71.8 kV, the DAC 17 LSB off), which a sweep can
* step into; such a point is found by its resistor nodes and solved again from these guesses.
* Code 111 at ff lands there from every start; x held 0.1-0.3 mV higher (a few pA of Issc)
* finds the other solution, so a redo that lands there again is nudged.
.nodeset v(xs.spd)={vdd-0.085} v(xs.xrpd.x0.t1)={vdd-0.085} v(xs.xrpd.x0.t2)={vdd}
+ v(xs.sph)={vdd-0.085} v(xs.xrph.x0.t1)={vdd-0.085} v(xs.xrph.x0.t2)={vdd} v(xs.spc0)={vdd-0.085}
+ v(xs.xrpc0.x0.t1)={vdd-0.085} v(xs.xrpc0.x0.t2)={vdd} v(xs.spc1)={vdd-0.085}
+ v(xs.xrpc1.x0.t1)={vdd-0.085} v(xs.xrpc1.x0.t2)={vdd} v(xs.spc2)={vdd-0.085}
+ v(xs.xrpc2.x0.t1)={vdd-0.085} v(xs.xrpc2.x0.t2)={vdd} v(xs.spc3)={vdd-0.085}
+ v(xs.xrpc3.x0.t1)={vdd-0.085} v(xs.xrpc3.x0.t2)={vdd} v(xs.spc4)={vdd-0.085}
+ v(xs.xrpc4.x0.t1)={vdd-0.085} v(xs.xrpc4.x0.t2)={vdd} v(xs.spfa)={vdd-0.085}
+ v(xs.xrpfa.x0.t1)={vdd-0.085} v(xs.xrpfa.x0.t2)={vdd} v(xs.spfb)={vdd-0.085}
+ v(xs.xrpfb.x0.t1)={vdd-0.085} v(xs.xrpfb.x0.t2)={vdd} v(xs.spcb)={vdd-0.26}
+ v(xs.xrpcb.x0.t1)={vdd-0.26} v(xs.xrpcb.x0.t2)={vdd} v(xs.xrnin.x0.t1)=0 v(xs.xrnin.x0.t2)=0.26
+ v(xs.nsin)=0.26 v(xs.xrnr6.x0.t1)=0 v(xs.xrnr6.x0.t2)=0.26 v(xs.nsr6)=0.26 v(xs.xrnr0.x0.t1)=0
+ v(xs.xrnr0.x0.t2)=0 v(xs.nsr0)=0 v(xs.xrnr1.x0.t1)=0 v(xs.xrnr1.x0.t2)=0.26 v(xs.nsr1)=0.26
+ v(xs.xrncb.x0.t1)=0 v(xs.xrncb.x0.t2)=0.26 v(xs.nscb)=0.26

* codes of this run; model/fit.py runs eight of 128
.param cfirst=0 clast=1023
.csparam cfirst_c={cfirst}
.csparam clast_c={clast}

* A step of the finest bit is about 1e-3 of Issc, hence reltol. At ff (-40 C) with the default
* gmin of 1e-12 S nearly every point fell back to a transient operating point (about 5 s a point);
* 1e-11 S keeps them to gmin stepping, at about 10 pA a junction (under 1 % of an LSB).
.options reltol=1e-5 klu gmin=1e-11

.control
set num_threads=1
dc vcd $&cfirst_c $&clast_c 1
set dcplot = "$curplot"
let iss = i(vxh)
let n = length(iss)
* A code step more than 1.5 LSB off the mean is solved again at both its codes from a fresh
* operating point: the sweep carries each solution to the next code, and across a large step the
* kit poly resistors' voltage terms can lead Newton to another solution (2-4 LSB off at a few codes,
* once 0.13 Issc; the fresh operating point gives the rising value, build/run/dac).
let lsb = (iss[n-1] - iss[0])/(n-1)
let d = abs((iss[1,n-1] - iss[0,n-2])/lsb - 1)
let bad = d gt 1.5
let vmax = v(vdd)[0] + 0.3
let rb = 0*v(xs.x)
let rb = rb + (v(xs.xrpd.x0.t1) lt -0.3) + (v(xs.xrpd.x0.t1) gt vmax)
let rb = rb + (v(xs.xrpd.x0.t2) lt -0.3) + (v(xs.xrpd.x0.t2) gt vmax)
let rb = rb + (v(xs.xrph.x0.t1) lt -0.3) + (v(xs.xrph.x0.t1) gt vmax)
let rb = rb + (v(xs.xrph.x0.t2) lt -0.3) + (v(xs.xrph.x0.t2) gt vmax)
let rb = rb + (v(xs.xrpc0.x0.t1) lt -0.3) + (v(xs.xrpc0.x0.t1) gt vmax)
let rb = rb + (v(xs.xrpc0.x0.t2) lt -0.3) + (v(xs.xrpc0.x0.t2) gt vmax)
let rb = rb + (v(xs.xrpc1.x0.t1) lt -0.3) + (v(xs.xrpc1.x0.t1) gt vmax)
let rb = rb + (v(xs.xrpc1.x0.t2) lt -0.3) + (v(xs.xrpc1.x0.t2) gt vmax)
let rb = rb + (v(xs.xrpc2.x0.t1) lt -0.3) + (v(xs.xrpc2.x0.t1) gt vmax)
let rb = rb + (v(xs.xrpc2.x0.t2) lt -0.3) + (v(xs.xrpc2.x0.t2) gt vmax)
let rb = rb + (v(xs.xrpc3.x0.t1) lt -0.3) + (v(xs.xrpc3.x0.t1) gt vmax)
let rb = rb + (v(xs.xrpc3.x0.t2) lt -0.3) + (v(xs.xrpc3.x0.t2) gt vmax)
let rb = rb + (v(xs.xrpc4.x0.t1) lt -0.3) + (v(xs.xrpc4.x0.t1) gt vmax)
let rb = rb + (v(xs.xrpc4.x0.t2) lt -0.3) + (v(xs.xrpc4.x0.t2) gt vmax)
let rb = rb + (v(xs.xrpfa.x0.t1) lt -0.3) + (v(xs.xrpfa.x0.t1) gt vmax)
let rb = rb + (v(xs.xrpfa.x0.t2) lt -0.3) + (v(xs.xrpfa.x0.t2) gt vmax)
let rb = rb + (v(xs.xrpfb.x0.t1) lt -0.3) + (v(xs.xrpfb.x0.t1) gt vmax)
let rb = rb + (v(xs.xrpfb.x0.t2) lt -0.3) + (v(xs.xrpfb.x0.t2) gt vmax)
let rb = rb + (v(xs.xrpcb.x0.t1) lt -0.3) + (v(xs.xrpcb.x0.t1) gt vmax)
let rb = rb + (v(xs.xrpcb.x0.t2) lt -0.3) + (v(xs.xrpcb.x0.t2) gt vmax)
let rb = rb + (v(xs.xrnin.x0.t1) lt -0.3) + (v(xs.xrnin.x0.t1) gt vmax)
let rb = rb + (v(xs.xrnin.x0.t2) lt -0.3) + (v(xs.xrnin.x0.t2) gt vmax)
let rb = rb + (v(xs.xrnr6.x0.t1) lt -0.3) + (v(xs.xrnr6.x0.t1) gt vmax)
let rb = rb + (v(xs.xrnr6.x0.t2) lt -0.3) + (v(xs.xrnr6.x0.t2) gt vmax)
let rb = rb + (v(xs.xrnr0.x0.t1) lt -0.3) + (v(xs.xrnr0.x0.t1) gt vmax)
let rb = rb + (v(xs.xrnr0.x0.t2) lt -0.3) + (v(xs.xrnr0.x0.t2) gt vmax)
let rb = rb + (v(xs.xrnr1.x0.t1) lt -0.3) + (v(xs.xrnr1.x0.t1) gt vmax)
let rb = rb + (v(xs.xrnr1.x0.t2) lt -0.3) + (v(xs.xrnr1.x0.t2) gt vmax)
let rb = rb + (v(xs.xrncb.x0.t1) lt -0.3) + (v(xs.xrncb.x0.t1) gt vmax)
let rb = rb + (v(xs.xrncb.x0.t2) lt -0.3) + (v(xs.xrncb.x0.t2) gt vmax)
set nredo = 0
set nleft = 0
let k = 0
while k lt n
  let redo = rb[k] gt 0.5
  if k gt 0
    let redo = redo or (bad[k-1] gt 0.5)
  end
  if k lt n-1
    let redo = redo or (bad[k] gt 0.5)
  end
  if redo
    let cc = cfirst_c + k
    let kk = k
    alter vcd dc=$&cc
    set rbad = 1
    let dx = 0
    while ($rbad eq 1) and (dx lt 0.35m)
      let vx = 0.85 + dx
      alter vxh dc=$&vx
      op
      let vmax = v(vdd) + 0.3
      let rbo = 0
      let rbo = rbo + (v(xs.xrpd.x0.t1) lt -0.3) + (v(xs.xrpd.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrpd.x0.t2) lt -0.3) + (v(xs.xrpd.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrph.x0.t1) lt -0.3) + (v(xs.xrph.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrph.x0.t2) lt -0.3) + (v(xs.xrph.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrpc0.x0.t1) lt -0.3) + (v(xs.xrpc0.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrpc0.x0.t2) lt -0.3) + (v(xs.xrpc0.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrpc1.x0.t1) lt -0.3) + (v(xs.xrpc1.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrpc1.x0.t2) lt -0.3) + (v(xs.xrpc1.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrpc2.x0.t1) lt -0.3) + (v(xs.xrpc2.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrpc2.x0.t2) lt -0.3) + (v(xs.xrpc2.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrpc3.x0.t1) lt -0.3) + (v(xs.xrpc3.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrpc3.x0.t2) lt -0.3) + (v(xs.xrpc3.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrpc4.x0.t1) lt -0.3) + (v(xs.xrpc4.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrpc4.x0.t2) lt -0.3) + (v(xs.xrpc4.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrpfa.x0.t1) lt -0.3) + (v(xs.xrpfa.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrpfa.x0.t2) lt -0.3) + (v(xs.xrpfa.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrpfb.x0.t1) lt -0.3) + (v(xs.xrpfb.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrpfb.x0.t2) lt -0.3) + (v(xs.xrpfb.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrpcb.x0.t1) lt -0.3) + (v(xs.xrpcb.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrpcb.x0.t2) lt -0.3) + (v(xs.xrpcb.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrnin.x0.t1) lt -0.3) + (v(xs.xrnin.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrnin.x0.t2) lt -0.3) + (v(xs.xrnin.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrnr6.x0.t1) lt -0.3) + (v(xs.xrnr6.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrnr6.x0.t2) lt -0.3) + (v(xs.xrnr6.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrnr0.x0.t1) lt -0.3) + (v(xs.xrnr0.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrnr0.x0.t2) lt -0.3) + (v(xs.xrnr0.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrnr1.x0.t1) lt -0.3) + (v(xs.xrnr1.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrnr1.x0.t2) lt -0.3) + (v(xs.xrnr1.x0.t2) gt vmax)
      let rbo = rbo + (v(xs.xrncb.x0.t1) lt -0.3) + (v(xs.xrncb.x0.t1) gt vmax)
      let rbo = rbo + (v(xs.xrncb.x0.t2) lt -0.3) + (v(xs.xrncb.x0.t2) gt vmax)
      let vv = i(vxh)
      set vnew = "$&vv"
      set rbad = 0
      if rbo gt 0.5
        set rbad = 1
      end
      setplot $dcplot
      let dx = dx + 0.1m
    end
    alter vxh dc=0.85
    if $rbad eq 1
      let nl = $nleft + 1
      set nleft = "$&nl"
    end
    setplot $dcplot
    let iss[$&kk] = $vnew
    let nr = $nredo + 1
    set nredo = "$&nr"
  end
  let k = k + 1
end
let d = (iss[1,n-1] - iss[0,n-2])/lsb - 1
let dnlmax = vecmax(abs(d))
let nfall = mean(d le -1)*(n-1)
let ifirst = iss[0]
let ilast = iss[n-1]
let ilo = vecmin(iss)
set wr_singlescale
wrdata @@RUNDIR@@/fit_dac_32.txt iss
let nwant = clast_c - cfirst_c + 1
if (abs(n - nwant) lt 0.5) and ($nleft eq 0) and (ilo gt 1e-7) and (ilast gt ifirst) and (dnlmax lt 3)
  echo "dac_points = $&n"
  echo "dac_redone = $nredo"
  echo "issc_dac_first = $&ifirst"
  echo "issc_dac_last = $&ilast"
  echo "dac_lsb_a = $&lsb"
  echo "dac_dnl_max = $&dnlmax"
  echo "dac_nonmono = $&nfall"
else
  echo "fit_dac_tb: ERROR $nleft codes with a resistor node off its branch; Issc $&ilo .. $&ilast A, a step $&dnlmax LSB off the mean after the fresh solutions (a solution off its branch)"
  quit 1
end
.endc
.end
