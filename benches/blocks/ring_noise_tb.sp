* ring_noise_tb: .noise of the ring's devices at bias points of its cycle, with the loop's loads
* (div4_tspc with its ck4/ck2 gate loads, outbuf on its 0.5 pF MIM), at one band and vc.
* The ring nodes n0, n1, n2 are held by voltage sources at their values at one point of the cycle
* (taken from ring_isf_tb's reference run); the noise current of every device into each held node is
* read through a current-controlled source (1 V per A). The bias nodes stay free: the frequency noise
* of the bias and V-to-I devices is read at output fm = sum of k_j * v(bias node j), k_j in Hz/V from
* ring_isf_tb's current steps. model/noise.py writes the @holds and @points blocks (16 points, one
* .noise per output per point) and reads the per-device densities (ptspersum) from the ascii raw
* files. As committed it runs one point at tt, band 12, vc 0.85 V, with nominal k_j.
* No KLU (it breaks .noise). Cost: about 0.5 s of one core per .noise, 64 of them about 40 s.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ring.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/outbuf.spice
.param vcv=0.85 c0=0 c1=0 c2=1 c3=1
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
vin nin 0 dc 0 ac 1
rin nin 0 1k
* @holds-begin
vh0 x1.n0 0 1.6
vh1 x1.n1 0 0.2
vh2 x1.n2 0 0.9
ho0 o0 0 vh0 1
ho1 o1 0 vh1 1
ho2 o2 0 vh2 1
bfm fm 0 v = -2e9*v(x1.vn) + 2e9*v(x1.vp)
* @holds-end
.control
set num_threads=1
set filetype=ascii
* @points-begin
noise v(o0) vin dec 4 1k 100meg 1
setplot noise1
write rn_p00_o0.raw
destroy all
* @points-end
echo "ring_noise_done = 1"
.endc
.end
