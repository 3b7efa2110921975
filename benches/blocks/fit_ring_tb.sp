* fit_ring_tb: the ring with its loop loads, for the model's fit (model/fit.py).
* The ring drives div4_tspc (running, rstb high) and outbuf into 0.5 pF of kit MIM, as in the loop
* (F4); 16 bands x vc = 0.75 / 0.85 / 0.95 V. Each run starts from a kick (.ic on n0) and measures
* the mean period of ck over the first 8 periods that start 30 ns after the kick: the ring's control
* path settles in about 25 ns after a kick (tt, band 12, vc 0.95 V: rises 5-13 read 0.48 % above the
* frequency at 200 ns, the periods from 25 ns on within 0.05 % of it), so rises 5-13, read before,
* put 1 GHz 12-24 mV low in vc. Prints f_K_075, f_K_085, f_K_095 (Hz) for band K = 0..15;
* a run that does not oscillate or whose vc is off prints an ERROR line and the deck exits 1.
* Band bits, en and vc are static levels (no clock enters the deck). Bands kfirst..klast (model/fit.py
* runs two halves side by side, 0-7 and 8-15).
* Cost: 48 transients at a 20 ps largest step, each 30 ns plus 11 periods: 150 s of one core (tt,
* run beside the former deck, which took 80 s; rises 5-13 were read then); 142-163 s inside
* model/fit.py (ss, tt), whose whole fit took 276-283 s (build/run/run_a2/fit_CORNER).
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ring.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/outbuf.spice
.param vcv=0.85 c0=0 c1=0 c2=0 c3=0 kfirst=0 klast=15
* the bands to run, for the control section (read as @vkf[dc] and @vkl[dc])
vkf pkf 0 {kfirst}
rkf pkf 0 1meg
vkl pkl 0 {klast}
rkl pkl 0 1meg
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc vc 0 {vcv}
vb0 b0 0 {c0*vdd}
vb1 b1 0 {c1*vdd}
vb2 b2 0 {c2*vdd}
vb3 b3 0 {c3*vdd}
x1 vc b0 b1 b2 b3 en ck vdd 0 ring
* the loop's loads on ck: the TSPC divider (running) and the output buffer with its clock-tree load
xd4 ck vdd ck4 ck2 vdd 0 div4_tspc
xob ck clk_out vdd 0 outbuf
* 0.5 pF kit MIM: (W + 0.15)^2 x 2 fF/um2 at W = 15.66 um (as outbuf_tb)
xcl clk_out 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
.ic v(x1.n0)=0
.control
set num_threads=1
set nfail = 0
set tprev = 4e-9
let k0 = @vkf[dc]
let kend = @vkl[dc]
let k = k0
while k le kend
  let c0v = k - 2*floor(k/2)
  let c1v = floor(k/2) - 2*floor(k/4)
  let c2v = floor(k/4) - 2*floor(k/8)
  let c3v = floor(k/8)
  alterparam c0 = $&c0v
  alterparam c1 = $&c1v
  alterparam c2 = $&c2v
  alterparam c3 = $&c3v
  set kk = "$&k"
  foreach iv 075 085 095
    let vct = $iv/100
    alterparam vcv = $&vct
    reset
    * 30 ns of settling after the kick, then 11 periods of the previous band at 0.75 V (the
    * slowest point of this band is faster); the first band: 40 ns more
    if k eq k0
      let tstop = 70e-9
    else
      let tstop = 30e-9 + 11*$tprev
    end
    tran 20p $&tstop 0 20p
    let vh = v(vdd)[0]/2
    let ta = -1
    let tb = -1
    meas tran ta when v(ck)=$&vh rise=1 td=30e-9
    meas tran tb when v(ck)=$&vh rise=9 td=30e-9
    let vcm = v(vc)[0]
    let good = (ta gt 0) and (tb gt ta) and (abs(vcm - vct) lt 1e-3)
    if good
      let per = (tb - ta)/8
      let fhz = 1/per
      echo "f_{$kk}_$iv = $&fhz"
      if $iv eq 075
        set tprev = "$&per"
      end
    else
      echo "fit_ring_tb: ERROR no oscillation measured at band $&k, vc 0.$iv V"
      set nfail = 1
    end
    destroy all
  end
  let k = k + 1
end
if $nfail eq 1
  echo "fit_ring_tb: FAILED"
  quit 1
end
.endc
.end
