* clkbuf: CMOS clock buffer, two inverters
.subckt clkbuf a y vdd vss n=4 p=0
N1p m a vdd vdd pmos_lvt nfin={max(1,floor(n/2+0.5))}   $ n/2: both stages at a similar fan-out
N1n m a vss vss nmos_lvt nfin={max(1,floor(n/2+0.5))}
N2p y m vdd vdd pmos_lvt nfin={p > 0 ? p : n}            $ p > n where the load's rising edge is the heavier
N2n y m vss vss nmos_lvt nfin={n}                        $ n: sized to the branch's load
Cw_m m vss {cwire}
Cw_y y vss {cwire}
.ends clkbuf
