* pi_mixer, behavioural: the weighted sum of +-I and +-Q that the latched lines select, limited and
* delayed like a CML stage
.subckt pi_mixer ip in qp qn l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 outp outn pd nbias vdd vss
Bwi wi vss v = ((1-(v(l0)>0.35))*(1-(v(l1)>0.35)) - (v(l0)>0.35)*(v(l1)>0.35)
+ + (1-(v(l2)>0.35))*(1-(v(l3)>0.35)) - (v(l2)>0.35)*(v(l3)>0.35)
+ + (1-(v(l4)>0.35))*(1-(v(l5)>0.35)) - (v(l4)>0.35)*(v(l5)>0.35)
+ + (1-(v(l6)>0.35))*(1-(v(l7)>0.35)) - (v(l6)>0.35)*(v(l7)>0.35)
+ + (1-(v(l8)>0.35))*(1-(v(l9)>0.35)) - (v(l8)>0.35)*(v(l9)>0.35)
+ + (1-(v(l10)>0.35))*(1-(v(l11)>0.35)) - (v(l10)>0.35)*(v(l11)>0.35)
+ + (1-(v(l12)>0.35))*(1-(v(l13)>0.35)) - (v(l12)>0.35)*(v(l13)>0.35)
+ + (1-(v(l14)>0.35))*(1-(v(l15)>0.35)) - (v(l14)>0.35)*(v(l15)>0.35)
+ + (1-(v(l16)>0.35))*(1-(v(l17)>0.35)) - (v(l16)>0.35)*(v(l17)>0.35)
+ + (1-(v(l18)>0.35))*(1-(v(l19)>0.35)) - (v(l18)>0.35)*(v(l19)>0.35)
+ + (1-(v(l20)>0.35))*(1-(v(l21)>0.35)) - (v(l20)>0.35)*(v(l21)>0.35)
+ + (1-(v(l22)>0.35))*(1-(v(l23)>0.35)) - (v(l22)>0.35)*(v(l23)>0.35)
+ + (1-(v(l24)>0.35))*(1-(v(l25)>0.35)) - (v(l24)>0.35)*(v(l25)>0.35)
+ + (1-(v(l26)>0.35))*(1-(v(l27)>0.35)) - (v(l26)>0.35)*(v(l27)>0.35)
+ + (1-(v(l28)>0.35))*(1-(v(l29)>0.35)) - (v(l28)>0.35)*(v(l29)>0.35)
+ + (1-(v(l30)>0.35))*(1-(v(l31)>0.35)) - (v(l30)>0.35)*(v(l31)>0.35))/16
Bwq wq vss v = ((1-(v(l0)>0.35))*(v(l1)>0.35) - (v(l0)>0.35)*(1-(v(l1)>0.35))
+ + (1-(v(l2)>0.35))*(v(l3)>0.35) - (v(l2)>0.35)*(1-(v(l3)>0.35))
+ + (1-(v(l4)>0.35))*(v(l5)>0.35) - (v(l4)>0.35)*(1-(v(l5)>0.35))
+ + (1-(v(l6)>0.35))*(v(l7)>0.35) - (v(l6)>0.35)*(1-(v(l7)>0.35))
+ + (1-(v(l8)>0.35))*(v(l9)>0.35) - (v(l8)>0.35)*(1-(v(l9)>0.35))
+ + (1-(v(l10)>0.35))*(v(l11)>0.35) - (v(l10)>0.35)*(1-(v(l11)>0.35))
+ + (1-(v(l12)>0.35))*(v(l13)>0.35) - (v(l12)>0.35)*(1-(v(l13)>0.35))
+ + (1-(v(l14)>0.35))*(v(l15)>0.35) - (v(l14)>0.35)*(1-(v(l15)>0.35))
+ + (1-(v(l16)>0.35))*(v(l17)>0.35) - (v(l16)>0.35)*(1-(v(l17)>0.35))
+ + (1-(v(l18)>0.35))*(v(l19)>0.35) - (v(l18)>0.35)*(1-(v(l19)>0.35))
+ + (1-(v(l20)>0.35))*(v(l21)>0.35) - (v(l20)>0.35)*(1-(v(l21)>0.35))
+ + (1-(v(l22)>0.35))*(v(l23)>0.35) - (v(l22)>0.35)*(1-(v(l23)>0.35))
+ + (1-(v(l24)>0.35))*(v(l25)>0.35) - (v(l24)>0.35)*(1-(v(l25)>0.35))
+ + (1-(v(l26)>0.35))*(v(l27)>0.35) - (v(l26)>0.35)*(1-(v(l27)>0.35))
+ + (1-(v(l28)>0.35))*(v(l29)>0.35) - (v(l28)>0.35)*(1-(v(l29)>0.35))
+ + (1-(v(l30)>0.35))*(v(l31)>0.35) - (v(l30)>0.35)*(1-(v(l31)>0.35)))/16
Bmix m vss v = (v(pd) > 0.35) ? 0 : 0.25*tanh((v(wi)*v(ip,in) + v(wq)*v(qp,qn))/0.1)
Rf m mf 1k
Cf mf vss 5f
Bp outp vss v = 0.5 + v(mf)/2
Bn outn vss v = 0.5 - v(mf)/2
.ends pi_mixer
