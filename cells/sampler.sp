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
Nrdp dip ck vdd vdd pmos_lvt nfin=32 delvtrand={mm*agauss(0,0.03/sqrt(32),1)} $ recharges 21 fF to 25 mV below vdd in the 42 ps of clk low at slow_hot
Nrdn din ck vdd vdd pmos_lvt nfin=32 delvtrand={mm*agauss(0,0.03/sqrt(32),1)}
* At slow_hot the resets leave a and b 6 to 9 mV apart, and dip and din 1 mV apart, by the last decision.
* The equalizers remove that memory, which moved the threshold 4 to 6 mV with the direction of a ramp.
Neq_ab a ck b vdd pmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)} $ equalizer of a, b in reset
Neq_di dip ck din vdd pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)} $ equalizer of dip, din in reset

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
Nqpd q pd vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)} $ parks q low in pd, where every driver is off

* -- trim DAC ------------------------------------------------------------------------------------
* Each side is an R-2R ladder (R = 82 kohm) from the bit inverters: the tp ladder gives vdd code/128,
* the tn ladder vdd (128 - code)/128 because its terminating 2R goes high, so the zero is at 64.
* With Thevenin R it stands in for 128 G0, G0 = 1/(128 R); the shunts Ga = 436 G0 to vddt and
* Gb = 136 G0 to vss set the mid code at 0.714 vdd and 15 kohm at tp and tn (Gt = 700 G0).
* Each bit has its own pd header, which carries only the current of that bit's high leg. One header
* for every leg dropped a few mV more at mid codes than at the ends, and the bits no longer added.
Nhd vddt pd vdd vdd pmos_lvt nfin=16 delvtrand={mm*agauss(0,0.03/sqrt(16),1)} $ pd header of the shunts: ~17 uA at ~10 mV drop
Nh0 h0 pd vdd vdd pmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)} $ with the 8-fin pull-up ~2.7 kohm, as the 2-fin pull-down
Nb0p t0 trim0 h0 h0 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)} $ t0 = not trim0
Nb0n t0 trim0 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nc0p u0 t0 h0 h0 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)} $ u0 = trim0
Nc0n u0 t0 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nh1 h1 pd vdd vdd pmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)}
Nb1p t1 trim1 h1 h1 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nb1n t1 trim1 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nc1p u1 t1 h1 h1 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nc1n u1 t1 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nh2 h2 pd vdd vdd pmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)}
Nb2p t2 trim2 h2 h2 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nb2n t2 trim2 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nc2p u2 t2 h2 h2 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nc2n u2 t2 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nh3 h3 pd vdd vdd pmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)}
Nb3p t3 trim3 h3 h3 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nb3n t3 trim3 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nc3p u3 t3 h3 h3 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nc3n u3 t3 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nh4 h4 pd vdd vdd pmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)}
Nb4p t4 trim4 h4 h4 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nb4n t4 trim4 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nc4p u4 t4 h4 h4 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nc4n u4 t4 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nh5 h5 pd vdd vdd pmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)}
Nb5p t5 trim5 h5 h5 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nb5n t5 trim5 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nc5p u5 t5 h5 h5 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nc5n u5 t5 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nh6 h6 pd vdd vdd pmos_lvt nfin=4 delvtrand={mm*agauss(0,0.03/sqrt(4),1)}
Nb6p t6 trim6 h6 h6 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nb6n t6 trim6 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Nc6p u6 t6 h6 h6 pmos_lvt nfin=8 delvtrand={mm*agauss(0,0.03/sqrt(8),1)}
Nc6n u6 t6 vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}
Rp0 u0 lp0 {161e3*res_scale} $ 2R less ~3 kohm of switch (2.7 kohm typical, 3.9 slow_hot)
Rp1 u1 lp1 {161e3*res_scale}
Rp2 u2 lp2 {161e3*res_scale}
Rp3 u3 lp3 {161e3*res_scale}
Rp4 u4 lp4 {161e3*res_scale}
Rp5 u5 lp5 {161e3*res_scale}
Rp6 u6 tp {161e3*res_scale}
Rps0 lp0 lp1 {82e3*res_scale}
Rps1 lp1 lp2 {82e3*res_scale}
Rps2 lp2 lp3 {82e3*res_scale}
Rps3 lp3 lp4 {82e3*res_scale}
Rps4 lp4 lp5 {82e3*res_scale}
Rps5 lp5 tp {82e3*res_scale}
Rpt lp0 vss {164e3*res_scale} $ terminating 2R, low
Rpa tp vddt {24.07e3*res_scale} $ Ga
Rpb tp vss {77.18e3*res_scale} $ Gb
Rn0 t0 ln0 {161e3*res_scale} $ legs to tn carry not trim_k
Rn1 t1 ln1 {161e3*res_scale}
Rn2 t2 ln2 {161e3*res_scale}
Rn3 t3 ln3 {161e3*res_scale}
Rn4 t4 ln4 {161e3*res_scale}
Rn5 t5 ln5 {161e3*res_scale}
Rn6 t6 tn {161e3*res_scale}
Rns0 ln0 ln1 {82e3*res_scale}
Rns1 ln1 ln2 {82e3*res_scale}
Rns2 ln2 ln3 {82e3*res_scale}
Rns3 ln3 ln4 {82e3*res_scale}
Rns4 ln4 ln5 {82e3*res_scale}
Rns5 ln5 tn {82e3*res_scale}
Rnt ln0 vddt {164e3*res_scale} $ high: one LSB up on tn
Rna tn vddt {24.07e3*res_scale}
Rnb tn vss {77.18e3*res_scale}
Ctp tp vss {200f*cap_scale} $ kT/C 0.16 mV a node at 105 C; tau 3 ns on 15 kohm
Ctn tn vss {200f*cap_scale}
* resistor layer: each resistor's own capacitance, half at either end
* 0.04 fF a kohm: a 500 ohm/sq film 0.2 um wide at 0.5 fF/um2 (plate and both fringes).
Cr_lp0 lp0 vss {8.14f*cap_scale}
Cr_lp1 lp1 vss {6.50f*cap_scale}
Cr_lp2 lp2 vss {6.50f*cap_scale}
Cr_lp3 lp3 vss {6.50f*cap_scale}
Cr_lp4 lp4 vss {6.50f*cap_scale}
Cr_lp5 lp5 vss {6.50f*cap_scale}
Cr_tp tp vss {6.89f*cap_scale}
Cr_ln0 ln0 vss {8.14f*cap_scale}
Cr_ln1 ln1 vss {6.50f*cap_scale}
Cr_ln2 ln2 vss {6.50f*cap_scale}
Cr_ln3 ln3 vss {6.50f*cap_scale}
Cr_ln4 ln4 vss {6.50f*cap_scale}
Cr_ln5 ln5 vss {6.50f*cap_scale}
Cr_tn tn vss {6.89f*cap_scale}
Cr_u0 u0 vss {3.22f*cap_scale}
Cr_u1 u1 vss {3.22f*cap_scale}
Cr_u2 u2 vss {3.22f*cap_scale}
Cr_u3 u3 vss {3.22f*cap_scale}
Cr_u4 u4 vss {3.22f*cap_scale}
Cr_u5 u5 vss {3.22f*cap_scale}
Cr_u6 u6 vss {3.22f*cap_scale}
Cr_t0 t0 vss {3.22f*cap_scale}
Cr_t1 t1 vss {3.22f*cap_scale}
Cr_t2 t2 vss {3.22f*cap_scale}
Cr_t3 t3 vss {3.22f*cap_scale}
Cr_t4 t4 vss {3.22f*cap_scale}
Cr_t5 t5 vss {3.22f*cap_scale}
Cr_t6 t6 vss {3.22f*cap_scale}
Cr_vddt vddt vss {4.24f*cap_scale}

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
Cw_h0 h0 vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h2 h2 vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_h4 h4 vss {cwire}
Cw_h5 h5 vss {cwire}
Cw_h6 h6 vss {cwire}
Cw_lp0 lp0 vss {cwire}
Cw_lp1 lp1 vss {cwire}
Cw_lp2 lp2 vss {cwire}
Cw_lp3 lp3 vss {cwire}
Cw_lp4 lp4 vss {cwire}
Cw_lp5 lp5 vss {cwire}
Cw_ln0 ln0 vss {cwire}
Cw_ln1 ln1 vss {cwire}
Cw_ln2 ln2 vss {cwire}
Cw_ln3 ln3 vss {cwire}
Cw_ln4 ln4 vss {cwire}
Cw_ln5 ln5 vss {cwire}
.ends sampler
