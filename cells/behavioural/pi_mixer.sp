* pi_mixer, behavioural: the output is the weighted sum of +-I and +-Q that the 16 unit cells select
* (docs/blocks.md, The interpolator code), limited and delayed like a CML stage; lines taken as given
* (no latch on ckc: the lane's code is static).
.subckt pi_mixer ip in qp qn ckc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 outp outn pd nbias vdd vss
Bwi wi vss v = ((1-(v(sel0)>0.35))*(1-(v(sel1)>0.35)) - (v(sel0)>0.35)*(v(sel1)>0.35)
+ + (1-(v(sel2)>0.35))*(1-(v(sel3)>0.35)) - (v(sel2)>0.35)*(v(sel3)>0.35)
+ + (1-(v(sel4)>0.35))*(1-(v(sel5)>0.35)) - (v(sel4)>0.35)*(v(sel5)>0.35)
+ + (1-(v(sel6)>0.35))*(1-(v(sel7)>0.35)) - (v(sel6)>0.35)*(v(sel7)>0.35)
+ + (1-(v(sel8)>0.35))*(1-(v(sel9)>0.35)) - (v(sel8)>0.35)*(v(sel9)>0.35)
+ + (1-(v(sel10)>0.35))*(1-(v(sel11)>0.35)) - (v(sel10)>0.35)*(v(sel11)>0.35)
+ + (1-(v(sel12)>0.35))*(1-(v(sel13)>0.35)) - (v(sel12)>0.35)*(v(sel13)>0.35)
+ + (1-(v(sel14)>0.35))*(1-(v(sel15)>0.35)) - (v(sel14)>0.35)*(v(sel15)>0.35)
+ + (1-(v(sel16)>0.35))*(1-(v(sel17)>0.35)) - (v(sel16)>0.35)*(v(sel17)>0.35)
+ + (1-(v(sel18)>0.35))*(1-(v(sel19)>0.35)) - (v(sel18)>0.35)*(v(sel19)>0.35)
+ + (1-(v(sel20)>0.35))*(1-(v(sel21)>0.35)) - (v(sel20)>0.35)*(v(sel21)>0.35)
+ + (1-(v(sel22)>0.35))*(1-(v(sel23)>0.35)) - (v(sel22)>0.35)*(v(sel23)>0.35)
+ + (1-(v(sel24)>0.35))*(1-(v(sel25)>0.35)) - (v(sel24)>0.35)*(v(sel25)>0.35)
+ + (1-(v(sel26)>0.35))*(1-(v(sel27)>0.35)) - (v(sel26)>0.35)*(v(sel27)>0.35)
+ + (1-(v(sel28)>0.35))*(1-(v(sel29)>0.35)) - (v(sel28)>0.35)*(v(sel29)>0.35)
+ + (1-(v(sel30)>0.35))*(1-(v(sel31)>0.35)) - (v(sel30)>0.35)*(v(sel31)>0.35))/16
Bwq wq vss v = ((1-(v(sel0)>0.35))*(v(sel1)>0.35) - (v(sel0)>0.35)*(1-(v(sel1)>0.35))
+ + (1-(v(sel2)>0.35))*(v(sel3)>0.35) - (v(sel2)>0.35)*(1-(v(sel3)>0.35))
+ + (1-(v(sel4)>0.35))*(v(sel5)>0.35) - (v(sel4)>0.35)*(1-(v(sel5)>0.35))
+ + (1-(v(sel6)>0.35))*(v(sel7)>0.35) - (v(sel6)>0.35)*(1-(v(sel7)>0.35))
+ + (1-(v(sel8)>0.35))*(v(sel9)>0.35) - (v(sel8)>0.35)*(1-(v(sel9)>0.35))
+ + (1-(v(sel10)>0.35))*(v(sel11)>0.35) - (v(sel10)>0.35)*(1-(v(sel11)>0.35))
+ + (1-(v(sel12)>0.35))*(v(sel13)>0.35) - (v(sel12)>0.35)*(1-(v(sel13)>0.35))
+ + (1-(v(sel14)>0.35))*(v(sel15)>0.35) - (v(sel14)>0.35)*(1-(v(sel15)>0.35))
+ + (1-(v(sel16)>0.35))*(v(sel17)>0.35) - (v(sel16)>0.35)*(1-(v(sel17)>0.35))
+ + (1-(v(sel18)>0.35))*(v(sel19)>0.35) - (v(sel18)>0.35)*(1-(v(sel19)>0.35))
+ + (1-(v(sel20)>0.35))*(v(sel21)>0.35) - (v(sel20)>0.35)*(1-(v(sel21)>0.35))
+ + (1-(v(sel22)>0.35))*(v(sel23)>0.35) - (v(sel22)>0.35)*(1-(v(sel23)>0.35))
+ + (1-(v(sel24)>0.35))*(v(sel25)>0.35) - (v(sel24)>0.35)*(1-(v(sel25)>0.35))
+ + (1-(v(sel26)>0.35))*(v(sel27)>0.35) - (v(sel26)>0.35)*(1-(v(sel27)>0.35))
+ + (1-(v(sel28)>0.35))*(v(sel29)>0.35) - (v(sel28)>0.35)*(1-(v(sel29)>0.35))
+ + (1-(v(sel30)>0.35))*(v(sel31)>0.35) - (v(sel30)>0.35)*(1-(v(sel31)>0.35)))/16
Bmix m vss v = (v(pd) > 0.35) ? 0 : 0.25*tanh((v(wi)*v(ip,in) + v(wq)*v(qp,qn))/0.1)
Rf m mf 1k
Cf mf vss 5f
Bp outp vss v = 0.5 + v(mf)/2
Bn outn vss v = 0.5 - v(mf)/2
.ends pi_mixer
