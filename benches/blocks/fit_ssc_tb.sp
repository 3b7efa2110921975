* ---- fit_ssc_tb.sp  sensing circuit V_eq and G0 for the model's fit ------------------------------
.include build/kit/tt_27C_1v80.spice
.include build/netlists/bias.spice
.include build/netlists/ssc.spice
.include build/netlists/div4_tspc.spice
* The sensing circuit for the model's fit (model/fit.py), fed by the bias cell (the
* loop's own Issc reference) and clocked by the divider's own ck4 and ck2: an ideal source at the
* oscillator frequency N x 31.25 MHz drives a two-stage kit inverter chain (the ring's output
* impedance, F5), which drives div4_tspc; ck4 also drives two kit inverters, the input stages of
* div678 and div4_mon.
* vc forced through 1 mOhm at vlo for 3 ck4 periods, then at vlo + 0.2 V for 3 (vlo 0.1 V under a
*   guess of V_eq, so that the two levels bracket it);
*   the mean current into vc over periods 2-3 and 5-6 (whole periods; the first period lets the
*   divider start, the one after the step lets Phi2 clear Cx) gives i_lo and i_hi, hence
*   V_eq (the zero crossing) and G0 = (i_lo - i_hi)/0.2 V, the sharing conductance at a fixed
*   frequency (f4 Csh). Per ratio 24, 28, 32 at codes 0, 256, 512, 768, 1023 (G0 has a hump of
*   about 10 % near code 800 that three codes missed).
* Prints veq_N_C (V) and g0_N_C (S) for those ratios and codes (Issc itself per ratio and code comes
* from fit_misc_tb's operating points, at codes 0, 512, 1023).
* Cost: 15 transients of 16 ck4 periods at a 20 ps largest step, and one more where the guessed
* levels missed V_eq or the operating point was spurious: 30.3 s of one core for one point alone (tt,
* N = 32, code 512), 32.7 s with eight at once; model/fit.py runs the deck once a ratio (83-123 s
* each at tt, four fit decks at once, signoff sim of the model bench on 370eaf9).
.param fosc=1e9 code=512 r0v=0 r1v=1 vcf=0.75 vcstep=0.06 tstep=40n
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
.subckt srcbuf in out vdd vss
xp1 m in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
xn1 m in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
xp2 out m vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
xn2 out m vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
.ends
.subckt ldinv in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
.ends
vdd vdd 0 {vdd}
ven en 0 {vdd}
vr0 r0 0 {vdd*r0v}
vr1 r1 0 {vdd*r1v}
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
* --- copy T: the oscillator's clock (ideal, 30 ps edges) through the chain into the divider
vos os 0 pulse(0 {vdd} 0 30p 30p {0.5/fosc-30p} {1/fosc})
xsb os ck vdd 0 srcbuf
xd4 ck vdd ck4 ck2 vdd 0 div4_tspc
xl1 ck4 vdd 0 ldinv
xl2 ck4 vdd 0 ldinv
xbt en icpt isst ibt t5 t6 t7 t8 t9 vdd 0 bias
xlt icpt icpt 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
xst ck4 ck2 vc isst r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 en 0 vdd 0 ssc
* Starting guesses (.nodeset: used by the operating point's first iterations, not held) for the
* degeneration nodes of the sensing circuit's PMOS mirror: from a poor guess the kit poly
* resistor's voltage coefficients can give a spurious first solution (a source node kV away, a
* fraction of Issc, or above vdd); each run checks the source nodes sph and spd. A spurious
* solution is run again with the nodes held at vdd - 0.1 V during the operating point (the
* switches spin, on while pin = 1 at t = 0 only, off from 1 ps), which always finds the right one;
* a held start leaves the mirror's gate line about 10 mV off its switching level, settling with a
* 25 ns time constant (V_eq about 20 mV low at ss at codes 768 and 1023, doc/failures.md), so it is
* the fallback, not the rule.
.param pin=0
.nodeset v(xst.spd)={vdd-0.1} v(xst.sph)={vdd-0.1} v(xst.spc0)={vdd-0.1} v(xst.spc1)={vdd-0.1}
+ v(xst.spc2)={vdd-0.1} v(xst.spc3)={vdd-0.1} v(xst.spc4)={vdd-0.1} v(xst.spfa)={vdd-0.1}
vpinc pinc 0 pwl(0 {pin} 1p 0)
vpinv pinv 0 {vdd-0.1}
.model spin sw vt=0.5 vh=0 ron=1 roff=1e15
spin0 xst.spd pinv pinc 0 spin
spin1 xst.sph pinv pinc 0 spin
spin2 xst.spc0 pinv pinc 0 spin
spin3 xst.spc1 pinv pinc 0 spin
spin4 xst.spc2 pinv pinc 0 spin
spin5 xst.spc3 pinv pinc 0 spin
spin6 xst.spc4 pinv pinc 0 spin
spin7 xst.spfa pinv pinc 0 spin
rvc vc vcf 1e-3
vvc vcf 0 pwl(0 {vcf} {tstep} {vcf} {tstep+50p} {vcf+vcstep})
* default tolerances: against reltol 1e-4, abstol 1e-13 the mean currents differ by 0.05 %, at a quarter of the cost
.options reltol=1e-3
.control
set num_threads=1
set nfail = 0
foreach nr 24 28 32
  if $nr eq 24
    alterparam r0v=0
    alterparam r1v=0
  end
  if $nr eq 28
    alterparam r0v=1
    alterparam r1v=0
  end
  if $nr eq 32
    alterparam r0v=0
    alterparam r1v=1
  end
  let fo = 31.25e6*$nr
  alterparam fosc=$&fo
  let vprev = 0.45
  let cprev = 0
  foreach cd 0 256 512 768 1023
    alterparam code=$cd
    * guess: the code before plus 0.7 V over the range; V_eq more than 30 mV outside the two
    * levels is measured again around its first reading
    let vg = vprev + 0.7*($cd - cprev)/1023
    let pass = 0
    let done = 0
    while pass lt 2
      let vbase = vg - 0.03
      alterparam vcf=$&vbase
      * -- spurious operating point: once more with the source nodes held at the start, which
      * -- leaves the mirror settling with a 25 ns time constant: the first level is then held longer
      let tries = 0
      let good = 0
      while tries lt 2
        let t4 = 4/fo
        let na = 10 + 20*tries
        let tst = na*t4
        let tstop = (na + 6)*t4
        let tmax = 0.02/fo
        let wa = (na - 6)*t4
        let wb = (na + 2)*t4
        let w1 = 1*t4
        alterparam pin=$&tries
        alterparam tstep=$&tst
        reset
        tran 10p $&tstop 0 $&tmax
        let sphv = -1e9
        let spdv = -1e9
        meas tran sphv find v(xst.sph) at=$&w1
        meas tran spdv find v(xst.spd) at=$&w1
        let sphmin = v(vdd)[0] - 0.5
        let sphmax = v(vdd)[0]
        let good = (sphv ge sphmin) and (sphv le sphmax) and (spdv ge sphmin) and (spdv le sphmax)
        let tries = tries + 1
        if good
          let tries = 9
        else
          echo "fit_ssc_tb: N = $nr code $cd: sph $&sphv V, spd $&spdv V: a spurious solution: run again with them held at the start"
          destroy all
        end
      end
      * -- mean currents over whole periods, six before the step and four after it
      let ilo = 0
      let ihi = 0
      let vlo = -1
      let vhi = -1
      let c4 = -1
      meas tran ilo avg i(vvc) from=$&wa to=$&tst
      meas tran ihi avg i(vvc) from=$&wb to=$&tstop
      meas tran vlo avg v(vc) from=$&wa to=$&tst
      meas tran vhi avg v(vc) from=$&wb to=$&tstop
      meas tran c4 pp v(ck4) from=$&wa to=$&tstop
      let c4min = 0.8*v(vdd)[0]
      let ok = ((vhi - vlo) gt 0.05) and (ilo gt ihi) and (c4 gt c4min) and good
      let pass = 9
      if ok
        let gg = (ilo - ihi)/(vhi - vlo)
        let veq = vlo + ilo/gg
        let inside = (veq gt (vlo - 0.03)) and (veq lt (vhi + 0.03))
        if inside
          let done = 1
        else
          if (veq gt 0.2) and (veq lt 1.6)
            echo "fit_ssc_tb: N = $nr code $cd: V_eq $&veq V outside the levels $&vlo .. $&vhi V: measured again around it"
            let vg = veq
            let pass = 1
          end
        end
      end
      if done
        echo "veq_{$nr}_$cd = $&veq"
        echo "g0_{$nr}_$cd = $&gg"
        let vprev = veq
        let cprev = $cd
      end
      destroy all
    end
    if done eq 0
      echo "fit_ssc_tb: ERROR N = $nr code $cd: no slope (G), ck4 not running, a spurious start, or V_eq outside the forced levels"
      set nfail = 1
    end
  end
end
if $nfail eq 1
  echo "fit_ssc_tb: FAILED"
  quit 1
end
.endc
.end
