* friar-clock loop, clocked behavioural blocks (ideal oscillator and dividers, XSPICE PFD, ideal pump
* and sensing circuit, ideal 2 pF Cp): N = 32, preset band 2 % fast, 2 ns reference phase offset.
.include build/kit/tt_27C_1v80.spice
.include spice/behav/osc_beh.spice
.include spice/behav/pfd_beh.spice
.include spice/behav/cp_beh.spice
.include spice/behav/ssc_beh.spice
.param tref=32n
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})
vrst rst 0 0
ven en 0 {vdd}
vset set 0 0
xosc vc 0 0 0 0 ck ck2 ck4 fb ck16 vdd 0 osc_beh flo=1.02e9
xpfd ref fb rst up upb dn dnb vdd 0 pfd_beh
xcp up upb dn dnb vc 0 0 0 en vdd 0 cp_beh
xssc ck4 ck2 vc 0 en set vdd 0 ssc_beh
cp vc 0 2p
.ic v(vc)=0.85
.tran 5p 8u 0 5p uic
.control
set num_threads=1
run
meas tran vc_end avg v(vc) from=7u to=8u
* mean output frequency over the last 16 reference periods, from 17 fb rising edges
meas tran tfb1 when v(fb)=0.9 rise=1 td=7.4u
meas tran tfb2 when v(fb)=0.9 rise=17 td=7.4u
let fout = 16*32/(tfb2 - tfb1)
let ppm = abs(fout/1e9 - 1)*1e6
echo "freq_error_ppm = $&ppm"
* static phase error: fb edge minus the ref edge before it, averaged over 8 periods
let acc = 0
let k = 1
while k le 8
  meas tran tr when v(ref)=0.9 rise=$&k td=7.6u
  meas tran tf when v(fb)=0.9 rise=$&k td=7.6u
  let acc = acc + (tf - tr)
  let k = k + 1
end
let spe = abs(acc/8)*1e12
echo "spe_before_trim_ps = $&spe"
print vc_end
.endc
.end
