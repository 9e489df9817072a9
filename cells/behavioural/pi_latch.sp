* pi_latch, behavioural: 32 ideal latches, transparent while ckc is low, closed on ckc rising
.subckt pi_latch ckc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 vdd vss
Ain [ckc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31] [dckc ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 ds16 ds17 ds18 ds19 ds20 ds21 ds22 ds23 ds24 ds25 ds26 ds27 ds28 ds29 ds30 ds31] pil_adc
Aen dckc den pil_inv
Al0 ds0 den NULL NULL dl0 dlb0 pil_latch
Al1 ds1 den NULL NULL dl1 dlb1 pil_latch
Al2 ds2 den NULL NULL dl2 dlb2 pil_latch
Al3 ds3 den NULL NULL dl3 dlb3 pil_latch
Al4 ds4 den NULL NULL dl4 dlb4 pil_latch
Al5 ds5 den NULL NULL dl5 dlb5 pil_latch
Al6 ds6 den NULL NULL dl6 dlb6 pil_latch
Al7 ds7 den NULL NULL dl7 dlb7 pil_latch
Al8 ds8 den NULL NULL dl8 dlb8 pil_latch
Al9 ds9 den NULL NULL dl9 dlb9 pil_latch
Al10 ds10 den NULL NULL dl10 dlb10 pil_latch
Al11 ds11 den NULL NULL dl11 dlb11 pil_latch
Al12 ds12 den NULL NULL dl12 dlb12 pil_latch
Al13 ds13 den NULL NULL dl13 dlb13 pil_latch
Al14 ds14 den NULL NULL dl14 dlb14 pil_latch
Al15 ds15 den NULL NULL dl15 dlb15 pil_latch
Al16 ds16 den NULL NULL dl16 dlb16 pil_latch
Al17 ds17 den NULL NULL dl17 dlb17 pil_latch
Al18 ds18 den NULL NULL dl18 dlb18 pil_latch
Al19 ds19 den NULL NULL dl19 dlb19 pil_latch
Al20 ds20 den NULL NULL dl20 dlb20 pil_latch
Al21 ds21 den NULL NULL dl21 dlb21 pil_latch
Al22 ds22 den NULL NULL dl22 dlb22 pil_latch
Al23 ds23 den NULL NULL dl23 dlb23 pil_latch
Al24 ds24 den NULL NULL dl24 dlb24 pil_latch
Al25 ds25 den NULL NULL dl25 dlb25 pil_latch
Al26 ds26 den NULL NULL dl26 dlb26 pil_latch
Al27 ds27 den NULL NULL dl27 dlb27 pil_latch
Al28 ds28 den NULL NULL dl28 dlb28 pil_latch
Al29 ds29 den NULL NULL dl29 dlb29 pil_latch
Al30 ds30 den NULL NULL dl30 dlb30 pil_latch
Al31 ds31 den NULL NULL dl31 dlb31 pil_latch
Aout [dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 dl16 dl17 dl18 dl19 dl20 dl21 dl22 dl23 dl24 dl25 dl26 dl27 dl28 dl29 dl30 dl31 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 dlb8 dlb9 dlb10 dlb11 dlb12 dlb13 dlb14 dlb15 dlb16 dlb17 dlb18 dlb19 dlb20 dlb21 dlb22 dlb23 dlb24 dlb25 dlb26 dlb27 dlb28 dlb29 dlb30 dlb31] [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31] pil_dac
.model pil_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=0.1p fall_delay=0.1p)
.model pil_inv d_inverter(rise_delay=0.1p fall_delay=0.1p)
.model pil_latch d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p ic=0)
.model pil_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=20p t_fall=20p)
.ends pi_latch
