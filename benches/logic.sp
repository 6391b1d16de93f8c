* rovmep logic in d_cosim

* Icarus image built by make rtl
.model rovmep_logic_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rovmep_cosim.vvp"]

* Logic with kit buffers on the outputs that reach analog blocks
* Clocks and DEC enter through kit buffers, as the logic's own input gates, so that
* the bridges see sharp edges; a slow edge at a bridge can stall the transient.
* WINDOW is the window request, brought out for measurement only.
* The buffers run from their own logic supply VDDL, so quiescent figures can leave the logic out.
.subckt rovmep_logic CLK_BUCK CLK_DIG RST_N DEC TEST TCODE0 TCODE1 TCODE2 WIN4 SHIFT LS0 LS1 LS2
+ CODE0 CODE1 CODE2 RING_EN SHIFT_EN SDO LOCK WINDOW VDDL VSS
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=1n t_fall=1n)
xi0 clk_buck_in CLK_BUCK VDDL VSS sg13g2_buf_1
xi1 clk_dig_in CLK_DIG VDDL VSS sg13g2_buf_1
xi2 dec_in DEC VDDL VSS sg13g2_buf_1
ain [clk_buck_in clk_dig_in RST_N dec_in TEST TCODE0 TCODE1 TCODE2 WIN4 SHIFT LS0 LS1 LS2]
+ [d_clk_buck d_clk_dig d_rst_n d_dec d_test d_tcode0 d_tcode1 d_tcode2 d_win4 d_shift d_ls0 d_ls1 d_ls2] logic_in
actrl [d_clk_buck d_clk_dig d_rst_n d_dec d_test d_tcode0 d_tcode1 d_tcode2 d_win4 d_shift d_ls0 d_ls1 d_ls2]
+ [d_code0 d_code1 d_code2 d_ring_en d_shift_en d_sdo d_lock d_window] null rovmep_logic_image
aout [d_code0 d_code1 d_code2 d_ring_en d_shift_en d_sdo d_lock d_window]
+ [q_code0 q_code1 q_code2 q_ring_en q_shift_en SDO LOCK WINDOW] logic_out
xb0 CODE0 q_code0 VDDL VSS sg13g2_buf_1
xb1 CODE1 q_code1 VDDL VSS sg13g2_buf_1
xb2 CODE2 q_code2 VDDL VSS sg13g2_buf_1
xb3 RING_EN q_ring_en VDDL VSS sg13g2_buf_1
xb4 SHIFT_EN q_shift_en VDDL VSS sg13g2_buf_1
.ends rovmep_logic

* Logic and tester image built by make rtl
.model rovmep_system_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rovmep_system_cosim.vvp"]

* Logic with the tester driving SHIFT once LOCK is up
.subckt rovmep_logic_tester CLK_BUCK CLK_DIG RST_N DEC TEST TCODE0 TCODE1 TCODE2 WIN4 LS0 LS1 LS2
+ CODE0 CODE1 CODE2 RING_EN SHIFT_EN SDO LOCK WINDOW SHIFT DONE VDDL VSS
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=1n t_fall=1n)
xi0 clk_buck_in CLK_BUCK VDDL VSS sg13g2_buf_1
xi1 clk_dig_in CLK_DIG VDDL VSS sg13g2_buf_1
xi2 dec_in DEC VDDL VSS sg13g2_buf_1
ain [clk_buck_in clk_dig_in RST_N dec_in TEST TCODE0 TCODE1 TCODE2 WIN4 LS0 LS1 LS2]
+ [d_clk_buck d_clk_dig d_rst_n d_dec d_test d_tcode0 d_tcode1 d_tcode2 d_win4 d_ls0 d_ls1 d_ls2] logic_in
actrl [d_clk_buck d_clk_dig d_rst_n d_dec d_test d_tcode0 d_tcode1 d_tcode2 d_win4 d_ls0 d_ls1 d_ls2]
+ [d_code0 d_code1 d_code2 d_ring_en d_shift_en d_sdo d_lock d_window d_shift d_done] null rovmep_system_image
aout [d_code0 d_code1 d_code2 d_ring_en d_shift_en d_sdo d_lock d_window d_shift d_done]
+ [q_code0 q_code1 q_code2 q_ring_en q_shift_en SDO LOCK WINDOW SHIFT DONE] logic_out
xb0 CODE0 q_code0 VDDL VSS sg13g2_buf_1
xb1 CODE1 q_code1 VDDL VSS sg13g2_buf_1
xb2 CODE2 q_code2 VDDL VSS sg13g2_buf_1
xb3 RING_EN q_ring_en VDDL VSS sg13g2_buf_1
xb4 SHIFT_EN q_shift_en VDDL VSS sg13g2_buf_1
.ends rovmep_logic_tester
