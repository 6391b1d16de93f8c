* Low-side one-shot
.subckt oneshot_ls TRIG LS0 LS1 LS2 OUT VDD VSS

* Arming latch
* TRIG sets it, the timer clears it
XMaq_p1 aq_x done VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMaq_p2 armed armedn aq_x VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMaq_n1 armed done VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
XMaq_n2 armed armedn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
XMab_p1 ab_x TRIG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMab_p2 armedn armed ab_x VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMab_n1 armedn TRIG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
XMab_n2 armedn armed VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
Cw_armed armed VSS 2f ; wire estimate
Cw_armedn armedn VSS 2f ; wire estimate

* Pulse gate, NOR of armedn and TRIG
* The pulse starts on the falling edge of TRIG.
XMpg_p1 pg_x armedn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; series pair, twice the width
XMpg_p2 fire TRIG pg_x VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; series pair, twice the width
XMpg_n1 fire armedn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
XMpg_n2 fire TRIG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
* inverse for the timer switches
XMfi_p firen fire VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMfi_n firen fire VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
Cw_fire fire VSS 2f ; wire estimate
Cw_firen firen VSS 3f ; wire estimate, runs to the timer switches

* Timing network
* Same resistor and detector as the high-side one-shot. The 139 fF unit is
* a little over half the high-side 250 fF, because the high-side node also
* carries about 45 fF of fixed capacitance.
XMsw charge firen VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; about 1 kohm, 1 % of the resistor
* rppd 344 squares, 90 kohm, as the high side
XRt charge ramp VSS rppd w=0.5u l=172u b=0 m=1
* fixed part, 375 fF for 1.5 T_HS
XCt0 ramp VSS cap_cmim w=15.8u l=15.8u
* code bit 0, one unit, 139 fF
XCt1 ramp bank1 cap_cmim w=9.63u l=9.63u
* code bit 1, two units, 278 fF
XCt2 ramp bank2 cap_cmim w=13.61u l=13.61u
* code bit 2, four units, 556 fF
XCt4 ramp bank4 cap_cmim w=19.25u l=19.25u
* bank switches
XMb1 bank1 LS0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; under 1 % of the resistor
XMb2 bank2 LS1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; scaled with its capacitor
XMb4 bank4 LS2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; scaled with its capacitor
* Unselected bottom plates
* An unselected capacitor is shorted to the ramp, so its bottom plate follows the ramp
* with no charge and is not kicked below VSS when the ramp resets.
XMi1_p ls0_n LS0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; drives one gate
XMi1_n ls0_n LS0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; half the pmos
XMi2_p ls1_n LS1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; drives one gate
XMi2_n ls1_n LS1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; half the pmos
XMi4_p ls2_n LS2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; drives one gate
XMi4_n ls2_n LS2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; half the pmos
XMs1 bank1 ls0_n ramp VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; only holds the plate, 0.2 fF on the ramp
XMs2 bank2 ls1_n ramp VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; only holds the plate
XMs4 bank4 ls2_n ramp VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; only holds the plate
Cw_bank1 bank1 VSS 2f ; wire estimate
Cw_bank2 bank2 VSS 2f ; wire estimate
Cw_bank4 bank4 VSS 2f ; wire estimate
XMrst ramp firen VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; clears 1.35 pF within 2 ns
Cw_ramp ramp VSS 5f ; wire estimate

* Threshold detector
* same skew as the high-side one-shot, so the ratio tracks
XMdt_p doneb ramp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; as the high side
XMdt_n doneb ramp VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; as the high side
XMdn_p done doneb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMdn_n done doneb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
Cw_doneb doneb VSS 1f ; wire estimate
Cw_done done VSS 2f ; wire estimate

* Output buffer
XMo1_p outn fire VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; minimum logic
XMo1_n outn fire VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; minimum logic, half the pmos
Cw_outn outn VSS 1f ; wire estimate
* drives the low-side enable and the damping logic, about 30 fF
XMo2_p OUT outn VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1 ; 0.2 ns edge into 30 fF
XMo2_n OUT outn VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; half the pmos
Cw_out OUT VSS 10f ; wire estimate
.ends oneshot_ls
