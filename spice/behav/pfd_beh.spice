* Behavioural tri-state PFD (XSPICE): two D flip-flops on the rising edges of ref and fb, reset
* together through a 150 ps delay, or held by rst. Same ports as the transistor pfd.
.subckt pfd_beh ref fb rst up upb dn dnb vdd vss
.model pfd_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20e-12 t_fall=20e-12)
.model pfd_ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay=150e-12 fall_delay=20e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_hi d_pullup
.model pfd_lo d_pulldown
Aadc [ref fb rst] [dref dfb drst] pfd_adc
Ahi one pfd_hi
Alo zero pfd_lo
Aup one dref zero rs dup dupb pfd_ff
Adn one dfb zero rs ddn ddnb pfd_ff
Aand [dup ddn] both pfd_and
Aor [both drst] rs pfd_or
Adac [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.ends pfd_beh
