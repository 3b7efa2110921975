* run B, step 2: the trim code at which the sensing circuit alone puts zero mean current into vc
* held at run B's vc (the ring's 1.0 GHz point from benches/run_b_ring.sp), N = 32.
* The sensing circuit is fed by the bias cell (its real current source; icp and ibias end in
* diode-connected loads like their consumers) and clocked at 1.0 GHz by div4_tspc, whose clock comes
* from an ideal source through 50 Ohm and two kit inverters (a real source impedance and real edges).
* Each try starts from the operating point (clocks at rest, bias settled) and averages the current
* into vc over 20 whole ck4 periods after 6 periods of start (Cx reaches its steady state in one).
* Search: code cstart and cstart - 16 (cstart the caller's guess, 512 without one), then secant
* steps on the code, then the two neighbours of the best code so that the zero crossing lies
* between two measured codes; at most 8 tries.
* Prints: ssc_try_code / ssc_try_na per try, trim_code_run_b (the code with the smallest |current|),
* ssc_i_na (its current), ssc_lsb_na (current per code near it), ssc_tries. A failed measure prints
* an error line and exits non-zero.
* Run alone at tt: ngspice -b benches/run_b_ssc.sp (benches/run_b.py runs it at any corner).
* Cost: about 10-20 s of one core per try.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/bias.spice
.include build/netlists/ssc.spice
.include build/netlists/div4_tspc.spice
.param vcv=0.7446 code=512 fclk=1e9 cstart=512
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

.subckt bdrv in out vdd vss
rs in a 50
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends bdrv

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fclk-50p} {1/fclk})
xdclk clks ck vdd 0 bdrv
xd ck vdd ck4 ck2 vdd 0 div4_tspc
xb vdd icp issc ibias t5 t6 t7 t8 t9 vdd 0 bias
* the beta multiplier has a second, zero-current operating point: guide `op` to the started one
* (tt values; each try checks the sensing input's pin voltage)
.nodeset v(xb.vn)=0.76 v(xb.vp)=0.53
xl1 icp icp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
xl3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2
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
* N = 32: r1 r0 = 10; dsm 0, en 1, set 0
xs ck4 ck2 vc issc 0 vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 vdd 0 vdd 0 ssc
* vc held by the bench: i(vvc) > 0 is current from the sensing circuit into vc
vvc vc 0 {vcv}
.options klu
* the first code of the search (read as @vpcs[dc])
vpcs pcs 0 {cstart}
rpcs pcs 0 1meg
.control
set num_threads=1
let vd0 = @vdd[dc]
let vh = vd0/2
let ntry = 0
let cbest = -1
let ibest = 1
let c0 = @vpcs[dc]
let c1 = c0 - 16
if c0 lt 16
  let c1 = c0 + 16
end
let ca = c0
let ia = 0
let cb = 0
let ib = 0
let cnext = c0
* measured codes and currents (at most 8)
let cm = vector(8)
let im = vector(8)
while ntry lt 8
  alterparam code = $&cnext
  reset
  tran 20p 120n
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ck4)=$&vh rise=6
  meas tran t2 when v(ck4)=$&vh rise=26
  if t1 lt 0
    echo "ERROR run_b_ssc: no ck4 edges"
    quit 1
  end
  if t2 le t1
    echo "ERROR run_b_ssc: fewer than 26 ck4 periods"
    quit 1
  end
  let vin = 0
  meas tran vin avg v(issc) from=$&t1 to=$&t2
  if vin lt 0.6
    echo "ERROR run_b_ssc: the bias did not start (issc pin at $&vin V)"
    quit 1
  end
  let ik = 1
  meas tran ik avg i(vvc) from=$&t1 to=$&t2
  if ik eq 1
    echo "ERROR run_b_ssc: no current measured"
    quit 1
  end
  let ina = ik*1e9
  echo "ssc_try_code = $&cnext"
  echo "ssc_try_na = $&ina"
  let cm[ntry] = cnext
  let im[ntry] = ik
  let ntry = ntry + 1
  if abs(ik) lt abs(ibest)
    let ibest = ik
    let cbest = cnext
  end
  * next code: c1 after c0, then secant steps, then the neighbours of the best code
  if ntry eq 1
    let cb = cnext
    let ib = ik
    let cnext = c1
  else
    let ca = cb
    let ia = ib
    let cb = cnext
    let ib = ik
    let cs = cb - ib*(cb - ca)/(ib - ia)
    let cs = floor(cs + 0.5)
    let cs = max(0, min(1023, cs))
    * a code already measured: look at the best code's two neighbours instead
    let seen = 0
    let j = 0
    while j lt ntry
      if cm[j] eq cs
        let seen = 1
      end
      let j = j + 1
    end
    if seen eq 1
      let up = cbest + 1
      let dn = cbest - 1
      let hasup = 0
      let hasdn = 0
      let j = 0
      while j lt ntry
        if cm[j] eq up
          let hasup = 1
        end
        if cm[j] eq dn
          let hasdn = 1
        end
        let j = j + 1
      end
      if hasup eq 0
        let cs = up
      else
        if hasdn eq 0
          let cs = dn
        else
          break
        end
      end
    end
    let cnext = cs
  end
end
if cbest lt 0
  echo "ERROR run_b_ssc: no code measured"
  quit 1
end
* the current per code near the best code, from the two measured codes nearest to it
let lsb = 0
let dmin = 2000
let j = 0
while j lt ntry
  let dc = abs(cm[j] - cbest)
  if dc gt 0
    if dc lt dmin
      let dmin = dc
      let lsb = (im[j] - ibest)/(cm[j] - cbest)
    end
  end
  let j = j + 1
end
if lsb le 0
  echo "ERROR run_b_ssc: the current does not rise with the code"
  quit 1
end
let ibna = ibest*1e9
let lsbna = lsb*1e9
echo "trim_code_run_b = $&cbest"
echo "ssc_i_na = $&ibna"
echo "ssc_lsb_na = $&lsbna"
echo "ssc_tries = $&ntry"
* the zero crossing must lie within one code of the best code
if abs(ibest) gt lsb
  echo "ERROR run_b_ssc: no code within one step of zero current (trim at an end of its range?)"
  quit 1
end
.endc
.end
