* demux12, behavioural: the tree cell. q1 takes d on ck rising; q0 takes d on ck falling, retimed to
* the next rising edge, so q0 is the earlier bit of each pair and both change on ck rising.
.subckt demux12 d ck q0 q1 vdd vss nf=2
Ain [d ck] [dd dck] demux_adc
Ainv dck dckb demux_inv
Af dd dckb NULL NULL f f_b demux_ff
Ar0 f dck NULL NULL o0 o0b demux_ff
Ar1 dd dck NULL NULL o1 o1b demux_ff
Aout [o0 o1] [q0 q1] demux_dac
.model demux_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=0.1p fall_delay=0.1p)
.model demux_inv d_inverter(rise_delay=0.1p fall_delay=0.1p)
.model demux_ff d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=0.1p fall_delay=0.1p ic=0)
.model demux_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=8p t_fall=8p)
.ends demux12
