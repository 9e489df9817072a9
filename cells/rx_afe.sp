* rx_afe: the lane's analog front end and 1:8 demultiplexer, joining the leaf cells
.subckt rx_afe inp inn ckip ckin ckqp ckqn iref c0 c1 c2 c3 mute pd rstb
+ td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td0_6
+ te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te0_6
+ td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 td1_6
+ te1_0 te1_1 te1_2 te1_3 te1_4 te1_5 te1_6
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck1g ckword
+ vdd_term vdd_bias vdd_ctle vdd_samp vdd_pi vdd_c2mos vdd_clk vdd_align vdd_div vdd_demux vss
* ---- termination, bias, two CTLE stages (one code for both) ----
Xterm inp inn vcm pd vdd_term vss term
Xbias iref pd nbias vdd_bias vss bias
Xctle1 inp inn m1p m1n c0 c1 c2 c3 mute pd nbias vdd_ctle vss ctle_stage
Xctle2 m1p m1n sp sn c0 c1 c2 c3 vss pd nbias vdd_ctle vss ctle_stage
* ---- interpolators: A on (I, Q), B on (Q, Ib), one latch bank for both ----
Xpl ckword sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 vdd_pi vss pi_latch
Xpia ckip ckin ckqp ckqn l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 pap pan pd nbias vdd_pi vss pi_mixer
Xpib ckqp ckqn ckin ckip l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 pbp pbn pd nbias vdd_pi vss pi_mixer
Xc2a pap pan cia ciba pd vdd_c2mos vss c2mos
Xc2b pbp pbn cqa cqba pd vdd_c2mos vss c2mos
* ---- 8 GHz clock buffers, with the dummy of align and the first divider on CKQ and CKQb ----
Xbi cia cki vdd_clk vss clkbuf n=16 p=22
Xbib ciba ckib vdd_clk vss clkbuf n=16 p=22
Xbq cqa ckq vdd_clk vss clkbuf n=16 p=22
Xbqb cqba ckqb vdd_clk vss clkbuf n=16 p=22
Xdq ckq ckqb vdd_clk vss clkdummy
* ---- samplers: D0 on CKI, E0 on CKQ, D1 on CKIb, E1 on CKQb ----
Xsd0 sp sn cki td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td0_6 qd0 qd0b pd vdd_samp vss sampler
Xse0 sp sn ckq te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te0_6 qe0 qe0b pd vdd_samp vss sampler
Xsd1 sp sn ckib td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 td1_6 qd1 qd1b pd vdd_samp vss sampler
Xse1 sp sn ckqb te1_0 te1_1 te1_2 te1_3 te1_4 te1_5 te1_6 qe1 qe1b pd vdd_samp vss sampler
* ---- retiming onto CKI: D0, E0 by one CKI flop; D1, E1 by a CKIb flop then a CKI flop ----
Xal qd0 qe0 qd1 qe1 cki ckib a0 a1 a2 a3 vdd_align vss align
* ---- dividers: the first on CKIb, each 1:2 stage on its divider's qb ----
Xdv4 ckib cki k4 k4b rstb vdd_div vss div2
Xdv2 k4 k4b k2 k2b rstb vdd_div vss div2
Xdv1 k2 k2b ck1g k1b rstb vdd_div vss div2
Xdv0 ck1g k1b ckword kwb rstb vdd_div vss div2
Xb4 k4b c4g vdd_clk vss clkbuf n=4
Xb2 k2b c2g vdd_clk vss clkbuf n=4
* ---- 1:2 at 4 GHz on each aligned stream (8 Gb/s in: nf=2), then 1:2 at 2 GHz (nf=1, per-stage
* scaling of the tree deserialiser) ----
Xm4_0 a0 c4g h00 h01 vdd_demux vss demux12 nf=2
Xm4_1 a1 c4g h10 h11 vdd_demux vss demux12 nf=2
Xm4_2 a2 c4g h20 h21 vdd_demux vss demux12 nf=2
Xm4_3 a3 c4g h30 h31 vdd_demux vss demux12 nf=2
* stream s, 2 GHz cells on its two 4 GHz outputs: cycle order q0 of (h s0), q0 of (h s1), q1 (h s0), q1 (h s1)
Xm2_00 h00 c2g d1 d5 vdd_demux vss demux12 nf=1
Xm2_01 h01 c2g d3 d7 vdd_demux vss demux12 nf=1
Xm2_20 h20 c2g d0 d4 vdd_demux vss demux12 nf=1
Xm2_21 h21 c2g d2 d6 vdd_demux vss demux12 nf=1
Xm2_30 h30 c2g e0 e4 vdd_demux vss demux12 nf=1
Xm2_31 h31 c2g e2 e6 vdd_demux vss demux12 nf=1
Xm2_10 h10 c2g e1 e5 vdd_demux vss demux12 nf=1
Xm2_11 h11 c2g e3 e7 vdd_demux vss demux12 nf=1
.ends rx_afe
