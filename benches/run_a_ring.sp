* run A, ring fit: the transistor ring with the loop's loads in one transient, vc and the band
* stepped through a staircase of points (benches/run_a.py writes the PWL sources and the run into
* the @@ lines and reads the waveforms back: ck, ck2, ck4 and vc, written with wrdata).
* Loads as in pll_core: div4_tspc on ck (its ck4 carries 15 fF for div678, div4_mon and the sensing
* circuit, ck2 4 fF for the sensing circuit), outbuf driving 0.5 pF of kit MIM (15.66 x 15.66 um at 2 fF/um2, as outbuf_tb).
* The ring's own 15 fF on ck and its vc gate are inside the ring cell; vc is an ideal source here.
* The run starts from a kick (.ic on the first ring node, bias at its operating point). The ring
* does not settle fast: at tt, band 12, vc 0.925 V its frequency creeps up by 0.10 % from 0.1 to
* 1.4 us and is still moving (0.003 % per 100 ns at the end), while vp and vn hold to 0.1 mV; the
* floating bottom plates of the switched-out band capacitors are the nodes still moving (0.7 mV
* over that time). So the first point is held for 300 ns, the later ones follow without a
* restart, each read after 20 ns, and the first point is repeated at the end: the script prints
* that drift (ring_drift_pct) beside the fit's error.
* Cost: 1.0 us simulated, about 1-1.5 minutes of one core (tt), plus the kit load (12 s).
.include build/kit/tt_27C_1v80.spice
.include build/netlists/ring.spice
.include build/netlists/div4_tspc.spice
.include build/netlists/outbuf.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
* @@SOURCES@@ (vc, b0..b3)
xring vc b0 b1 b2 b3 en ck vdd 0 ring
xdiv4 ck en ck4 ck2 vdd 0 div4_tspc
xout ck clk_out vdd 0 outbuf
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
cw_ck4 ck4 0 15f
cw_ck2 ck2 0 4f
.ic v(xring.n0)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* @@RUNS@@
echo "ring_runs_done = 1"
.endc
.end
