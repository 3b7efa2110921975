* cpssc: the drawn cell cp_ssc alone (pump, sensing circuit with Cx, Cp), extracted, N = 32, driven as
* at lock: reference spurs on vc.
* Drivers (real source impedances): a 1.0 GHz clock through 50 Ohm and two kit inverters clocks
* div4_tspc, whose ck4 (250 MHz) and ck2 feed the cell; ref and fb at 31.25 MHz rise together
* (zero phase error) through the same kind of driver into the real PFD (cell pfd), whose up, upb, dn
* and dnb drive the pump: both pulse for the PFD's reset width, as at lock. The bias cell feeds icp
* and issc. r1 r0 = 10 (N = 32), cp_en = en = 1, set = 0, dsm = 0.
* 1. Trim search, vc held at 0.85 V (the window's centre) by a source: the mean current into vc
*    over two reference periods, codes 512 and 384, then secant steps until zero current is
*    bracketed, then steps inside the bracket (at most 7 tries). The end of the bracket with the
*    smaller current is kept; no bracket, or one wider than 8 codes, fails the bench.
* 2. vc released at that code (Cp inside the cell holds it), 4 reference periods after 2 of settling:
*    the Fourier amplitude of vc at k x 31.25 MHz, k = 1..8 (up to the 250 MHz of ck4), after removing
*    the straight-line drift; each taken through Kv = 400 MHz/V as a phase-modulation sideband:
*    spur_k = 20 log10(Kv A_k / (2 k fref)). Prints ref_spur_dbc (the worst k), spur_dbc_kK,
*    ripple_uv_kK, trim_code, itrim_na, vc_mean_v.
* Any failed measure, or a transient that stops short, prints an ERROR line and exits non-zero.
* Gear integration: trapezoidal stopped at a clock edge on the extracted cell ("timestep too small").
* Run: signoff sim signoff/cp_ssc.toml cpssc --corner NAME (signoff supplies the kit's models, the
* corner's temperature and vdd, and the extracted cp_ssc; the drivers' netlists come from
* `make netlists`).
* Cost per corner, one core (two runs side by side): tt 12.6 min (5 tries and the released run),
* ff 15.7 min (7 tries and the released run), ss 6.0 min (4 tries, then the search fails).
.include build/netlists/bias.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/pfd.spice
.param code=512 trel=1 vhold=0.85 fclk=1e9 fref=31.25e6
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

.subckt bdrv in out vdd vss
rs in a 50
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends bdrv

vdd vdd 0 {vdd}
* oscillator clock and the divide-by-4
vclk clks 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fclk-50p} {1/fclk})
xdclk clks ck vdd 0 bdrv
xd ck vdd ck4 ck2 vdd 0 div4_tspc
* reference and feedback edges together, and the PFD
vref refs 0 pulse(0 {vdd} 4n 50p 50p {0.5/fref-50p} {1/fref})
xdref refs ref vdd 0 bdrv
xdfb refs fb vdd 0 bdrv
xpfd ref fb 0 up upb dn dnb vdd 0 pfd
* bias (the beta multiplier has a zero-current state: guide op to the started one)
xb vdd icp issc ibias vdd 0 bias
.nodeset v(xb.vn)=0.76 v(xb.vp)=0.53
xl3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2
* trim code and static controls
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
* the cell: up upb dn dnb cp_en ck4 ck2 r0 r1 t0..t9 dsm en set vc icp issc vdd vss
xdut up upb dn dnb vdd ck4 ck2 0 vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 vdd 0 vc icp issc vdd 0 cp_ssc
* vc held through a switch while trel is in the future; i(vvc) > 0 is current from the cell into vc
vvc vh 0 {vhold}
vrel rel 0 pwl(0 1 {trel} 1 {trel+0.1n} 0)
.model swrel sw vt=0.5 vh=0.1 ron=10 roff=1e15
srel vc vh rel 0 swrel
.options klu method=gear
.control
set num_threads=1
let vd0 = @vdd[dc]
let vh = vd0/2
let tref = 32n
* ---- 1. trim search with vc held. The current rises with the code. Secant steps until codes on
* both sides of zero are known, then steps inside that bracket (secant, or halving where the secant
* repeats a code) until it is one code wide; at most 7 tries.
let ntry = 0
let lo = -1
let ilo = 0
let hi = 2000
let ihi = 0
let ca = 512
let ia = 0
let cnext = 512
while ntry lt 7
  alterparam code = $&cnext
  alterparam trel = 1
  reset
  tran 20p 72n 0 20p
  let tend = time[length(time) - 1]
  if tend lt 71.9n
    echo "ERROR cpssc: the trim transient stopped at $&tend s"
    quit 1
  end
  let ik = 1e3
  meas tran ik avg i(vvc) from=8n to=72n
  if ik ge 1e3
    echo "ERROR cpssc: no current measured in the trim search"
    quit 1
  end
  let vin = 0
  meas tran vin avg v(issc) from=8n to=72n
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
  if ntry eq 1
    let ca = cnext
    let ia = ik
    let cnext = 384
  else
    if lo ge 0
      if hi le 1023
        * a bracket: done when one code wide, else a step inside it
        if hi - lo le 1
          break
        end
        let cs = lo - ilo*(hi - lo)/(ihi - ilo)
        let cs = floor(cs + 0.5)
        if cs le lo
          let cs = floor((lo + hi)/2)
        end
        if cs ge hi
          let cs = floor((lo + hi)/2)
        end
        let cnext = cs
      end
    end
    if lo lt 0 or hi gt 1023
      * one side only: a secant step from the last two codes, kept inside 0..1023
      if ik eq ia
        break
      end
      let cs = cnext - ik*(cnext - ca)/(ik - ia)
      let cs = floor(cs + 0.5)
      let cs = max(0, min(1023, cs))
      let ca = cnext
      let ia = ik
      if cs eq cnext
        * the secant lands on the same code: one code towards zero
        if ik lt 0
          let cs = min(1023, cnext + 1)
        else
          let cs = max(0, cnext - 1)
        end
      end
      let cnext = cs
    end
  end
end
* the kept code: of the bracket's two ends, the one with the smaller current; no bracket of at
* most 8 codes means the trim range does not reach vc = vhold (a broken sensing path, or Cx never
* emptied), and the bench fails
if lo lt 0 or hi gt 1023
  echo "ERROR cpssc: the trim search found no code on one side of zero current (lo $&lo, hi $&hi)"
  quit 1
end
if hi - lo gt 8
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
let lsbna = (ihi - ilo)/(hi - lo)*1e9
echo "trim_code = $&cbest"
echo "itrim_na = $&inabest"
echo "trim_lsb_na = $&lsbna"
* ---- 2. vc released at the kept code: 2 reference periods to settle, 4 measured
alterparam code = $&cbest
alterparam trel = 2n
reset
tran 20p 192n 64n 20p
let tend = time[length(time) - 1]
if tend lt 191.9n
  echo "ERROR cpssc: the spur transient stopped at $&tend s"
  quit 1
end
let vm = 0
meas tran vm avg v(vc) from=64n to=192n
if vm eq 0
  echo "ERROR cpssc: no vc in the measured window"
  quit 1
end
echo "vc_mean_v = $&vm"
if vm lt 0.45
  echo "ERROR cpssc: vc left the window (mean $&vm V)"
  quit 1
end
if vm gt 1.25
  echo "ERROR cpssc: vc left the window (mean $&vm V)"
  quit 1
end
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
