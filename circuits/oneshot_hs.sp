* High-side one-shot
.subckt oneshot_hs TRIG OUT VDD VSS

* Trigger inverse
XMti_p trign TRIG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; drives two switch gates
XMti_n trign TRIG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; half the pmos

* Timing network
* The resistor draws current only while TRIG is high and the capacitor is
* still charging, so the idle draw is leakage.
XMsw charge trign VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; about 1 kohm, 1 % of the resistor
* rppd 344 squares, 90 kohm, sets 20 ns at typical
* The layout folds the strip into eight straight segments joined in Metal1,
* so the schematic carries the same eight devices with their contact heads.
XRt1 charge rt1 VSS rppd w=0.5u l=21.5u b=0 m=1
XRt2 rt1 rt2 VSS rppd w=0.5u l=21.5u b=0 m=1
XRt3 rt2 rt3 VSS rppd w=0.5u l=21.5u b=0 m=1
XRt4 rt3 rt4 VSS rppd w=0.5u l=21.5u b=0 m=1
XRt5 rt4 rt5 VSS rppd w=0.5u l=21.5u b=0 m=1
XRt6 rt5 rt6 VSS rppd w=0.5u l=21.5u b=0 m=1
XRt7 rt6 rt7 VSS rppd w=0.5u l=21.5u b=0 m=1
XRt8 rt7 ramp VSS rppd w=0.5u l=21.5u b=0 m=1
* cap_cmim 250 fF, large against the node's 45 fF of fixed capacitance
XCt ramp VSS cap_cmim w=12.9u l=12.9u
XMrst ramp trign VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; clears the ramp within 1 ns

* Threshold detector
* The long nmos puts the threshold near VDD - |Vtp|, which falls at slow and
* rises at fast, against the spread of the RC product.
XMdt_p doneb ramp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; strong load for the skew
XMdt_n doneb ramp VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; weak, long for the skew

* Output gate, NAND of TRIG and doneb
XMog_p1 outn TRIG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMog_p2 outn doneb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMog_n1 outn TRIG og_x VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; twice for the series stack
XMog_n2 og_x doneb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; twice for the series stack

* Output buffer
* drives the shifter, the damping logic and the low-side one-shot, about 60 fF
XMob_p OUT outn VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; 0.2 ns edge into 60 fF
XMob_n OUT outn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; half the pmos
.ends oneshot_hs
