* clkbuf: CMOS clock buffer, two inversions (y follows a). Subcircuit parameter n: fins of each
* device of the last stage, sized per branch; the first stage is n/2, so both stages see a similar fan-out (~2) and their rise/fall
* asymmetries, which act on the duty in opposite senses, cancel.
* Equal p and n fins keep the rise and fall delays of the pair close, so the duty passes through.
.subckt clkbuf a y vdd vss n=4
N1p m a vdd vdd pmos_lvt nfin={max(1,floor(n/2+0.5))}
N1n m a vss vss nmos_lvt nfin={max(1,floor(n/2+0.5))}
N2p y m vdd vdd pmos_lvt nfin={n}
N2n y m vss vss nmos_lvt nfin={n}
Cw_m m vss {cwire}
Cw_y y vss {cwire}
.ends clkbuf
