* c2mos, behavioural: a hard limiter from the CML difference to CMOS levels, 5 ps of first-order delay.
.subckt c2mos inp inn out outb pd vdd vss
Bo o vss v = (v(pd) > 0.35) ? 0 : v(vdd,vss)/2*(1 + tanh(40*v(inp,inn)))
Ro o of 1k
Co of vss 5f
Bp out vss v = v(of)
Bn outb vss v = v(vdd,vss) - v(of)
.ends c2mos
