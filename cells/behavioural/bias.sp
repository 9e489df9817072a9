* bias, behavioural: the reference current into an ideal-law diode; nbias as the transistor cell gives.
.subckt bias iref pd nbias vdd vss
Rd iref vss 15k
Bn nbias vss v = v(iref,vss)
.ends bias
