* Strong-arm comparator
.subckt comparator CLK INP INN FIRE DEC VDD VSS

* Clock buffer
* clock_n is high in reset and low in evaluation
* drives tail and four reset gates
XMclk_p clock_n CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMclk_n clock_n CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

* Tail switch
* Long and narrow, so the tail rises only to the integration level before the decision.
* A strong tail lifts the well and gate charge of the input pair and kicks INP by 15 mV.
XMtail tail clock_n VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

* Input pair
* The well is tied to the tail, so the threshold has no body effect at 0.58 V common mode.
* 4 um2 each for 2.5 mV offset sigma at fast
* Each side is two 2 um halves, drawn ABBA between two dummies.
XMin_n_a fire_drain INN tail tail sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMin_n_b fire_drain INN tail tail sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMin_p_a hold_drain INP tail tail sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMin_p_b hold_drain INP tail tail sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* Kickback compensation
* INP sits on the DAC's own decoupling while INN sits on the 47 nF output, so only INP moves.
* The falling clock_n pulls INP down at once, and the rising tail pushes it up through the
* integration. The cap is sized for the offset against the DAC at typical rather than for
* zero charge at the decision, because a larger cap leaves INP low for most of the
* integration. With the drawn cell's 0.34 fF of wiring from clock_n to INP, 3.4 fF gives
* +0.33 mV at 0.51 V and +0.39 mV at 0.44 V without mismatch, as the schematic's 5.5 fF
* did before the cell was drawn (Comparator drain imbalance after layout, Fix).
Xkick_comp INP clock_n cap_cmim w=1.45u l=1.45u ; 3.4 fF

* Regenerative latch
* 1 um2 each, latch offset divided by the input pair gain, output swing sets the power
XMlatch_pf fire_out hold_out fire_drain VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMlatch_ph hold_out fire_out hold_drain VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMlatch_nf fire_out hold_out VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMlatch_nh hold_out fire_out VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* Reset switches
* minimum size, leakage only during evaluation
XMrst_fd fire_drain clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMrst_hd hold_drain clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMrst_fo fire_out clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMrst_ho hold_out clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

* Output inverters
* equal loads on both latch outputs keep the offset balanced
* The 0.15 um NMOS has the PCell's 0.3 um contact heads, hence its junction areas.
XMset_p set_n fire_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMset_n set_n fire_out VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u m=1
XMreset_p reset_n hold_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMreset_n reset_n hold_out VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u m=1

* FIRE driver, NOR of set_n and hold_out
* Both latch outputs rise together before the latch resolves, and set_n can dip then.
* FIRE waits until hold_out is low as well, so it cannot rise while both outputs are high.
* one-shot input and wire, about 20 fF
XMfire_p1 fire_x set_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1 ; series pair, twice the width
XMfire_p2 FIRE hold_out fire_x VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1 ; series pair, twice the width
XMfire_n1 FIRE set_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMfire_n2 FIRE hold_out VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

* Mirror of the FIRE driver, NOR of reset_n and fire_out
* Its output is unused. It gives fire_out the same inner-node input that hold_out drives,
* and reset_n the same load as set_n, so neither side of the latch is favoured.
XMmirror_p1 mirror_x reset_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XMmirror_p2 mirror fire_out mirror_x VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XMmirror_n1 mirror reset_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMmirror_n2 mirror fire_out VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

* SR latch
* NAND pair, set_n and reset_n are both high in reset, so the decision holds
XMsr_qp1 latch_q set_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMsr_qp2 latch_q latch_qn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMsr_qn1 latch_q set_n sr_q_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMsr_qn2 sr_q_mid latch_qn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMsr_np1 latch_qn reset_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMsr_np2 latch_qn latch_q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMsr_nn1 latch_qn reset_n sr_qn_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMsr_nn2 sr_qn_mid latch_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
* Hold capacitance, 5 fF each
* With only its gates and wire, a latch node could flip in the simulator on the first
* step after a clock edge, with set_n and reset_n both high, and then ring about its
* balance point until the transient stopped.
Xhold_q latch_q VSS cap_cmim w=1.8u l=1.8u
Xhold_qn latch_qn VSS cap_cmim w=1.8u l=1.8u

* DEC driver
* logic input and wire, about 15 fF
XMdec_p DEC latch_qn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XMdec_n DEC latch_qn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

.ends comparator
