* div2, behavioural: toggles on ck rising; rstb = 0 holds q = 0.
.subckt div2 ck ckb q qb rstb vdd vss
Ain [ck rstb] [dck drstb] div2_adc
Ainv drstb drst div2_inv
Aff dqb dck NULL drst dq dqb div2_ff
Aout [dq dqb] [q qb] div2_dac
.model div2_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=0.1p fall_delay=0.1p)
.model div2_inv d_inverter(rise_delay=0.1p fall_delay=0.1p)
.model div2_ff d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=0.1p fall_delay=0.1p ic=0)
.model div2_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=8p t_fall=8p)
.ends div2
