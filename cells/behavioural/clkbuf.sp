* clkbuf, behavioural: a non-inverting CMOS buffer, 5 ps of first-order delay (n and p unused)
.subckt clkbuf a y vdd vss n=4 p=0
Bo o vss v = v(vdd,vss)/2*(1 + tanh(30*(v(a,vss) - v(vdd,vss)/2)))
Ro o y 1k
Cy y vss 5f
.ends clkbuf
