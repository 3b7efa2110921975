* run B, step 4: the RTL frequency monitor (benches/run_b_mon.sv around rtl/fmon.sv) counts the
* transistor ck16 of the loop run, in Icarus through d_cosim. Template: benches/run_b.py fills in
* the edges of ref_in, ck16 and the release (go: pfd_rst inverted) as the loop run's transistor waveforms crossed VDD/2, each
* replayed as a 50 ps ramp (PWL), and the compiled RTL (MON_VVP).
* Why a replay: inside the loop deck the monitor's XSPICE devices make ngspice lower trtol for the
* whole transistor loop, and a count can only be checked again by rerunning the loop; here the
* inputs are plain PWL sources of the loop run's own edges (doc/failures.md).
* Prints fmon_count (the RTL's count over W = 6 reference periods, edges 2 to 8 after go) and
* fmon_done_ns (when the window ended); exits 1 when the window did not end.
* Cost: a few seconds.
vref ref 0 pwl(@@REF@@)
vck16 ck16 0 pwl(@@CK16@@)
vgo go 0 pwl(@@GO@@)
* the monitor's reset: low from 2 ns to 5 ns (an edge the RTL sees)
vrstn rstns 0 pwl(0 1.8 2n 1.8 2.05n 0 5n 0 5.05n 1.8)
* one threshold: a band between in_low and in_high gives the RTL an unknown, and 0->x->1 is two
* posedges in Verilog (each reference edge counted twice)
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dacb dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12)
.model mon d_cosim simulation="ivlng" sim_args=["@@MON_VVP@@"]
aadc [ref ck16 rstns go] [dref dck16 drstn dgo] adcb
amon [dref dck16 drstn dgo] [dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone] mon
adac [dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone]
+ [m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0 mdone] dacb
.tran 10p @@TEND@@
.control
set num_threads=1
run
let n = length(time) - 1
let td = -1
meas tran td when v(mdone)=0.5 rise=1
if td lt 0
  echo "ERROR run_b_mon: the monitor's window did not end"
  quit 1
end
let cnt = 0
let w = 1
foreach b m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
  let bv = v($b)[n]
  if bv gt 0.5
    let cnt = cnt + w
  end
  let w = w*2
end
let tdn = td*1e9
echo "fmon_count = $&cnt"
echo "fmon_done_ns = $&tdn"
.endc
.end
