* Buck power stage
.subckt power_stage HSP LSP HSON LX VOUT VIN VDD VSS

* High-side command inverse
XMih_p hspn HSP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; drives one shifter gate
XMih_n hspn HSP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; half the pmos

* Level-up shifter to VIN
XMls1 shift_a HSP VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1 ; beats the load at slow, 1.08 V gate
XMls2 shift_b hspn VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1 ; as XMls1
XMlp1 shift_a shift_b VIN VIN sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; weak load, a sixth of the pull-down
XMlp2 shift_b shift_a VIN VIN sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; as XMlp1

* Defaults without VDD
* With VDD down the pull-up turns fully on and flips the latch to high
* side off from either state. Both draw a few uA only while the high side
* conducts.
XMdefp shift_a VDD VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; about 10 uA with VDD down
XMdefn shift_b VIN VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; a few uA, long channel
Cw_shift_a shift_a VSS 3f ; wire estimate
Cw_shift_b shift_b VSS 3f ; wire estimate

* High-side gate driver on VIN
XMhd1_p hdrv shift_a VIN VIN sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1 ; fanout of ten into the final stage
XMhd1_n hdrv shift_a VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; a third of the pmos
XMhd2_p hsg hdrv VIN VIN sg13_hv_pmos w=60u l=0.4u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u m=1 ; sub-ns turn-off edge into 1 pF
XMhd2_n hsg hdrv VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u m=1 ; sub-ns turn-on edge, a third of the pmos
Cw_hsg hsg VSS 20f ; wire estimate

* High-side switch
XMhs LX hsg VIN VIN sg13_hv_pmos w=400u l=0.4u ng=40 ad=76p as=79p pd=415.2u ps=435.8u m=1 ; sized at fast, conduction against gate energy

* High-side off sense
* Thick-oxide input because the high-side gate swings to VIN.
XMsn_p hs_on hsg VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; strong load skews the threshold up
XMsn_n hs_on hsg VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; half the load, fast fall into three gates
Cw_hs_on hs_on VSS 2f ; wire estimate

* Sensed conduction for the low-side one-shot
* HSON rises only once the high side has been sensed on for about 7 ns, so a
* runt command that turns the switch on briefly starts no low-side time. It
* falls straight from the high-side gate, which starts the low-side time.
XMsi_p hs_onn hs_on VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; drives two switch gates
XMsi_n hs_onn hs_on VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; half the pmos
XMqsw q_charge hs_onn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; a few kohm, small against the resistor
* rhigh 90 squares, 122 kohm
XRq q_charge q_ramp VSS rhigh w=0.5u l=45u b=0 m=1
* cap_cmim 50 fF, 7 ns to the first inverter with the resistor
XCq q_ramp VSS cap_cmim w=5.77u l=5.77u
XMqrst q_ramp hs_onn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; clears the ramp within 0.3 ns
Cw_q_ramp q_ramp VSS 2f ; wire estimate
* three inverters sharpen the slow ramp
XMq1_p q_1 q_ramp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMq1_n q_1 q_ramp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
XMq2_p q_2 q_1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMq2_n q_2 q_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
XMq3_p q_3 q_2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; drives the output gate
XMq3_n q_3 q_2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; half the pmos
* NOR of q_3 and the high-side gate
XMqo_p1 qo_x hsg VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1 ; thick oxide, sees VIN
XMqo_p2 HSON q_3 qo_x VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; series pair into the one-shot trigger
XMqo_n1 HSON hsg VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; fast fall as the high side turns off
XMqo_n2 HSON q_3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
Cw_hson HSON VSS 3f ; wire estimate

* Low-side enable
XMil_p lspn LSP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; drives one NOR input
XMil_n lspn LSP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; as the pmos, fast fall opens the stack
* NOR of lspn, hs_on and LX
* The LX inputs are thick-oxide because LX swings to VIN + 0.7 V. The low
* side then turns on only once LX has fallen, and the stack draws nothing
* while LSP is low.
XMen_p1 en_x lspn VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1 ; series stack, fast rising enable
XMen_p2 en_y hs_on en_x VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1 ; series stack, fast rising enable
XMen_p3 ls_en LX en_y VDD sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1 ; last to switch, next to the output
XMen_n1 ls_en lspn VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; a quarter of the series pmos
XMen_n2 ls_en hs_on VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; a quarter of the series pmos
XMen_n3 ls_en LX VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; weak, the pmos sets the threshold

* Low-side gate driver on VDD
XMld1_p ldrv ls_en VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1 ; taper of six into the final stage
XMld1_n ldrv ls_en VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; half the pmos
XMld2_p lsg ldrv VDD VDD sg13_lv_pmos w=48u l=0.13u ng=4 ad=9.12p as=12.12p pd=49.52u ps=74.12u m=1 ; fast turn-on edge into 1.5 pF
XMld2_n lsg ldrv VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u m=1 ; a third of the pmos
Cw_lsg lsg VSS 20f ; wire estimate

* Low-side switch
XMls LX lsg VSS VSS sg13_hv_nmos w=600u l=0.45u ng=60 ad=114p as=117p pd=622.8u ps=643.4u m=1 ; 15 ohm at slow with 1.08 V of gate drive
Cw_lx LX VSS 50f ; wire estimate

* Damping latch
* Set by LSP and cleared by HSON, so after a runt command that starts no
* low-side time the damping switch closes again.
XMdq_p1 dq_x HSON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMdq_p2 dq dqn dq_x VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMdq_n1 dq HSON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
XMdq_n2 dq dqn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
XMdb_p1 db_x LSP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMdb_p2 dqn dq db_x VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMdb_n1 dqn LSP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
XMdb_n2 dqn dq VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos

* Damping command, NOR of dqn, LSP and HSP
XMdc_p1 dc_x dqn VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; series stack of three
XMdc_p2 dc_y LSP dc_x VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; series stack of three
XMdc_p3 damp HSP dc_y VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; series stack of three
XMdc_n1 damp dqn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
XMdc_n2 damp LSP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
XMdc_n3 damp HSP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
* inverse of the command
XMdi_p dampn damp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMdi_n dampn damp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos

* Damping level shifter to VIN
* The off side is also pulled straight from HSP, so the damping switch
* opens one level shift ahead of the high-side gate.
XMds1 dshift_a damp VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; beats the load at slow
XMds2 dshift_b dampn VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; as XMds1
XMds3 dshift_b HSP VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1 ; opens the damping switch first
XMdp1 dshift_a dshift_b VIN VIN sg13_hv_pmos w=0.8u l=0.4u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1 ; weak load
XMdp2 dshift_b dshift_a VIN VIN sg13_hv_pmos w=0.8u l=0.4u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1 ; weak load
Cw_dshift_a dshift_a VSS 3f ; wire estimate
Cw_dshift_b dshift_b VSS 3f ; wire estimate

* Damping gate driver on VIN
XMdd1_p ddrv dshift_b VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; fast damping turn-off
XMdd1_n ddrv dshift_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; small predriver
XMdd2_p dsg ddrv VIN VIN sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1 ; drives 100 fF of switch gate
XMdd2_n dsg ddrv VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; drives 100 fF of switch gate
Cw_dsg dsg VSS 5f ; wire estimate

* Damping switch
* rppd 3 squares of 2 um, about 800 ohm
XRdamp LX damp_x VSS rppd w=2u l=6u b=0 m=1
XMdamp damp_x dsg VOUT VSS sg13_hv_nmos w=40u l=0.45u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u m=1 ; 200 ohm at typical, about 1 kohm at slow
.ends power_stage
