* loop_noise_tb: .noise of the loop's current sources at N = 32, for the noise budget (model/noise.py)
* - pump: bias + cp with up and dn both on (the state of the reset pulse at lock), vc held at 0.85 V;
*   output ocp = the noise current into vc (1 V per A). Icp (up alone) is printed first.
* - sensing source: bias + ssc in DC mode (ck4 high, ck2 low: the charge window), Cx's top plate x
*   held at 0.85 V; output oss = the noise current into x (1 V per A).
* Both at the trim code `code` (model/noise.py sets the loop's own; the pump's DAC takes t9..t5).
* The per-device densities (ptspersum) are written to loop_noise_cp.raw and loop_noise_ssc.raw
* (ascii); model/noise.py groups them into pump (xcp), sensing circuit (xssc) and bias (xbias).
* The @resnoise blocks take the thermal noise of the kit resistors whose body .noise leaves silent
* (res_xhigh_po): model/noise.py fills them. As committed they are empty and those bodies are silent.
* No KLU (it breaks .noise). Cost: about 5 s of one core.
.include build/kit/tt_27C_1v80.spice
.include build/netlists/bias.spice
.include build/netlists/cp.spice
.include build/netlists/ssc.spice
.param code=512
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vr0 r0 0 0
vr1 r1 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vin nin 0 dc 0 ac 1
rin nin 0 1k
xbias en icp issc ibias t5 t6 t7 t8 t9 vdd 0 bias
* ibias feeds a comparator diode in the loop; here a source at a diode's voltage takes it
vib ibias 0 0.6
xcp up upb dn dnb vcp icp r0 r1 en vdd 0 cp
vvc vcp 0 0.85
hcp ocp 0 vvc 1
* sensing circuit: DC mode (charge window), N = 32
vck4 ck4 0 {vdd}
vck2 ck2 0 0
vt0 t0 0 {vdd*bit(code,0)}
vt1 t1 0 {vdd*bit(code,1)}
vt2 t2 0 {vdd*bit(code,2)}
vt3 t3 0 {vdd*bit(code,3)}
vt4 t4 0 {vdd*bit(code,4)}
vt5 t5 0 {vdd*bit(code,5)}
vt6 t6 0 {vdd*bit(code,6)}
vt7 t7 0 {vdd*bit(code,7)}
vt8 t8 0 {vdd*bit(code,8)}
vt9 t9 0 {vdd*bit(code,9)}
vdsm dsm 0 0
vset set 0 0
vvs vcs 0 0.85
xssc ck4 ck2 vcs issc r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm en set vdd 0 ssc
* Starting guesses for the sensing circuit's PMOS mirror degeneration nodes (as in ssc_tb): from a
* poor guess the kit poly resistor's voltage coefficients can give a spurious solution with a
* fraction of Issc; model/noise.py checks the Issc that this deck prints.
.nodeset v(xssc.spd)={vdd-0.1} v(xssc.sph)={vdd-0.1} v(xssc.spc0)={vdd-0.1} v(xssc.spc1)={vdd-0.1}
+ v(xssc.spc2)={vdd-0.1} v(xssc.spc3)={vdd-0.1} v(xssc.spc4)={vdd-0.1} v(xssc.spfa)={vdd-0.1}
vxh xssc.x 0 0.85
hss oss 0 vxh 1
* @resnoise-begin
* @resnoise-end
.control
set num_threads=1
set filetype=ascii
op
let vd = v(vdd)
set vdds = "$&vd"
* Icp: up alone into vc at 0.85 V; Issc into x at 0.85 V
alter vdn dc = 0
alter vdnb dc = $vdds
op
let icp = -i(vvc)
let issc = -i(vxh)
echo "noise_icp_a = $&icp"
echo "noise_issc_a = $&issc"
destroy all
* both on: the state of the reset pulse
alter vdn dc = $vdds
alter vdnb dc = 0
* @resnoise-op-begin
* @resnoise-op-end
noise v(ocp) vin dec 4 1k 100meg 1
setplot noise1
write loop_noise_cp.raw
let w = onoise_spectrum[16]
echo "noise_cp_1meg_a = $&w"
destroy all
noise v(oss) vin dec 4 1k 100meg 1
setplot noise1
write loop_noise_ssc.raw
let w = onoise_spectrum[16]
echo "noise_ssc_1meg_a = $&w"
.endc
.end
