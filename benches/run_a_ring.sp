* run A, ring fit: the transistor ring with the loop's loads in one transient, vc and the band
* stepped through a staircase of points (benches/run_a.py writes the PWL sources and the run into
* the @@ lines and reads the waveforms back: ck, ck2, ck4 and vc, written with wrdata).
* Loads as in pll_core: div4_tspc on ck (its ck4 carries 15 fF for div678, div4_mon and the sensing
* circuit, ck2 4 fF for the sensing circuit), outbuf driving 0.5 pF of kit MIM (22 x 22 um).
* The ring's own 15 fF on ck and its vc gate are inside the ring cell; vc is an ideal source here.
* The run starts from a kick (.ic on the first ring node, bias at its operating point). The ring
* settles slowly (the bottom plates of the switched-out band capacitors charge through their off
* switches: about 0.08 % of f over the first 150 ns, time constant near 60 ns), so the first point
* is held for 300 ns and the later points follow without a restart; the script measures each point
* after 20 ns and repeats the first point at the end as a check.
* Cost: about 45 ms of one core per simulated ns (tt), plus the kit load (12 s).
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
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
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
