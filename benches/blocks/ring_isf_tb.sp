* ring_isf_tb: impulse sensitivity of the ring by small charge kicks, with the loop's loads
* (div4_tspc with its ck4/ck2 gate loads, outbuf on its 0.5 pF MIM), at one band and vc.
* Two transients of the same deck: a reference (qs = 0) and the kicked run (qs = 1). Each kick is a
* 20 ps triangular current pulse of charge qk into one ring node, one kick every 3 periods at a stepped
* position in the cycle; after the kicks, small current steps into each bias node give the frequency's
* sensitivity to that node. model/noise.py writes the kick and step sources for the measured period
* (the block between the @kicks markers) and reads the two waveform files: the shift of ck's rising
* crossings gives the phase per charge of each kick (rad/C), the step windows give df per volt.
* As committed it is a smoke test: tt, band 12, vc 0.85 V, one 2 fC kick on n0 at 20 ns; model/noise.py
* writes the 48 kicks (16 per node, 3 periods apart, from 35 ns) and the bias-node steps.
* Prints isf_ref_f_mhz and isf_kick_f_mhz (mean frequency over the first 10 ns of rises); writes
* isf_ref.txt and isf_kick.txt (time, ck, ring and bias nodes) in the working folder.
* Cost: as run by model/noise.py two transients of about 250 ns at a 5 ps largest step, 2-3 min of one core.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ring.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/outbuf.spice
.param vcv=0.85 c0=0 c1=0 c2=1 c3=1 qs=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc vc 0 {vcv}
vb0 b0 0 {c0*vdd}
vb1 b1 0 {c1*vdd}
vb2 b2 0 {c2*vdd}
vb3 b3 0 {c3*vdd}
x1 vc b0 b1 b2 b3 en ck vdd 0 ring
xdiv ck en ck4 ck2 vdd 0 div4_tspc
cl4 ck4 0 15f
cl2 ck2 0 4f
xout ck clk_out vdd 0 outbuf
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
* @kicks-begin
* kick shapes as voltages (1 V = 1 A), scaled by qs into the nodes by B sources, so that the
* reference run has the same breakpoints as the kicked one
vkn0 kn0 0 pwl(0 0 20n 0 20.01n 0.2m 20.02n 0 1 0)
bkn0 0 x1.n0 i = {qs}*v(kn0)
rkn0 kn0 0 1g
* @kicks-end
.ic v(x1.n0)=0
.options reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
set num_threads=1
* @tran-begin
let tstop = 200e-9
* @tran-end
alterparam qs = 0
reset
tran 5p $&tstop 0 5p
* @save-begin
wrdata isf_ref.txt v(ck) v(x1.n0) v(x1.n1) v(x1.n2) v(x1.vn) v(x1.vp)
* @save-end
let vh = v(vdd)[0]/2
meas tran ra when v(ck)=$&vh rise=3
meas tran rb when v(ck)=$&vh rise=13
let fr = 10e-6/(rb - ra)
echo "isf_ref_f_mhz = $&fr"
destroy all
alterparam qs = 1
reset
tran 5p $&tstop 0 5p
* @save2-begin
wrdata isf_kick.txt v(ck) v(x1.n0) v(x1.n1) v(x1.n2) v(x1.vn) v(x1.vp)
* @save2-end
let vh = v(vdd)[0]/2
meas tran ra when v(ck)=$&vh rise=3
meas tran rb when v(ck)=$&vh rise=13
let fk = 10e-6/(rb - ra)
echo "isf_kick_f_mhz = $&fk"
.endc
.end
