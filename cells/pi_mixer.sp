* pi_mixer: 6-bit current-mode phase interpolator at 8 GHz (written by tools/gen_pi_mixer.py, do not edit)
.subckt pi_mixer ip in qp qn l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 outp outn pd nbias vdd vss

* power-down and the local bias line
Npdbp pdb pd vdd vdd pmos_lvt nfin=1       $ static line
Npdbn pdb pd vss vss nmos_lvt nfin=1
Ntgn nbias pdb nb vss nmos_lvt nfin=2      $ carries no DC current
Ntgp nbias pd nb vdd pmos_lvt nfin=2
Nnbo nb pd vss vss nmos_lvt nfin=1         $ parks the tail gates in pd
Cnb nb vss {50f*cap_scale}             $ holds nb against the tails' drain kick at 16 GHz
Cw_pdb pdb vss {cwire}
Cw_nb nb vss {cwire}

* loads and the four shared pairs
Rlp vdd outp {700*res_scale}          $ 0.22 V drop at 16 units: pairs stay saturated
Rln vdd outn {700*res_scale}
Clp outp vss {40f*cap_scale}            $ tau ~34 ps: I and Q edges overlap and interpolate
Cln outn vss {40f*cap_scale}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Npip outn ip sip vss nmos_slvt nfin=16     $ all 16 units at 20 uA a fin
Npin outp in sip vss nmos_slvt nfin=16
Npqp outn qp sqp vss nmos_slvt nfin=16
Npqn outp qn sqp vss nmos_slvt nfin=16
Nnip outp ip sin vss nmos_slvt nfin=16
Nnin outn in sin vss nmos_slvt nfin=16
Nnqp outp qp sqn vss nmos_slvt nfin=16
Nnqn outn qn sqn vss nmos_slvt nfin=16

* bleeds: no pair source floats when no unit steers to it
Nbl_ip sip nb vss vss nmos_lvt nfin=1       $ 10 uA, equal on all four pairs
Nbl_qp sqp nb vss vss nmos_lvt nfin=1
Nbl_in sin nb vss vss nmos_lvt nfin=1
Nbl_qn sqn nb vss vss nmos_lvt nfin=1
Cw_sip sip vss {cwire}
Cw_sqp sqp vss {cwire}
Cw_sin sin vss {cwire}
Cw_sqn sqn vss {cwire}

* 16 unit cells: a tail of 2 fins from nb and a two-level switch tree on the latched lines
* unit 0
Nt0 t0 nb vss vss nmos_lvt nfin=2    $ 20 uA
Nwp0 p0 lb0 t0 vss nmos_slvt nfin=12  $ ~10 mV at 20 uA, two in series
Nwm0 m0 l0 t0 vss nmos_slvt nfin=12
Nwpi0 sip lb1 p0 vss nmos_slvt nfin=12
Nwpq0 sqp l1 p0 vss nmos_slvt nfin=12
Nwni0 sin l1 m0 vss nmos_slvt nfin=12
Nwnq0 sqn lb1 m0 vss nmos_slvt nfin=12
Cw_t0 t0 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_m0 m0 vss {cwire}
* unit 1
Nt1 t1 nb vss vss nmos_lvt nfin=2
Nwp1 p1 lb2 t1 vss nmos_slvt nfin=12
Nwm1 m1 l2 t1 vss nmos_slvt nfin=12
Nwpi1 sip lb3 p1 vss nmos_slvt nfin=12
Nwpq1 sqp l3 p1 vss nmos_slvt nfin=12
Nwni1 sin l3 m1 vss nmos_slvt nfin=12
Nwnq1 sqn lb3 m1 vss nmos_slvt nfin=12
Cw_t1 t1 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_m1 m1 vss {cwire}
* unit 2
Nt2 t2 nb vss vss nmos_lvt nfin=2
Nwp2 p2 lb4 t2 vss nmos_slvt nfin=12
Nwm2 m2 l4 t2 vss nmos_slvt nfin=12
Nwpi2 sip lb5 p2 vss nmos_slvt nfin=12
Nwpq2 sqp l5 p2 vss nmos_slvt nfin=12
Nwni2 sin l5 m2 vss nmos_slvt nfin=12
Nwnq2 sqn lb5 m2 vss nmos_slvt nfin=12
Cw_t2 t2 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_m2 m2 vss {cwire}
* unit 3
Nt3 t3 nb vss vss nmos_lvt nfin=2
Nwp3 p3 lb6 t3 vss nmos_slvt nfin=12
Nwm3 m3 l6 t3 vss nmos_slvt nfin=12
Nwpi3 sip lb7 p3 vss nmos_slvt nfin=12
Nwpq3 sqp l7 p3 vss nmos_slvt nfin=12
Nwni3 sin l7 m3 vss nmos_slvt nfin=12
Nwnq3 sqn lb7 m3 vss nmos_slvt nfin=12
Cw_t3 t3 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_m3 m3 vss {cwire}
* unit 4
Nt4 t4 nb vss vss nmos_lvt nfin=2
Nwp4 p4 lb8 t4 vss nmos_slvt nfin=12
Nwm4 m4 l8 t4 vss nmos_slvt nfin=12
Nwpi4 sip lb9 p4 vss nmos_slvt nfin=12
Nwpq4 sqp l9 p4 vss nmos_slvt nfin=12
Nwni4 sin l9 m4 vss nmos_slvt nfin=12
Nwnq4 sqn lb9 m4 vss nmos_slvt nfin=12
Cw_t4 t4 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_m4 m4 vss {cwire}
* unit 5
Nt5 t5 nb vss vss nmos_lvt nfin=2
Nwp5 p5 lb10 t5 vss nmos_slvt nfin=12
Nwm5 m5 l10 t5 vss nmos_slvt nfin=12
Nwpi5 sip lb11 p5 vss nmos_slvt nfin=12
Nwpq5 sqp l11 p5 vss nmos_slvt nfin=12
Nwni5 sin l11 m5 vss nmos_slvt nfin=12
Nwnq5 sqn lb11 m5 vss nmos_slvt nfin=12
Cw_t5 t5 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_m5 m5 vss {cwire}
* unit 6
Nt6 t6 nb vss vss nmos_lvt nfin=2
Nwp6 p6 lb12 t6 vss nmos_slvt nfin=12
Nwm6 m6 l12 t6 vss nmos_slvt nfin=12
Nwpi6 sip lb13 p6 vss nmos_slvt nfin=12
Nwpq6 sqp l13 p6 vss nmos_slvt nfin=12
Nwni6 sin l13 m6 vss nmos_slvt nfin=12
Nwnq6 sqn lb13 m6 vss nmos_slvt nfin=12
Cw_t6 t6 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_m6 m6 vss {cwire}
* unit 7
Nt7 t7 nb vss vss nmos_lvt nfin=2
Nwp7 p7 lb14 t7 vss nmos_slvt nfin=12
Nwm7 m7 l14 t7 vss nmos_slvt nfin=12
Nwpi7 sip lb15 p7 vss nmos_slvt nfin=12
Nwpq7 sqp l15 p7 vss nmos_slvt nfin=12
Nwni7 sin l15 m7 vss nmos_slvt nfin=12
Nwnq7 sqn lb15 m7 vss nmos_slvt nfin=12
Cw_t7 t7 vss {cwire}
Cw_p7 p7 vss {cwire}
Cw_m7 m7 vss {cwire}
* unit 8
Nt8 t8 nb vss vss nmos_lvt nfin=2
Nwp8 p8 lb16 t8 vss nmos_slvt nfin=12
Nwm8 m8 l16 t8 vss nmos_slvt nfin=12
Nwpi8 sip lb17 p8 vss nmos_slvt nfin=12
Nwpq8 sqp l17 p8 vss nmos_slvt nfin=12
Nwni8 sin l17 m8 vss nmos_slvt nfin=12
Nwnq8 sqn lb17 m8 vss nmos_slvt nfin=12
Cw_t8 t8 vss {cwire}
Cw_p8 p8 vss {cwire}
Cw_m8 m8 vss {cwire}
* unit 9
Nt9 t9 nb vss vss nmos_lvt nfin=2
Nwp9 p9 lb18 t9 vss nmos_slvt nfin=12
Nwm9 m9 l18 t9 vss nmos_slvt nfin=12
Nwpi9 sip lb19 p9 vss nmos_slvt nfin=12
Nwpq9 sqp l19 p9 vss nmos_slvt nfin=12
Nwni9 sin l19 m9 vss nmos_slvt nfin=12
Nwnq9 sqn lb19 m9 vss nmos_slvt nfin=12
Cw_t9 t9 vss {cwire}
Cw_p9 p9 vss {cwire}
Cw_m9 m9 vss {cwire}
* unit 10
Nt10 t10 nb vss vss nmos_lvt nfin=2
Nwp10 p10 lb20 t10 vss nmos_slvt nfin=12
Nwm10 m10 l20 t10 vss nmos_slvt nfin=12
Nwpi10 sip lb21 p10 vss nmos_slvt nfin=12
Nwpq10 sqp l21 p10 vss nmos_slvt nfin=12
Nwni10 sin l21 m10 vss nmos_slvt nfin=12
Nwnq10 sqn lb21 m10 vss nmos_slvt nfin=12
Cw_t10 t10 vss {cwire}
Cw_p10 p10 vss {cwire}
Cw_m10 m10 vss {cwire}
* unit 11
Nt11 t11 nb vss vss nmos_lvt nfin=2
Nwp11 p11 lb22 t11 vss nmos_slvt nfin=12
Nwm11 m11 l22 t11 vss nmos_slvt nfin=12
Nwpi11 sip lb23 p11 vss nmos_slvt nfin=12
Nwpq11 sqp l23 p11 vss nmos_slvt nfin=12
Nwni11 sin l23 m11 vss nmos_slvt nfin=12
Nwnq11 sqn lb23 m11 vss nmos_slvt nfin=12
Cw_t11 t11 vss {cwire}
Cw_p11 p11 vss {cwire}
Cw_m11 m11 vss {cwire}
* unit 12
Nt12 t12 nb vss vss nmos_lvt nfin=2
Nwp12 p12 lb24 t12 vss nmos_slvt nfin=12
Nwm12 m12 l24 t12 vss nmos_slvt nfin=12
Nwpi12 sip lb25 p12 vss nmos_slvt nfin=12
Nwpq12 sqp l25 p12 vss nmos_slvt nfin=12
Nwni12 sin l25 m12 vss nmos_slvt nfin=12
Nwnq12 sqn lb25 m12 vss nmos_slvt nfin=12
Cw_t12 t12 vss {cwire}
Cw_p12 p12 vss {cwire}
Cw_m12 m12 vss {cwire}
* unit 13
Nt13 t13 nb vss vss nmos_lvt nfin=2
Nwp13 p13 lb26 t13 vss nmos_slvt nfin=12
Nwm13 m13 l26 t13 vss nmos_slvt nfin=12
Nwpi13 sip lb27 p13 vss nmos_slvt nfin=12
Nwpq13 sqp l27 p13 vss nmos_slvt nfin=12
Nwni13 sin l27 m13 vss nmos_slvt nfin=12
Nwnq13 sqn lb27 m13 vss nmos_slvt nfin=12
Cw_t13 t13 vss {cwire}
Cw_p13 p13 vss {cwire}
Cw_m13 m13 vss {cwire}
* unit 14
Nt14 t14 nb vss vss nmos_lvt nfin=2
Nwp14 p14 lb28 t14 vss nmos_slvt nfin=12
Nwm14 m14 l28 t14 vss nmos_slvt nfin=12
Nwpi14 sip lb29 p14 vss nmos_slvt nfin=12
Nwpq14 sqp l29 p14 vss nmos_slvt nfin=12
Nwni14 sin l29 m14 vss nmos_slvt nfin=12
Nwnq14 sqn lb29 m14 vss nmos_slvt nfin=12
Cw_t14 t14 vss {cwire}
Cw_p14 p14 vss {cwire}
Cw_m14 m14 vss {cwire}
* unit 15
Nt15 t15 nb vss vss nmos_lvt nfin=2
Nwp15 p15 lb30 t15 vss nmos_slvt nfin=12
Nwm15 m15 l30 t15 vss nmos_slvt nfin=12
Nwpi15 sip lb31 p15 vss nmos_slvt nfin=12
Nwpq15 sqp l31 p15 vss nmos_slvt nfin=12
Nwni15 sin l31 m15 vss nmos_slvt nfin=12
Nwnq15 sqn lb31 m15 vss nmos_slvt nfin=12
Cw_t15 t15 vss {cwire}
Cw_p15 p15 vss {cwire}
Cw_m15 m15 vss {cwire}
.ends pi_mixer
