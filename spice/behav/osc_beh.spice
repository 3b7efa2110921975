* Behavioural oscillator and dividers (ideal; for closing the loop before the transistors).
* f = flo step^band (1 + kvf (vc - 0.85)), band = band3..band0 as a binary number;; theta (cycles) = f0 t + ph, ph integrating f - f0.
* ck = theta, ck2 = theta/2, ck4 = theta/4 (after ck4 falls, ck2 is low for one cycle, then high),
* fb = theta/n rising with ck4, ck16 = theta/16. Square waves as tanh of a sine: edges of a few ps.
.subckt osc_beh vc band0 band1 band2 band3 ck ck2 ck4 fb ck16 vdd vss flo=540e6 step=1.063 kvf=0.25 f0=1e9 n=32 a=30
Bcode code vss V = (v(band0,vss) > 0.9) + 2*(v(band1,vss) > 0.9) + 4*(v(band2,vss) > 0.9) + 8*(v(band3,vss) > 0.9)
Gph vss ph cur = {flo}*pow({step}, v(code,vss))*(1 + {kvf}*(v(vc,vss) - 0.85)) - {f0}
Cph ph vss 1
Rph ph vss 1e12
.ic v(ph)=0
Bck  ck  vss V = v(vdd,vss)/2*(1 + tanh({a}*sin(2*pi*({f0}*time + v(ph,vss)))))
Bck2 ck2 vss V = v(vdd,vss)/2*(1 + tanh({a}*sin(pi*({f0}*time + v(ph,vss)) + pi)))
Bck4 ck4 vss V = v(vdd,vss)/2*(1 + tanh({a}*sin(pi/2*({f0}*time + v(ph,vss)))))
Bfb  fb  vss V = v(vdd,vss)/2*(1 + tanh({a}*sin(2*pi/{n}*({f0}*time + v(ph,vss)))))
Bc16 ck16 vss V = v(vdd,vss)/2*(1 + tanh({a}*sin(pi/8*({f0}*time + v(ph,vss)))))
.ends osc_beh
