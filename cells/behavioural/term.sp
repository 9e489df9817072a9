* term, behavioural: ideal 50 ohm a side to a centre tap held by a capacitor and a 25 kohm leg.
.subckt term inp inn vcm pd vdd vss
Rp inp vcm {50*res_scale}
Rn inn vcm {50*res_scale}
Cc vcm vss {10p*cap_scale}
Rl vdd vcm {100k*res_scale}
Rg vcm vss {250k*res_scale}
.ends term
