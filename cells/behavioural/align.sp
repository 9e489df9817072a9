* align, behavioural: a0 = D0 and a1 = E0 by one CKI flop; a2 = D1 and a3 = E1 by a CKIb flop then a
* CKI flop. Each output group is D1, E1, D0, E0 in time: a2, a3 carry the previous cycle's D1, E1.
.subckt align d0 e0 d1 e1 cki ckib a0 a1 a2 a3 vdd vss
Ain [d0 e0 d1 e1 cki ckib] [dd0 de0 dd1 de1 dcki dckib] align_adc
Ad1 dd1 dckib NULL NULL m2 m2b align_ff
Ae1 de1 dckib NULL NULL m3 m3b align_ff
Aa0 dd0 dcki NULL NULL o0 o0b align_ff
Aa1 de0 dcki NULL NULL o1 o1b align_ff
Aa2 m2 dcki NULL NULL o2 o2b align_ff
Aa3 m3 dcki NULL NULL o3 o3b align_ff
Aout [o0 o1 o2 o3] [a0 a1 a2 a3] align_dac
* the transistor cell's hold-buffered flop inputs, as plain nodes, for the benches' probes
Rh_d0 d0 d0_h 1
Rh_e0 e0 e0_h 1
Rh_d1 d1 d1_h 1
Rh_e1 e1 e1_h 1
.model align_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=0.1p fall_delay=0.1p)
.model align_ff d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=0.1p fall_delay=0.1p ic=0)
.model align_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=8p t_fall=8p)
.ends align
