* ---- vcmon_kick_tb.sp  comparator kickback onto vc ---------------------------------------------
.include build/kit/tt_27C_1v80.spice
.include build/netlists/vcmon.spice
.include build/netlists/cp_mim.spice

* -- reference driver ------------------------------------------------------------------------------
.subckt tb_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends

* div678's output stage stands for the buffer that drives ref_in
.subckt tb_drv a y vdd vss
x1 a m vdd vss tb_inv wn=0.42 wp=0.84
x2 m y vdd vss tb_inv wn=0.84 wp=1.68
.ends

Vdd vdd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 10n 200p 200p {16n-200p} 32n)

* -- three copies at 0.55, 0.85 and 1.15 V ---------------------------------------------------------
* Each vc is Cp plus its wire, fed through 10 MOhm (20 us) so the source does not hide the step.
* Each copy has its own driver, loaded by ref_in's wire and the PFD and BBPD gates (9.2 fF).
Xdck1 cks ck1 vdd 0 tb_drv
cw_ref1 ck1 0 9.2f
Vk1 k1s 0 0.55
Rk1 k1s vk1 10meg
XC1 vk1 0 cp_mim
cw_vk1 vk1 0 20f
X1 vk1 ck1 hi1 lo1 vdd 0 vcmon

Xdck2 cks ck2 vdd 0 tb_drv
cw_ref2 ck2 0 9.2f
Vk2 k2s 0 0.85
Rk2 k2s vk2 10meg
XC2 vk2 0 cp_mim
cw_vk2 vk2 0 20f
X2 vk2 ck2 hi2 lo2 vdd 0 vcmon

Xdck3 cks ck3 vdd 0 tb_drv
cw_ref3 ck3 0 9.2f
Vk3 k3s 0 1.15
Rk3 k3s vk3 10meg
XC3 vk3 0 cp_mim
cw_vk3 vk3 0 20f
X3 vk3 ck3 hi3 lo3 vdd 0 vcmon

.ic v(vk1)=0.55 v(vk2)=0.85 v(vk3)=1.15

.control
set num_threads=1
tran 10p 342n 0 0.05n

* -- edge times at the pin ------------------------------------------------------------------------
let ok = 1
let tend = time[length(time) - 1]
let tck0 = -1e30
meas tran tck0 when v(ck1)=0.9 rise=1
if tck0 lt 0
  echo failed meas: tck0
  let ok = 0
  let tck0 = 10.2e-9
end

* -- step at each edge ----------------------------------------------------------------------------
* The step is the mean of vc 8-13 ns after an edge less its mean 0.3-3 ns before it, at eight
* edges (four rising, four falling) from 0.2 us. The peak is the largest excursion from the level
* before the edge within 13 ns of it, a fast spike included.
let kick = 0
let peak = 0
let kick1 = 0
let kick2 = 0
let kick3 = 0
let nedge = 0
let j = 12
while j lt 20
  let te = tck0 + 16e-9*j
  let b0 = te - 3e-9
  let b1 = te - 0.3e-9
  let a0 = te + 8e-9
  let a1 = te + 13e-9

* An avg window past the end of the run returns 0 instead of failing.
  if a1 gt tend
    let ok = 0
  end
  let n = 1
  while n lt 4
    let pre = -1e30
    let post = -1e30
    let top = -1e30
    let bot = -1e30
    meas tran pre avg v(vk$&n) from=$&b0 to=$&b1
    meas tran post avg v(vk$&n) from=$&a0 to=$&a1
    meas tran top max v(vk$&n) from=$&te to=$&a1
    meas tran bot min v(vk$&n) from=$&te to=$&a1
    if pre lt -1e29
      let ok = 0
    end
    if post lt -1e29
      let ok = 0
    end
    if top lt -1e29
      let ok = 0
    end
    if bot lt -1e29
      let ok = 0
    end
    let step = 1e3*abs(post - pre)
    let spike = 1e3*abs(top - pre)
    if 1e3*abs(bot - pre) gt spike
      let spike = 1e3*abs(bot - pre)
    end
    if step gt kick
      let kick = step
    end
    if spike gt peak
      let peak = spike
    end
    if n eq 1
      if step gt kick1
        let kick1 = step
      end
    end
    if n eq 2
      if step gt kick2
        let kick2 = step
      end
    end
    if n eq 3
      if step gt kick3
        let kick3 = step
      end
    end
    let nedge = nedge + 1
    let n = n + 1
  end
  let j = j + 1
end
if nedge ne 24
  let ok = 0
end

* -- budget ---------------------------------------------------------------------------------------
* A failed measurement prints no figure, so a partial worst is never read as a pass.
echo kick_meas_ok = $&ok
if ok eq 0
  echo vcmon_kick_tb: ERROR a measurement failed
  quit 1
end

* at most 0.1 mV of step on vc at any edge
let pass = 1
if kick gt 0.1
  let pass = 0
end
echo kick_pass = $&pass
echo kick_mv = $&kick
echo kick_at_0v55_mv = $&kick1
echo kick_at_0v85_mv = $&kick2
echo kick_at_1v15_mv = $&kick3
echo kick_peak_mv = $&peak
.endc
.end
