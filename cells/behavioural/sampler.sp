* sampler, behavioural: ideal decision on the rising clock, trim (code-64) x 2 mV, 20 ps clk->q.
.subckt sampler inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb pd vdd vss mm=0
Btr t vss v = ((v(trim0)>0.35) + 2*(v(trim1)>0.35) + 4*(v(trim2)>0.35) + 8*(v(trim3)>0.35)
+ + 16*(v(trim4)>0.35) + 32*(v(trim5)>0.35) + 64*(v(trim6)>0.35) - 64)*2m
Bd dec vss v = (v(inp,inn) + v(t) > 0) ? 0.7 : 0
Aa [clk dec] [ckd dd] sampler_adc
Af dd ckd NULL NULL qd qbd sampler_ff
Ab [qd qbd] [q qb] sampler_dac
.model sampler_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=0.1p fall_delay=0.1p)
.model sampler_ff d_dff(clk_delay=12p set_delay=12p reset_delay=12p rise_delay=0.1p fall_delay=0.1p ic=0)
.model sampler_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)
.ends sampler
