* cp_mim bench: capacitance of Cp by a small-signal AC current at 1 MHz, vc biased at 0.85 V.
* Run from /work/main: ngspice -b benches/blocks/cp_mim_tb.sp  (under 1 s)
.include build/kit/tt_27C_1v80.spice
.include build/netlists/cp_mim.spice
Vdd vdd 0 {vdd}
Vvc vc 0 dc 0.85 ac 1
X1 vc 0 cp_mim
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_pf = real(1e12*abs(imag(i(vvc)))/(2*pi*frequency))
let dev_pct = 100*(c_pf/2.0-1)
let ok = 1
if c_pf le 0
  let ok = 0
end
echo cp_mim_meas_ok = $&ok
echo cp_mim_c_pf = $&c_pf
echo cp_mim_c_dev_pct = $&dev_pct
.endc
.end
