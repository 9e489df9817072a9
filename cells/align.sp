* align: retimes the four sampler outputs onto CKI
.subckt align d0 e0 d1 e1 cki ckib a0 a1 a2 a3 vdd vss

* Flop on clock C (complement CB), input D, output Q:
*   master, transparent while C low:  D -> TG -> ma -> inverter -> mb;  mb -> inverter -> mc -> TG -> ma
*                                      (feedback closes while C high)
*   slave, transparent while C high:   mb -> TG -> sa -> inverter -> Q;  Q -> inverter -> sc -> TG -> sa
*                                      (feedback closes while C low)
*   Q = D, delayed to the rising edge of C.

* -- hold buffers: two minimum inverters before each data flop ----------------------------------
* The edge flops take E0 and E1 straight from their samplers: an edge sample changes a quarter period
* after the edge that takes it, so its hold is long, and its setup is short whenever the sampler
* resolves a crossing slowly (E0 into CKI left 14.0 ps at slow_hot through the buffers).
Nh_d0_1 d0_i d0 vdd vdd pmos_lvt nfin=1 $ minimum: the pair delays the sampler's output into the flop
Nh_d0_2 d0_i d0 vss vss nmos_lvt nfin=1 $ by 7 ps at fast_cold, where the sharp 8 GHz edges leave the least hold
Nh_d0_3 d0_h d0_i vdd vdd pmos_lvt nfin=1
Nh_d0_4 d0_h d0_i vss vss nmos_lvt nfin=1
Nh_d1_1 d1_i d1 vdd vdd pmos_lvt nfin=1
Nh_d1_2 d1_i d1 vss vss nmos_lvt nfin=1
Nh_d1_3 d1_h d1_i vdd vdd pmos_lvt nfin=1
Nh_d1_4 d1_h d1_i vss vss nmos_lvt nfin=1

* -- f0: D1 on CKIb -> m0 -------------------------------------------------------
Nf0_1 f0_ma cki d1_h vss nmos_lvt nfin=2 $ input TG, open while C low
Nf0_2 f0_ma ckib d1_h vdd pmos_lvt nfin=2
Nf0_3 f0_mb f0_ma vdd vdd pmos_lvt nfin=2 $ master inverter, drives the slave TG
Nf0_4 f0_mb f0_ma vss vss nmos_lvt nfin=2
Nf0_5 f0_mc f0_mb vdd vdd pmos_lvt nfin=1 $ master keeper inverter, minimum
Nf0_6 f0_mc f0_mb vss vss nmos_lvt nfin=1
Nf0_7 f0_ma ckib f0_mc vss nmos_lvt nfin=1 $ master feedback TG, closed while C high
Nf0_8 f0_ma cki f0_mc vdd pmos_lvt nfin=1
Nf0_9 f0_sa ckib f0_mb vss nmos_lvt nfin=2 $ slave TG, open while C high
Nf0_10 f0_sa cki f0_mb vdd pmos_lvt nfin=2
Nf0_11 m0 f0_sa vdd vdd pmos_lvt nfin=2 $ output inverter: next flop and wire
Nf0_12 m0 f0_sa vss vss nmos_lvt nfin=2
Nf0_13 f0_sc m0 vdd vdd pmos_lvt nfin=1 $ slave keeper inverter, minimum
Nf0_14 f0_sc m0 vss vss nmos_lvt nfin=1
Nf0_15 f0_sa cki f0_sc vss nmos_lvt nfin=1 $ slave feedback TG, closed while C low
Nf0_16 f0_sa ckib f0_sc vdd pmos_lvt nfin=1

* -- g0: m0 on CKI -> a2 --------------------------------------------------------
Ng0_1 g0_ma ckib m0 vss nmos_lvt nfin=2
Ng0_2 g0_ma cki m0 vdd pmos_lvt nfin=2
Ng0_3 g0_mb g0_ma vdd vdd pmos_lvt nfin=2
Ng0_4 g0_mb g0_ma vss vss nmos_lvt nfin=2
Ng0_5 g0_mc g0_mb vdd vdd pmos_lvt nfin=1
Ng0_6 g0_mc g0_mb vss vss nmos_lvt nfin=1
Ng0_7 g0_ma cki g0_mc vss nmos_lvt nfin=1
Ng0_8 g0_ma ckib g0_mc vdd pmos_lvt nfin=1
Ng0_9 g0_sa cki g0_mb vss nmos_lvt nfin=2
Ng0_10 g0_sa ckib g0_mb vdd pmos_lvt nfin=2
Ng0_11 a2 g0_sa vdd vdd pmos_lvt nfin=3
Ng0_12 a2 g0_sa vss vss nmos_lvt nfin=3 $ a0..a3: 3 fins for the 4 GHz demux input
Ng0_13 g0_sc a2 vdd vdd pmos_lvt nfin=1
Ng0_14 g0_sc a2 vss vss nmos_lvt nfin=1
Ng0_15 g0_sa ckib g0_sc vss nmos_lvt nfin=1
Ng0_16 g0_sa cki g0_sc vdd pmos_lvt nfin=1

* -- g1: E0 on CKI -> a1 --------------------------------------------------------
Ng1_1 g1_ma ckib e0 vss nmos_lvt nfin=2
Ng1_2 g1_ma cki e0 vdd pmos_lvt nfin=2
Ng1_3 g1_mb g1_ma vdd vdd pmos_lvt nfin=2
Ng1_4 g1_mb g1_ma vss vss nmos_lvt nfin=2
Ng1_5 g1_mc g1_mb vdd vdd pmos_lvt nfin=1
Ng1_6 g1_mc g1_mb vss vss nmos_lvt nfin=1
Ng1_7 g1_ma cki g1_mc vss nmos_lvt nfin=1
Ng1_8 g1_ma ckib g1_mc vdd pmos_lvt nfin=1
Ng1_9 g1_sa cki g1_mb vss nmos_lvt nfin=2
Ng1_10 g1_sa ckib g1_mb vdd pmos_lvt nfin=2
Ng1_11 a1 g1_sa vdd vdd pmos_lvt nfin=3
Ng1_12 a1 g1_sa vss vss nmos_lvt nfin=3
Ng1_13 g1_sc a1 vdd vdd pmos_lvt nfin=1
Ng1_14 g1_sc a1 vss vss nmos_lvt nfin=1
Ng1_15 g1_sa ckib g1_sc vss nmos_lvt nfin=1
Ng1_16 g1_sa cki g1_sc vdd pmos_lvt nfin=1

* -- g2: D0 on CKI -> a0 --------------------------------------------------------
Ng2_1 g2_ma ckib d0_h vss nmos_lvt nfin=2
Ng2_2 g2_ma cki d0_h vdd pmos_lvt nfin=2
Ng2_3 g2_mb g2_ma vdd vdd pmos_lvt nfin=2
Ng2_4 g2_mb g2_ma vss vss nmos_lvt nfin=2
Ng2_5 g2_mc g2_mb vdd vdd pmos_lvt nfin=1
Ng2_6 g2_mc g2_mb vss vss nmos_lvt nfin=1
Ng2_7 g2_ma cki g2_mc vss nmos_lvt nfin=1
Ng2_8 g2_ma ckib g2_mc vdd pmos_lvt nfin=1
Ng2_9 g2_sa cki g2_mb vss nmos_lvt nfin=2
Ng2_10 g2_sa ckib g2_mb vdd pmos_lvt nfin=2
Ng2_11 a0 g2_sa vdd vdd pmos_lvt nfin=3
Ng2_12 a0 g2_sa vss vss nmos_lvt nfin=3
Ng2_13 g2_sc a0 vdd vdd pmos_lvt nfin=1
Ng2_14 g2_sc a0 vss vss nmos_lvt nfin=1
Ng2_15 g2_sa ckib g2_sc vss nmos_lvt nfin=1
Ng2_16 g2_sa cki g2_sc vdd pmos_lvt nfin=1

* -- f3: E1 on CKIb -> m3 -------------------------------------------------------
Nf3_1 f3_ma cki e1 vss nmos_lvt nfin=2
Nf3_2 f3_ma ckib e1 vdd pmos_lvt nfin=2
Nf3_3 f3_mb f3_ma vdd vdd pmos_lvt nfin=2
Nf3_4 f3_mb f3_ma vss vss nmos_lvt nfin=2
Nf3_5 f3_mc f3_mb vdd vdd pmos_lvt nfin=1
Nf3_6 f3_mc f3_mb vss vss nmos_lvt nfin=1
Nf3_7 f3_ma ckib f3_mc vss nmos_lvt nfin=1
Nf3_8 f3_ma cki f3_mc vdd pmos_lvt nfin=1
Nf3_9 f3_sa ckib f3_mb vss nmos_lvt nfin=2
Nf3_10 f3_sa cki f3_mb vdd pmos_lvt nfin=2
Nf3_11 m3 f3_sa vdd vdd pmos_lvt nfin=2
Nf3_12 m3 f3_sa vss vss nmos_lvt nfin=2
Nf3_13 f3_sc m3 vdd vdd pmos_lvt nfin=1
Nf3_14 f3_sc m3 vss vss nmos_lvt nfin=1
Nf3_15 f3_sa cki f3_sc vss nmos_lvt nfin=1
Nf3_16 f3_sa ckib f3_sc vdd pmos_lvt nfin=1

* -- g3: m3 on CKI -> a3 --------------------------------------------------------
Ng3_1 g3_ma ckib m3 vss nmos_lvt nfin=2
Ng3_2 g3_ma cki m3 vdd pmos_lvt nfin=2
Ng3_3 g3_mb g3_ma vdd vdd pmos_lvt nfin=2
Ng3_4 g3_mb g3_ma vss vss nmos_lvt nfin=2
Ng3_5 g3_mc g3_mb vdd vdd pmos_lvt nfin=1
Ng3_6 g3_mc g3_mb vss vss nmos_lvt nfin=1
Ng3_7 g3_ma cki g3_mc vss nmos_lvt nfin=1
Ng3_8 g3_ma ckib g3_mc vdd pmos_lvt nfin=1
Ng3_9 g3_sa cki g3_mb vss nmos_lvt nfin=2
Ng3_10 g3_sa ckib g3_mb vdd pmos_lvt nfin=2
Ng3_11 a3 g3_sa vdd vdd pmos_lvt nfin=3
Ng3_12 a3 g3_sa vss vss nmos_lvt nfin=3
Ng3_13 g3_sc a3 vdd vdd pmos_lvt nfin=1
Ng3_14 g3_sc a3 vss vss nmos_lvt nfin=1
Ng3_15 g3_sa ckib g3_sc vss nmos_lvt nfin=1
Ng3_16 g3_sa cki g3_sc vdd pmos_lvt nfin=1

* -- wire load on every net ---------------------------------------------------------------------
Cw_d0_i d0_i vss {cwire}
Cw_d0_h d0_h vss {cwire}
Cw_d1_i d1_i vss {cwire}
Cw_d1_h d1_h vss {cwire}
Cw_f0_ma f0_ma vss {cwire}
Cw_f0_mb f0_mb vss {cwire}
Cw_f0_mc f0_mc vss {cwire}
Cw_f0_sa f0_sa vss {cwire}
Cw_f0_sc f0_sc vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_g0_ma g0_ma vss {cwire}
Cw_g0_mb g0_mb vss {cwire}
Cw_g0_mc g0_mc vss {cwire}
Cw_g0_sa g0_sa vss {cwire}
Cw_g0_sc g0_sc vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_g1_ma g1_ma vss {cwire}
Cw_g1_mb g1_mb vss {cwire}
Cw_g1_mc g1_mc vss {cwire}
Cw_g1_sa g1_sa vss {cwire}
Cw_g1_sc g1_sc vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_g2_ma g2_ma vss {cwire}
Cw_g2_mb g2_mb vss {cwire}
Cw_g2_mc g2_mc vss {cwire}
Cw_g2_sa g2_sa vss {cwire}
Cw_g2_sc g2_sc vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_f3_ma f3_ma vss {cwire}
Cw_f3_mb f3_mb vss {cwire}
Cw_f3_mc f3_mc vss {cwire}
Cw_f3_sa f3_sa vss {cwire}
Cw_f3_sc f3_sc vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_g3_ma g3_ma vss {cwire}
Cw_g3_mb g3_mb vss {cwire}
Cw_g3_mc g3_mc vss {cwire}
Cw_g3_sa g3_sa vss {cwire}
Cw_g3_sc g3_sc vss {cwire}
Cw_a3 a3 vss {cwire}
.ends align
