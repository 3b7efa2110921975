* friar-clock: the loop as architecture.md's equations (behavioural, no transistors)
* Oscillator: f = fc (1 + kvf (vc - 0.85)); phase kept as its deviation from N fref (node ph, cycles).
* Pump: i_cp = Icp x (phase error in reference cycles), limited to +-1 cycle as a tri-state PFD is.
* Sensing circuit, averaged: i_ssc = f4 Cs (Vx - vc), Vx = Issc (2/f) / Cx, f4 = f/4.
* Run: ngspice -b benches/loop_eq.sp (from the project root). Prints fn, zeta, their values from the
* equations, the lock time and the settled phase error.
.param fref=31.25e6 n=32 f0={n*fref}
.param kvf=0.25 fc={1.02*f0}            $ preset band 2 % fast at vc = 0.85 V
.param icp={n*0.29e-6} issc={n*0.71e-6} cx=54e-15 cp=2e-12 cs={cx*cp/(cx+cp)}
.param th0=0.0625                        $ 2 ns reference phase offset at the start, in cycles
.param tstep=6e-6 dstep=0.015625         $ a 500 ps reference phase step at 6 us
.func fosc(v) {fc*(1 + kvf*(v - 0.85))}
* phase of the reference minus phase of the feedback, in reference cycles
Bdth dth 0 V = th0 + dstep*(time > tstep ? 1 : 0) - v(ph)/n
Rdth dth 0 1g
* oscillator phase deviation: d(ph)/dt = f(vc) - f0
Gph 0 ph cur = fosc(v(vc)) - f0
Cph ph 0 1
* pump and sensing circuit into Cp
Gcp 0 vc cur = icp*max(-1, min(1, v(dth)))
Gssc 0 vc cur = fosc(v(vc))/4*cs*(issc*2/(fosc(v(vc))*cx) - v(vc))
Cp vc 0 {cp}
.ic v(vc)=0.85 v(ph)=0
.tran 2n 10u 0 2n uic
.control
set num_threads=1
run
wrdata build/run/equations/loop_eq.txt v(vc) v(dth)
.endc
.end
