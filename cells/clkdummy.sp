* clkdummy: the clock-pin load of align and the first div2, for CKQ and CKQb
.subckt clkdummy c cb vdd vss
Nnc0 vss c vss vss nmos_lvt nfin=11    $ 21 nmos fins on each clock, about half with the channel at vss
Nnc1 vdd c vdd vss nmos_lvt nfin=10    $ and half at vdd, as the flops' data leave them
Npc0 vdd c vdd vdd pmos_lvt nfin=11    $ 21 pmos fins, split the same way
Npc1 vss c vss vdd pmos_lvt nfin=10
Nnb0 vss cb vss vss nmos_lvt nfin=11
Nnb1 vdd cb vdd vss nmos_lvt nfin=10
Npb0 vdd cb vdd vdd pmos_lvt nfin=11
Npb1 vss cb vss vdd pmos_lvt nfin=10
.ends clkdummy
