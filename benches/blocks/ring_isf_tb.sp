* ring_isf_tb: impulse sensitivity of the ring by small charge kicks, with the loop's loads
* (div4_tspc with its ck4/ck2 gate loads, outbuf on its 0.5 pF MIM), at one band and vc.
* One transient a run: a reference (qs = 0) and the kicked run (qs = 1) of the same deck, side by
* side in two ngspice processes (model/noise.py sets qs and the waveform file). Each kick is a
* 20 ps triangular current pulse of charge qk into one ring node, one kick every 3 periods at a stepped
* position in the cycle; after the kicks, small current steps into each bias node give the frequency's
* sensitivity to that node. model/noise.py writes the kick and step sources for the measured period
* (the block between the @kicks markers) and reads the two runs' waveform files: the shift of ck's rising
* crossings gives the phase per charge of each kick (rad/C), the step windows give df per volt.
* As committed it is a smoke test: tt, band 12, vc 0.85 V, one 2 fC kick on n0 at 20 ns; model/noise.py
* writes the 48 kicks (16 per node, 3 periods apart, from 35 ns) and the bias-node steps.
* Prints isf_f_mhz (mean frequency over the first 10 ns of rises); writes isf_ref.txt (time, ck, ring
* and bias nodes) in the working folder, or the file model/noise.py names.
* Cost: as run by model/noise.py two transients of about 250 ns at a 5 ps largest step, 2-3 min of one
* core each, side by side.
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
* the 0.5 pF clock-tree load: 15.66 um square of kit MIM (2.00 fF/um2 with its 0.15 um dw)
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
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
tran 5p $&tstop 0 5p
* @save-begin
wrdata isf_ref.txt v(ck) v(x1.n0) v(x1.n1) v(x1.n2) v(x1.vn) v(x1.vp)
* @save-end
let vh = v(vdd)[0]/2
let ra = -1
let rb = -1
meas tran ra when v(ck)=$&vh rise=3
meas tran rb when v(ck)=$&vh rise=13
if rb le ra
  echo "ERROR ring_isf_tb: fewer than 13 rises of ck"
  quit 1
end
let fr = 10e-6/(rb - ra)
echo "isf_f_mhz = $&fr"
.endc
.end
