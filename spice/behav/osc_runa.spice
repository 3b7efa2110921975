* Behavioural ring and dividers of run A (benches/run_a.py fits and sets every parameter).
* The ring: f(vc) = fl + k1 x + k2 x^2 + k3 x^3, x = vc - vl, the cubic fitted to the transistor
* ring with the loop's loads around the lock point; outside [xlo, xhi] (the fit's span) it goes on
* with the slope kv. Its phase in cycles is theta = f0 time + ph, where the 1 F integrator ph
* collects f(vc) - f0 from trel on (before trel, while the loop is parked, the ring runs at f0, so
* the run can place the reference against known feedback edges).
* The dividers are functions of theta: the ring's ck falls at whole cycles; ck2 rises dr2 and falls
* df2 seconds after a ck fall (the transistor div4_tspc's delays, measured in the fit run); ck4 rises
* dr4 and falls df4 after a ck2 fall; fb (/N) is a square locked to ck4. Each output is a
* tanh-edged square (about 150 ps from 10 to 90 %, a = 9 x its period in cycles / ew) that drives a
* kit inverter pair, which sharpens it: the sensing circuit, the PFD, the bang-bang flop and the
* logic see real edges through a real source impedance. (With 40 ps edges, ew = 1, a run from the
* operating point stopped 0.45 ns in, "timestep too small", under the sign-off's ngspice settings;
* at a 40 ps largest step the 150 ps edges also read fb's period 1.2 ps apart over 16 periods
* against 10.9 ps, build/run/prof, doc/failures.md.) The pair adds its own delay to ck2 and ck4 alike, so the skew
* between them stays the transistor divider's.
* Ports: vc (in), ck2, ck4, fb (out, buffered), ck16 (held low: run A has no frequency monitor, and
* a buffered ck16 with no load on its output stopped A2 at tt, "timestep too small" on its source,
* doc/failures.md), th (theta in cycles, for the bench), vdd, vss.
.subckt osc_runa vc ck2 ck4 fb ck16 th vdd vss f0=1e9 vl=0.85 fl=1e9 k1=3e8 k2=0 k3=0
+ xlo=-0.1 xhi=0.1 kv=3e8 trel=1u dr2=280p df2=280p dr4=170p df4=170p n=32 ew=3.85
* the ring's vc input: one lvt gate, about 35 fF (doc/blocks/ring.md)
cvcg vc vss 35f
bx x vss v = max({xlo}, min({xhi}, v(vc,vss) - {vl}))
bph vss ph i = ({fl} + {k1}*v(x,vss) + {k2}*v(x,vss)**2 + {k3}*v(x,vss)**3
+ + {kv}*(v(vc,vss) - {vl} - v(x,vss)) - {f0}) * (time >= {trel} ? 1 : 0)
cph ph vss 1
rph ph vss 1e15
bth th vss v = {f0}*time + v(ph,vss)
* ideal squares from theta: high from thr to thf (cycles, mod period p) -> centre c, duty d
* v = vdd/2 (1 + tanh(a (cos(2 pi (theta - c)/p) - cos(pi d))))
.param c2r={dr2*f0} c2f={1 + df2*f0}
.param c4r={1 + df2*f0 + dr4*f0} c4f={3 + df2*f0 + df4*f0}
.param d2={(c2f - c2r)/2} d4={(c4f - c4r)/4}
bq2 q2 vss v = v(vdd,vss)/2*(1 + tanh({18/ew}*(cos(pi*(v(th,vss) - {c2r} - {d2})) - cos(pi*{d2}))))
bq4 q4 vss v = v(vdd,vss)/2*(1 + tanh({36/ew}*(cos(pi/2*(v(th,vss) - {c4r} - 2*{d4})) - cos(pi*{d4}))))
bqf qf vss v = v(vdd,vss)/2*(1 + tanh({9*n/ew}*sin(2*pi/{n}*(v(th,vss) - {c4r}))))
xb2 q2 ck2 vdd vss osc_runa_buf
xb4 q4 ck4 vdd vss osc_runa_buf
xbf qf fb vdd vss osc_runa_buf
rck16 ck16 vss 1k
* ck4 also fed div678 and div4_mon in the loop: their inputs, about 10 fF
cw_ck4 ck4 vss 10f
.ends osc_runa

* Two kit inverters (a non-inverting buffer): the source impedance and edges of a divider output.
.subckt osc_runa_buf in out vdd vss
xp1 m in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn1 m in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xp2 out m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xn2 out m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cw_m m vss 2f
.ends osc_runa_buf
