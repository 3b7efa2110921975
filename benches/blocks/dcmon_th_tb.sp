* dcmon threshold bench: the comparator against a held tap, at seven codes
* For each code the sel lines are held (ideal levels) and clk_out, the cell's input, ramps slowly
* from 20 mV below the tap to 20 mV above it (0.8 mV per ck period) through the cell's own filter;
* the threshold is vd at the falling edge of ck whose decision first raises cmp. Its offset against
* the ideal tap (34 + code) % of vdd holds the divider's ratio error, the comparator's systematic
* offset and the kick of its decisions on vd and vt at rest (no code steps: those are in
* dcmon_tb.sp). No mismatch (no Monte Carlo).
* ck is the 31.25 MHz reference from two kit inverters (as in vcmon_tb). Largest step 0.1 ns (the
* StrongARM's decisions, doc/blocks/vcmon.md).
* Prints dcmon_th_offset_mv_cNN for codes 6, 11, 15, 16, 20, 21, 27 (45 % is code 11, 55 % code 21),
* dcmon_th_offset_max_mv (largest magnitude) and dcmon_th_meas_ok (0 when a measure failed; the
* largest offset then reads 1000).
* Run from /work/main: ngspice -b benches/blocks/dcmon_th_tb.sp
* Cost, one thread, per corner: 4.8 min at tt_27C_1v80, 4.4 min at ss_125C_1v71, 4.9 min at
* ff_m40C_1v89 (two runs side by side; doc/blocks/dcmon.md, Benches and their cost).
.include build/kit/tt_27C_1v80.spice
.include build/netlists/dcmon.spice
* kit inverter with the diffusions xschem's kit symbols give (nf = 1)
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends
.param code=6
.param tap={(34+code)/100*vdd}
Vdd vdd 0 {vdd}
Vref refs 0 pulse(0 {vdd} 2n 200p 200p {16n-200p} 32n)
Xdref refs ref vdd 0 tb_drv
cw_ref ref 0 9.2f
Vs0 sel0 0 {vdd*(code-2*floor(code/2))}
Vs1 sel1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vs2 sel2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vs3 sel3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vs4 sel4 0 {vdd*floor(code/16)}
Vin inp 0 pwl(0 {tap-0.020} 0.1u {tap-0.020} 1.7u {tap+0.020})
X1 inp ref sel0 sel1 sel2 sel3 sel4 cmp vdd 0 dcmon
.control
set num_threads=1
set worst = 0
set ok = 1
foreach c 6 11 15 16 20 21 27
  alterparam code = $c
  reset
  tran 0.1n 1.75u 0 0.1n
  let vv = v(vdd)[0]
  let vh = vv/2
  let tfl = -1e30
  let vx = -1e30
  * first rise of cmp once vd has left the start (0.1 us into the ramp)
  meas tran tfl when v(cmp)=vh rise=1 td=0.2u
  if tfl gt -1e29
    * vd just before the falling edge of ck's source that made this decision (before its kick)
    let kk = floor((tfl - 18e-9)/32e-9)
    let tdec = 18e-9 + 32e-9*kk
    meas tran vx find v(x1.vd) at=$&tdec
  end
  if vx lt -1e29
    set ok = 0
    echo dcmon_th: no threshold found at code $c
  else
    let off = 1e3*(vx - (34 + $c)/100*vv)
    echo dcmon_th_offset_mv_c$c = $&off
    let aoff = abs(off)
    if aoff gt $worst
      set worst = "$&aoff"
    end
  end
end
if $ok eq 0
  set worst = 1000
end
echo dcmon_th_meas_ok = $ok
echo dcmon_th_offset_max_mv = $worst
.endc
.end
