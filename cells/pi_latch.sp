* pi_latch: the interpolator's 32 line latches, shared by both mixers (written by tools/gen_pi_mixer.py, do not edit)
.subckt pi_latch ckc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 vdd vss

* latch clock
Nckbp ckb ckc vdd vdd pmos_lvt nfin=2      $ 32 pass gates of 2 fins a phase
Nckbn ckb ckc vss vss nmos_lvt nfin=2
Nckp ck ckb vdd vdd pmos_lvt nfin=2
Nckn ck ckb vss vss nmos_lvt nfin=2
Cw_ckb ckb vss {cwire}
Cw_ck ck vss {cwire}

* one latch a line: pass gate open while ckc is low, inverter, keeper
Ntn0 sel0 ckb l0 vss nmos_lvt nfin=2       $ writes over the keeper at every corner
Ntp0 sel0 ck l0 vdd pmos_lvt nfin=2
Nip0 lb0 l0 vdd vdd pmos_lvt nfin=1       $ drives static switch gates only
Nin0 lb0 l0 vss vss nmos_lvt nfin=1
Nkp0 l0 lb0 vdd vdd pmos_rvt nfin=1       $ weak: holds the line while ckc is high
Nkn0 l0 lb0 vss vss nmos_rvt nfin=1
Cw_l0 l0 vss {cwire}
Cw_lb0 lb0 vss {cwire}
Ntn1 sel1 ckb l1 vss nmos_lvt nfin=2
Ntp1 sel1 ck l1 vdd pmos_lvt nfin=2
Nip1 lb1 l1 vdd vdd pmos_lvt nfin=1
Nin1 lb1 l1 vss vss nmos_lvt nfin=1
Nkp1 l1 lb1 vdd vdd pmos_rvt nfin=1
Nkn1 l1 lb1 vss vss nmos_rvt nfin=1
Cw_l1 l1 vss {cwire}
Cw_lb1 lb1 vss {cwire}
Ntn2 sel2 ckb l2 vss nmos_lvt nfin=2
Ntp2 sel2 ck l2 vdd pmos_lvt nfin=2
Nip2 lb2 l2 vdd vdd pmos_lvt nfin=1
Nin2 lb2 l2 vss vss nmos_lvt nfin=1
Nkp2 l2 lb2 vdd vdd pmos_rvt nfin=1
Nkn2 l2 lb2 vss vss nmos_rvt nfin=1
Cw_l2 l2 vss {cwire}
Cw_lb2 lb2 vss {cwire}
Ntn3 sel3 ckb l3 vss nmos_lvt nfin=2
Ntp3 sel3 ck l3 vdd pmos_lvt nfin=2
Nip3 lb3 l3 vdd vdd pmos_lvt nfin=1
Nin3 lb3 l3 vss vss nmos_lvt nfin=1
Nkp3 l3 lb3 vdd vdd pmos_rvt nfin=1
Nkn3 l3 lb3 vss vss nmos_rvt nfin=1
Cw_l3 l3 vss {cwire}
Cw_lb3 lb3 vss {cwire}
Ntn4 sel4 ckb l4 vss nmos_lvt nfin=2
Ntp4 sel4 ck l4 vdd pmos_lvt nfin=2
Nip4 lb4 l4 vdd vdd pmos_lvt nfin=1
Nin4 lb4 l4 vss vss nmos_lvt nfin=1
Nkp4 l4 lb4 vdd vdd pmos_rvt nfin=1
Nkn4 l4 lb4 vss vss nmos_rvt nfin=1
Cw_l4 l4 vss {cwire}
Cw_lb4 lb4 vss {cwire}
Ntn5 sel5 ckb l5 vss nmos_lvt nfin=2
Ntp5 sel5 ck l5 vdd pmos_lvt nfin=2
Nip5 lb5 l5 vdd vdd pmos_lvt nfin=1
Nin5 lb5 l5 vss vss nmos_lvt nfin=1
Nkp5 l5 lb5 vdd vdd pmos_rvt nfin=1
Nkn5 l5 lb5 vss vss nmos_rvt nfin=1
Cw_l5 l5 vss {cwire}
Cw_lb5 lb5 vss {cwire}
Ntn6 sel6 ckb l6 vss nmos_lvt nfin=2
Ntp6 sel6 ck l6 vdd pmos_lvt nfin=2
Nip6 lb6 l6 vdd vdd pmos_lvt nfin=1
Nin6 lb6 l6 vss vss nmos_lvt nfin=1
Nkp6 l6 lb6 vdd vdd pmos_rvt nfin=1
Nkn6 l6 lb6 vss vss nmos_rvt nfin=1
Cw_l6 l6 vss {cwire}
Cw_lb6 lb6 vss {cwire}
Ntn7 sel7 ckb l7 vss nmos_lvt nfin=2
Ntp7 sel7 ck l7 vdd pmos_lvt nfin=2
Nip7 lb7 l7 vdd vdd pmos_lvt nfin=1
Nin7 lb7 l7 vss vss nmos_lvt nfin=1
Nkp7 l7 lb7 vdd vdd pmos_rvt nfin=1
Nkn7 l7 lb7 vss vss nmos_rvt nfin=1
Cw_l7 l7 vss {cwire}
Cw_lb7 lb7 vss {cwire}
Ntn8 sel8 ckb l8 vss nmos_lvt nfin=2
Ntp8 sel8 ck l8 vdd pmos_lvt nfin=2
Nip8 lb8 l8 vdd vdd pmos_lvt nfin=1
Nin8 lb8 l8 vss vss nmos_lvt nfin=1
Nkp8 l8 lb8 vdd vdd pmos_rvt nfin=1
Nkn8 l8 lb8 vss vss nmos_rvt nfin=1
Cw_l8 l8 vss {cwire}
Cw_lb8 lb8 vss {cwire}
Ntn9 sel9 ckb l9 vss nmos_lvt nfin=2
Ntp9 sel9 ck l9 vdd pmos_lvt nfin=2
Nip9 lb9 l9 vdd vdd pmos_lvt nfin=1
Nin9 lb9 l9 vss vss nmos_lvt nfin=1
Nkp9 l9 lb9 vdd vdd pmos_rvt nfin=1
Nkn9 l9 lb9 vss vss nmos_rvt nfin=1
Cw_l9 l9 vss {cwire}
Cw_lb9 lb9 vss {cwire}
Ntn10 sel10 ckb l10 vss nmos_lvt nfin=2
Ntp10 sel10 ck l10 vdd pmos_lvt nfin=2
Nip10 lb10 l10 vdd vdd pmos_lvt nfin=1
Nin10 lb10 l10 vss vss nmos_lvt nfin=1
Nkp10 l10 lb10 vdd vdd pmos_rvt nfin=1
Nkn10 l10 lb10 vss vss nmos_rvt nfin=1
Cw_l10 l10 vss {cwire}
Cw_lb10 lb10 vss {cwire}
Ntn11 sel11 ckb l11 vss nmos_lvt nfin=2
Ntp11 sel11 ck l11 vdd pmos_lvt nfin=2
Nip11 lb11 l11 vdd vdd pmos_lvt nfin=1
Nin11 lb11 l11 vss vss nmos_lvt nfin=1
Nkp11 l11 lb11 vdd vdd pmos_rvt nfin=1
Nkn11 l11 lb11 vss vss nmos_rvt nfin=1
Cw_l11 l11 vss {cwire}
Cw_lb11 lb11 vss {cwire}
Ntn12 sel12 ckb l12 vss nmos_lvt nfin=2
Ntp12 sel12 ck l12 vdd pmos_lvt nfin=2
Nip12 lb12 l12 vdd vdd pmos_lvt nfin=1
Nin12 lb12 l12 vss vss nmos_lvt nfin=1
Nkp12 l12 lb12 vdd vdd pmos_rvt nfin=1
Nkn12 l12 lb12 vss vss nmos_rvt nfin=1
Cw_l12 l12 vss {cwire}
Cw_lb12 lb12 vss {cwire}
Ntn13 sel13 ckb l13 vss nmos_lvt nfin=2
Ntp13 sel13 ck l13 vdd pmos_lvt nfin=2
Nip13 lb13 l13 vdd vdd pmos_lvt nfin=1
Nin13 lb13 l13 vss vss nmos_lvt nfin=1
Nkp13 l13 lb13 vdd vdd pmos_rvt nfin=1
Nkn13 l13 lb13 vss vss nmos_rvt nfin=1
Cw_l13 l13 vss {cwire}
Cw_lb13 lb13 vss {cwire}
Ntn14 sel14 ckb l14 vss nmos_lvt nfin=2
Ntp14 sel14 ck l14 vdd pmos_lvt nfin=2
Nip14 lb14 l14 vdd vdd pmos_lvt nfin=1
Nin14 lb14 l14 vss vss nmos_lvt nfin=1
Nkp14 l14 lb14 vdd vdd pmos_rvt nfin=1
Nkn14 l14 lb14 vss vss nmos_rvt nfin=1
Cw_l14 l14 vss {cwire}
Cw_lb14 lb14 vss {cwire}
Ntn15 sel15 ckb l15 vss nmos_lvt nfin=2
Ntp15 sel15 ck l15 vdd pmos_lvt nfin=2
Nip15 lb15 l15 vdd vdd pmos_lvt nfin=1
Nin15 lb15 l15 vss vss nmos_lvt nfin=1
Nkp15 l15 lb15 vdd vdd pmos_rvt nfin=1
Nkn15 l15 lb15 vss vss nmos_rvt nfin=1
Cw_l15 l15 vss {cwire}
Cw_lb15 lb15 vss {cwire}
Ntn16 sel16 ckb l16 vss nmos_lvt nfin=2
Ntp16 sel16 ck l16 vdd pmos_lvt nfin=2
Nip16 lb16 l16 vdd vdd pmos_lvt nfin=1
Nin16 lb16 l16 vss vss nmos_lvt nfin=1
Nkp16 l16 lb16 vdd vdd pmos_rvt nfin=1
Nkn16 l16 lb16 vss vss nmos_rvt nfin=1
Cw_l16 l16 vss {cwire}
Cw_lb16 lb16 vss {cwire}
Ntn17 sel17 ckb l17 vss nmos_lvt nfin=2
Ntp17 sel17 ck l17 vdd pmos_lvt nfin=2
Nip17 lb17 l17 vdd vdd pmos_lvt nfin=1
Nin17 lb17 l17 vss vss nmos_lvt nfin=1
Nkp17 l17 lb17 vdd vdd pmos_rvt nfin=1
Nkn17 l17 lb17 vss vss nmos_rvt nfin=1
Cw_l17 l17 vss {cwire}
Cw_lb17 lb17 vss {cwire}
Ntn18 sel18 ckb l18 vss nmos_lvt nfin=2
Ntp18 sel18 ck l18 vdd pmos_lvt nfin=2
Nip18 lb18 l18 vdd vdd pmos_lvt nfin=1
Nin18 lb18 l18 vss vss nmos_lvt nfin=1
Nkp18 l18 lb18 vdd vdd pmos_rvt nfin=1
Nkn18 l18 lb18 vss vss nmos_rvt nfin=1
Cw_l18 l18 vss {cwire}
Cw_lb18 lb18 vss {cwire}
Ntn19 sel19 ckb l19 vss nmos_lvt nfin=2
Ntp19 sel19 ck l19 vdd pmos_lvt nfin=2
Nip19 lb19 l19 vdd vdd pmos_lvt nfin=1
Nin19 lb19 l19 vss vss nmos_lvt nfin=1
Nkp19 l19 lb19 vdd vdd pmos_rvt nfin=1
Nkn19 l19 lb19 vss vss nmos_rvt nfin=1
Cw_l19 l19 vss {cwire}
Cw_lb19 lb19 vss {cwire}
Ntn20 sel20 ckb l20 vss nmos_lvt nfin=2
Ntp20 sel20 ck l20 vdd pmos_lvt nfin=2
Nip20 lb20 l20 vdd vdd pmos_lvt nfin=1
Nin20 lb20 l20 vss vss nmos_lvt nfin=1
Nkp20 l20 lb20 vdd vdd pmos_rvt nfin=1
Nkn20 l20 lb20 vss vss nmos_rvt nfin=1
Cw_l20 l20 vss {cwire}
Cw_lb20 lb20 vss {cwire}
Ntn21 sel21 ckb l21 vss nmos_lvt nfin=2
Ntp21 sel21 ck l21 vdd pmos_lvt nfin=2
Nip21 lb21 l21 vdd vdd pmos_lvt nfin=1
Nin21 lb21 l21 vss vss nmos_lvt nfin=1
Nkp21 l21 lb21 vdd vdd pmos_rvt nfin=1
Nkn21 l21 lb21 vss vss nmos_rvt nfin=1
Cw_l21 l21 vss {cwire}
Cw_lb21 lb21 vss {cwire}
Ntn22 sel22 ckb l22 vss nmos_lvt nfin=2
Ntp22 sel22 ck l22 vdd pmos_lvt nfin=2
Nip22 lb22 l22 vdd vdd pmos_lvt nfin=1
Nin22 lb22 l22 vss vss nmos_lvt nfin=1
Nkp22 l22 lb22 vdd vdd pmos_rvt nfin=1
Nkn22 l22 lb22 vss vss nmos_rvt nfin=1
Cw_l22 l22 vss {cwire}
Cw_lb22 lb22 vss {cwire}
Ntn23 sel23 ckb l23 vss nmos_lvt nfin=2
Ntp23 sel23 ck l23 vdd pmos_lvt nfin=2
Nip23 lb23 l23 vdd vdd pmos_lvt nfin=1
Nin23 lb23 l23 vss vss nmos_lvt nfin=1
Nkp23 l23 lb23 vdd vdd pmos_rvt nfin=1
Nkn23 l23 lb23 vss vss nmos_rvt nfin=1
Cw_l23 l23 vss {cwire}
Cw_lb23 lb23 vss {cwire}
Ntn24 sel24 ckb l24 vss nmos_lvt nfin=2
Ntp24 sel24 ck l24 vdd pmos_lvt nfin=2
Nip24 lb24 l24 vdd vdd pmos_lvt nfin=1
Nin24 lb24 l24 vss vss nmos_lvt nfin=1
Nkp24 l24 lb24 vdd vdd pmos_rvt nfin=1
Nkn24 l24 lb24 vss vss nmos_rvt nfin=1
Cw_l24 l24 vss {cwire}
Cw_lb24 lb24 vss {cwire}
Ntn25 sel25 ckb l25 vss nmos_lvt nfin=2
Ntp25 sel25 ck l25 vdd pmos_lvt nfin=2
Nip25 lb25 l25 vdd vdd pmos_lvt nfin=1
Nin25 lb25 l25 vss vss nmos_lvt nfin=1
Nkp25 l25 lb25 vdd vdd pmos_rvt nfin=1
Nkn25 l25 lb25 vss vss nmos_rvt nfin=1
Cw_l25 l25 vss {cwire}
Cw_lb25 lb25 vss {cwire}
Ntn26 sel26 ckb l26 vss nmos_lvt nfin=2
Ntp26 sel26 ck l26 vdd pmos_lvt nfin=2
Nip26 lb26 l26 vdd vdd pmos_lvt nfin=1
Nin26 lb26 l26 vss vss nmos_lvt nfin=1
Nkp26 l26 lb26 vdd vdd pmos_rvt nfin=1
Nkn26 l26 lb26 vss vss nmos_rvt nfin=1
Cw_l26 l26 vss {cwire}
Cw_lb26 lb26 vss {cwire}
Ntn27 sel27 ckb l27 vss nmos_lvt nfin=2
Ntp27 sel27 ck l27 vdd pmos_lvt nfin=2
Nip27 lb27 l27 vdd vdd pmos_lvt nfin=1
Nin27 lb27 l27 vss vss nmos_lvt nfin=1
Nkp27 l27 lb27 vdd vdd pmos_rvt nfin=1
Nkn27 l27 lb27 vss vss nmos_rvt nfin=1
Cw_l27 l27 vss {cwire}
Cw_lb27 lb27 vss {cwire}
Ntn28 sel28 ckb l28 vss nmos_lvt nfin=2
Ntp28 sel28 ck l28 vdd pmos_lvt nfin=2
Nip28 lb28 l28 vdd vdd pmos_lvt nfin=1
Nin28 lb28 l28 vss vss nmos_lvt nfin=1
Nkp28 l28 lb28 vdd vdd pmos_rvt nfin=1
Nkn28 l28 lb28 vss vss nmos_rvt nfin=1
Cw_l28 l28 vss {cwire}
Cw_lb28 lb28 vss {cwire}
Ntn29 sel29 ckb l29 vss nmos_lvt nfin=2
Ntp29 sel29 ck l29 vdd pmos_lvt nfin=2
Nip29 lb29 l29 vdd vdd pmos_lvt nfin=1
Nin29 lb29 l29 vss vss nmos_lvt nfin=1
Nkp29 l29 lb29 vdd vdd pmos_rvt nfin=1
Nkn29 l29 lb29 vss vss nmos_rvt nfin=1
Cw_l29 l29 vss {cwire}
Cw_lb29 lb29 vss {cwire}
Ntn30 sel30 ckb l30 vss nmos_lvt nfin=2
Ntp30 sel30 ck l30 vdd pmos_lvt nfin=2
Nip30 lb30 l30 vdd vdd pmos_lvt nfin=1
Nin30 lb30 l30 vss vss nmos_lvt nfin=1
Nkp30 l30 lb30 vdd vdd pmos_rvt nfin=1
Nkn30 l30 lb30 vss vss nmos_rvt nfin=1
Cw_l30 l30 vss {cwire}
Cw_lb30 lb30 vss {cwire}
Ntn31 sel31 ckb l31 vss nmos_lvt nfin=2
Ntp31 sel31 ck l31 vdd pmos_lvt nfin=2
Nip31 lb31 l31 vdd vdd pmos_lvt nfin=1
Nin31 lb31 l31 vss vss nmos_lvt nfin=1
Nkp31 l31 lb31 vdd vdd pmos_rvt nfin=1
Nkn31 l31 lb31 vss vss nmos_rvt nfin=1
Cw_l31 l31 vss {cwire}
Cw_lb31 lb31 vss {cwire}
.ends pi_latch
