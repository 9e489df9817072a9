* sampler: StrongARM latch with an SR latch and a 7-bit offset trim
.subckt sampler inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb pd vdd vss mm=0

* -- clock gate: ck = clk while pd = 0, held low while pd = 1 -------------------------------------
* A pass gate, not a NAND and inverter: it adds ~3 ps, where two gates cost 12 ps of clk->q
* (design note "sampler: clock gate in the clk->q path").
Npdi_p pdb pd vdd vdd pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)} $ static line, minimum
Npdi_n pdb pd vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Ntg_n ck pdb clk vss nmos_lvt nfin=16 delvtrand={mm*agauss(0,0.03/sqrt(16),1)} $ ~0.3 kohm into the ~9 fF of tail and resets
Ntg_p ck pd clk vdd pmos_lvt nfin=16 delvtrand={mm*agauss(0,0.03/sqrt(16),1)}
Nckoff ck pd vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)} $ parks ck low in pd

* -- pre-amplifier: tail, input pair, trim pair --------------------------------------------------
Ntail s ck vss vss nmos_lvt nfin=42 delvtrand={mm*agauss(0,0.03/sqrt(42),1)} $ input pair's tail, ~0.5 mA peak
Ntailt st ck vss vss nmos_lvt nfin=42 delvtrand={mm*agauss(0,0.03/sqrt(42),1)} $ trim pair's own tail, a copy
Nin_p dip inp s vss nmos_slvt nfin=54 delvtrand={mm*agauss(0,0.03/sqrt(54),1)} $ Gm*Tint for 0.8 mV noise; Cin 2.2-2.9 fF
Nin_n din inn s vss nmos_slvt nfin=54 delvtrand={mm*agauss(0,0.03/sqrt(54),1)}
Ntr_p dip tp st vss nmos_slvt nfin=54 delvtrand={mm*agauss(0,0.03/sqrt(54),1)} $ copy of the input pair: unit trim gain
Ntr_n din tn st vss nmos_slvt nfin=54 delvtrand={mm*agauss(0,0.03/sqrt(54),1)}
Cdip dip vss {21f*cap_scale} $ integration capacitance: noise ~ 1/sqrt(C); Tint ~9.5 ps
Cdin din vss {21f*cap_scale}

* -- latch: cross-coupled pairs and resets (a falls when inp > inn) ------------------------------
Nxn_a a b dip vss nmos_slvt nfin=12 delvtrand={mm*agauss(0,0.03/sqrt(12),1)} $ regeneration gm
Nxn_b b a din vss nmos_slvt nfin=12 delvtrand={mm*agauss(0,0.03/sqrt(12),1)}
Nxp_a a b vdd vdd pmos_slvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)} $ holds the losing side high
Nxp_b b a vdd vdd pmos_slvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nra a ck vdd vdd pmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)} $ reset of a, b in half a period
Nrb b ck vdd vdd pmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)}
Nrdp dip ck vdd vdd pmos_lvt nfin=32 delvtrand={mm*agauss(0,0.03/sqrt(32),1)} $ recharges 21 fF within the 42 ps of clk low at slow_hot
Nrdn din ck vdd vdd pmos_lvt nfin=32 delvtrand={mm*agauss(0,0.03/sqrt(32),1)}

* -- SR latch: direct drive of both outputs, weak keeper ----------------------------------------
Nia_p ia a vdd vdd pmos_slvt nfin=6 delvtrand={mm*agauss(0,0.03/sqrt(6),1)} $ ia = not a
Nia_n ia a vss vss nmos_lvt nfin=3 delvtrand={mm*agauss(0,0.03/sqrt(3),1)}
Nib_p ib b vdd vdd pmos_slvt nfin=6 delvtrand={mm*agauss(0,0.03/sqrt(6),1)}
Nib_n ib b vss vss nmos_lvt nfin=3 delvtrand={mm*agauss(0,0.03/sqrt(3),1)}
Nqu q a vdd vdd pmos_slvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)} $ q set by a low
Nqd q ib vss vss nmos_slvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)} $ q cleared by b low
Nqbu qb b vdd vdd pmos_slvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nqbd qb ia vss vss nmos_slvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nkq_p q qb vdd vdd pmos_rvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)} $ keeper, weak against the drivers
Nkq_n q qb vss vss nmos_rvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nkb_p qb q vdd vdd pmos_rvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nkb_n qb q vss vss nmos_rvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}

* -- trim DAC ------------------------------------------------------------------------------------
* Leg k: conductance 2^k G0, R0 = 1/G0 = 10.5 Mohm, Gt = 700 G0 (15 kohm Thevenin at tp and tn).
* Shunts Ga = 436 G0 to vddt and Gb = 136 G0 to vss set the mid code at 0.714 vdd; one extra G0
* leg, tn to vddt and tp to vss, moves the zero from 63.5 to 64.
Nhd vddt pd vdd vdd pmos_lvt nfin=16 delvtrand={mm*agauss(0,0.03/sqrt(16),1)} $ pd header: ~20 uA at ~10 mV drop
Nb0p t0 trim0 vddt vddt pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)} $ t0 = not trim0
Nb0n t0 trim0 vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nc0p u0 t0 vddt vddt pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)} $ u0 = trim0
Nc0n u0 t0 vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nb1p t1 trim1 vddt vddt pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nb1n t1 trim1 vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nc1p u1 t1 vddt vddt pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nc1n u1 t1 vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nb2p t2 trim2 vddt vddt pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nb2n t2 trim2 vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nc2p u2 t2 vddt vddt pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nc2n u2 t2 vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nb3p t3 trim3 vddt vddt pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nb3n t3 trim3 vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nc3p u3 t3 vddt vddt pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nc3n u3 t3 vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nb4p t4 trim4 vddt vddt pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nb4n t4 trim4 vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nc4p u4 t4 vddt vddt pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nc4n u4 t4 vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Nb5p t5 trim5 vddt vddt pmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nb5n t5 trim5 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nc5p u5 t5 vddt vddt pmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nc5n u5 t5 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nb6p t6 trim6 vddt vddt pmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)}
Nb6n t6 trim6 vss vss nmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)}
Nc6p u6 t6 vddt vddt pmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)}
Nc6n u6 t6 vss vss nmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)}
Rp0 u0 tp {10.5e6*res_scale} $ legs to tp carry trim_k: Vtp rises with the code
Rp1 u1 tp {5.25e6*res_scale}
Rp2 u2 tp {2.625e6*res_scale}
Rp3 u3 tp {1.3125e6*res_scale}
Rp4 u4 tp {656.25e3*res_scale}
Rp5 u5 tp {328.125e3*res_scale}
Rp6 u6 tp {164.0625e3*res_scale}
Rn0 t0 tn {10.5e6*res_scale} $ legs to tn carry not trim_k
Rn1 t1 tn {5.25e6*res_scale}
Rn2 t2 tn {2.625e6*res_scale}
Rn3 t3 tn {1.3125e6*res_scale}
Rn4 t4 tn {656.25e3*res_scale}
Rn5 t5 tn {328.125e3*res_scale}
Rn6 t6 tn {164.0625e3*res_scale}
Rpa tp vddt {24.083e3*res_scale} $ Ga = 436 G0
Rpb tp vss {77.206e3*res_scale} $ Gb = 136 G0
Rpz tp vss {10.5e6*res_scale} $ the extra G0: zero at code 64
Rna tn vddt {24.083e3*res_scale}
Rnb tn vss {77.206e3*res_scale}
Rnz tn vddt {10.5e6*res_scale}
Ctp tp vss {200f*cap_scale} $ kT/C 0.2 mV a node; tau 1.5 ns
Ctn tn vss {200f*cap_scale}

* -- wire load on every net ---------------------------------------------------------------------
Cw_pdb pdb vss {cwire}
Cw_ck ck vss {cwire}
Cw_s s vss {cwire}
Cw_st st vss {cwire}
Cw_dip dip vss {cwire}
Cw_din din vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_ia ia vss {cwire}
Cw_ib ib vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_vddt vddt vss {cwire}
Cw_tp tp vss {cwire}
Cw_tn tn vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_u0 u0 vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_u3 u3 vss {cwire}
Cw_u4 u4 vss {cwire}
Cw_u5 u5 vss {cwire}
Cw_u6 u6 vss {cwire}
.ends sampler
