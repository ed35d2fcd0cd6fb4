* pb_sar RTL on Icarus through d_cosim, with the pins of pb_sar_cells
.subckt pb_sar_cosim VDD VSS clk pg skew cmp en_cal en_det en_pbias en_pdet dac4 dac3 dac2 dac1
+ dac0 feed4 feed3 feed2 feed1 feed0 code4 code3 code2 code1 code0 codep4 codep3 codep2 codep1
+ codep0 done ring_en

* Input pin and wire loads, as in the cell netlist
Cw_clk clk VSS 3f
Cw_pg pg VSS 36f
Cw_skew skew VSS 3f
Cw_cmp cmp VSS 7f

* Inputs, one threshold at half supply
* Equal in_low and in_high leave no unknown band, because a clock passing through x would give
* the RTL a second rising edge.
Ainputs [%vd(clk VSS) %vd(pg VSS) %vd(skew VSS) %vd(cmp VSS)] [clk_d pg_d skew_d cmp_d] pb_sar_inputs
.model pb_sar_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Logic, the delay standing in for the flops' clock to output time
Alogic [clk_d pg_d skew_d cmp_d]
+ [en_cal_d en_det_d en_pbias_d en_pdet_d dac4_d dac3_d dac2_d dac1_d dac0_d feed4_d feed3_d
+ feed2_d feed1_d feed0_d code4_d code3_d code2_d code1_d code0_d codep4_d codep3_d codep2_d
+ codep1_d codep0_d done_d ring_en_d] pb_sar_logic
.model pb_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pb_sar_cosim.vvp"] delay=200p

* Outputs
Aoutputs [en_cal_d en_det_d en_pbias_d en_pdet_d dac4_d dac3_d dac2_d dac1_d dac0_d feed4_d feed3_d
+ feed2_d feed1_d feed0_d code4_d code3_d code2_d code1_d code0_d codep4_d codep3_d codep2_d
+ codep1_d codep0_d done_d ring_en_d]
+ [%vd(en_cal_a VSS) %vd(en_det_a VSS) %vd(en_pbias_a VSS) %vd(en_pdet_a VSS) %vd(dac4_a VSS)
+ %vd(dac3_a VSS) %vd(dac2_a VSS) %vd(dac1_a VSS) %vd(dac0_a VSS) %vd(feed4_a VSS) %vd(feed3_a VSS)
+ %vd(feed2_a VSS) %vd(feed1_a VSS) %vd(feed0_a VSS) %vd(code4_a VSS) %vd(code3_a VSS)
+ %vd(code2_a VSS) %vd(code1_a VSS) %vd(code0_a VSS) %vd(codep4_a VSS) %vd(codep3_a VSS)
+ %vd(codep2_a VSS) %vd(codep1_a VSS) %vd(codep0_a VSS) %vd(done_a VSS) %vd(ring_en_a VSS)] pb_sar_outputs
.model pb_sar_outputs dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

* Output resistance of a small kit driver
Ren_cal en_cal_a en_cal 300
Ren_det en_det_a en_det 300
Ren_pbias en_pbias_a en_pbias 300
Ren_pdet en_pdet_a en_pdet 300
Rdac4 dac4_a dac4 300
Rdac3 dac3_a dac3 300
Rdac2 dac2_a dac2 300
Rdac1 dac1_a dac1 300
Rdac0 dac0_a dac0 300
Rfeed4 feed4_a feed4 300
Rfeed3 feed3_a feed3 300
Rfeed2 feed2_a feed2 300
Rfeed1 feed1_a feed1 300
Rfeed0 feed0_a feed0 300
Rcode4 code4_a code4 300
Rcode3 code3_a code3 300
Rcode2 code2_a code2 300
Rcode1 code1_a code1 300
Rcode0 code0_a code0 300
Rcodep4 codep4_a codep4 300
Rcodep3 codep3_a codep3 300
Rcodep2 codep2_a codep2 300
Rcodep1 codep1_a codep1 300
Rcodep0 codep0_a codep0 300
Rdone done_a done 300
Rring_en ring_en_a ring_en 300
.ends pb_sar_cosim
