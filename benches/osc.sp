* osc: ring band plan - 16 bands x vc 0.45/0.85/1.25 V, frequency at ck (sign-off deck; models, .temp and vdd come from the tool)
* Each run starts from a kick (.ic on n0 with the bias at its operating point) and measures the mean period
* of ck over rises 5..13 (8 cycles after start-up), with the run stopped ~1.5 cycles after rise 13.
* ck carries the loop's loads (design review F4): div4_tspc (running, its ck4 and ck2 loaded with the
* 15 fF and 4 fF of gates that div678, div4_mon and ssc present, as in div4_tspc_tb) and outbuf driving
* its 0.5 pF kit MIM (15.66 x 15.66 um: 2 fF per um2 with its edge, as in outbuf_tb). Cells: ring, div4_tspc, outbuf.
* Cost through signoff sim (one thread, machine shared with other runs): 1.4 min tt, 1.5 min ss, 1.5 min ff;
* the loads add little, band 0's 50 ns and the larger ring the rest (first cut: 37-47 s).
* (48 transient runs, max step 20 ps: >= 50 steps a cycle up to 1 GHz).
.param vcv=0.85 c0=0 c1=0 c2=0 c3=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc vc 0 {vcv}
vb0 b0 0 {c0*vdd}
vb1 b1 0 {c1*vdd}
vb2 b2 0 {c2*vdd}
vb3 b3 0 {c3*vdd}
x1 vc b0 b1 b2 b3 en ck vdd 0 ring
* the loop's loads on ck: the divider (rstb = en, so it divides from the start) and the output buffer
xdiv ck en ck4 ck2 vdd 0 div4_tspc
cl4 ck4 0 15f
cl2 ck2 0 4f
xout ck clk_out vdd 0 outbuf
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
.ic v(x1.n0)=0
.control
set num_threads=1
set nfail = 0
set prevok = 0
set tpf045 = 4e-9
set tpf085 = 4e-9
set tpf125 = 4e-9
let k = 0
while k lt 16
  let c0v = k - 2*floor(k/2)
  let c1v = floor(k/2) - 2*floor(k/4)
  let c2v = floor(k/4) - 2*floor(k/8)
  let c3v = floor(k/8)
  alterparam c0 = $&c0v
  alterparam c1 = $&c1v
  alterparam c2 = $&c2v
  alterparam c3 = $&c3v
  if k lt 10
    set kk = "_b0$&k"
  else
    set kk = "_b$&k"
  end
  foreach iv 1 2 3
    if $iv eq 1
      set vcs = f045
      let vct = 0.45
      set tprev = $tpf045
    end
    if $iv eq 2
      set vcs = f085
      let vct = 0.85
      set tprev = $tpf085
    end
    if $iv eq 3
      set vcs = f125
      let vct = 1.25
      set tprev = $tpf125
    end
    alterparam vcv = $&vct
    reset
    * band 0 gets 50 ns (ss, 0.45 V: about 350 MHz); band k > 0 runs 15 periods of band k-1 at the same vc (it is slower)
    if k eq 0
      let tstop = 50e-9
    else
      let tstop = 15*$tprev
    end
    tran 20p $&tstop 0 20p
    let vh = v(vdd)[0]/2
    let ta = -1
    let tb = -1
    meas tran ta when v(ck)=$&vh rise=5
    meas tran tb when v(ck)=$&vh rise=13
    * the run is only good if vc really sat at its point (guards the stepping itself)
    let vcm = v(vc)[0]
    let good = (ta gt 0) and (tb gt ta) and (abs(vcm - vct) lt 1e-3)
    * a band slower than the one before it (a band code that is not monotonic) needs a longer run:
    * once more over 50 ns, as band 0 has, before the run counts as failed
    let retry = (not good) and (tstop lt 50e-9)
    if retry
      echo "osc: band {$kk}, {$vcs} is slower than the band before it: run again over 50 ns"
      destroy all
      reset
      tran 20p 50n 0 20p
      let vh = v(vdd)[0]/2
      let ta = -1
      let tb = -1
      meas tran ta when v(ck)=$&vh rise=5
      meas tran tb when v(ck)=$&vh rise=13
      let vcm = v(vc)[0]
      let good = (ta gt 0) and (tb gt ta) and (abs(vcm - vct) lt 1e-3)
    end
    if good
      let per = (tb - ta)/8
      let fmhz = 1e-6/per
      set {$vcs} = "$&fmhz"
      set tp{$vcs} = "$&per"
      echo "{$vcs}{$kk} = $&fmhz"
    else
      echo "osc: ERROR no oscillation measured at band {$kk}, {$vcs}"
      set nfail = 1
      set {$vcs} = -1
      set tp{$vcs} = 4e-9
    end
    destroy all
  end
  let ok = ($f045 gt 0) and ($f085 gt 0) and ($f125 gt 0)
  if ok
    let kvf = ($f125 - $f045)/0.8/$f085
    echo "kvf{$kk} = $&kvf"
    if k eq 0
      echo "fmin_mhz = $f045"
    end
    if k eq 15
      echo "fmax_mhz = $f125"
    end
    * pair (k-1, k) qualifies when its range [f(k-1, 0.45 V), f(k, 1.25 V)] meets 750-1000 MHz
    if k gt 0
      if $prevok eq 1
        let reach = ($prev045 le 1000) and ($f125 ge 750)
        if reach
          let ov = ($prev125 - $f045)/$f045*100
          let km = k - 1
          echo "overlap_pct = $&ov"
          echo "osc: the line above is bands $&km and $&k"
        end
      end
    end
    set prevok = 1
  else
    set prevok = 0
  end
  set prev045 = $f045
  set prev125 = $f125
  let k = k + 1
end
if $nfail eq 1
  echo "osc: FAILED: a frequency could not be measured (see the ERROR lines); the figures are incomplete"
  quit 1
end
.endc
.end
