* Reference DAC
.subckt dac VREF06 CODE0 CODE1 CODE2 VREF VDD VSS

* Resistor string
* 30 units of 600 kohm, 33 nA from 0.6 V, tap k sits at k times 20 mV
* rhigh 0.5 um wide, 202.8 um long for 600 kohm with its heads
Xstring1 tap1 VSS VSS rhigh w=0.5u l=202.8u m=1
Xstring2 tap2 tap1 VSS rhigh w=0.5u l=202.8u m=1
Xstring3 tap3 tap2 VSS rhigh w=0.5u l=202.8u m=1
Xstring4 tap4 tap3 VSS rhigh w=0.5u l=202.8u m=1
Xstring5 tap5 tap4 VSS rhigh w=0.5u l=202.8u m=1
Xstring6 tap6 tap5 VSS rhigh w=0.5u l=202.8u m=1
Xstring7 tap7 tap6 VSS rhigh w=0.5u l=202.8u m=1
Xstring8 tap8 tap7 VSS rhigh w=0.5u l=202.8u m=1
Xstring9 tap9 tap8 VSS rhigh w=0.5u l=202.8u m=1
Xstring10 tap10 tap9 VSS rhigh w=0.5u l=202.8u m=1
Xstring11 tap11 tap10 VSS rhigh w=0.5u l=202.8u m=1
Xstring12 tap12 tap11 VSS rhigh w=0.5u l=202.8u m=1
Xstring13 tap13 tap12 VSS rhigh w=0.5u l=202.8u m=1
Xstring14 tap14 tap13 VSS rhigh w=0.5u l=202.8u m=1
Xstring15 tap15 tap14 VSS rhigh w=0.5u l=202.8u m=1
Xstring16 tap16 tap15 VSS rhigh w=0.5u l=202.8u m=1
Xstring17 tap17 tap16 VSS rhigh w=0.5u l=202.8u m=1
Xstring18 tap18 tap17 VSS rhigh w=0.5u l=202.8u m=1
Xstring19 tap19 tap18 VSS rhigh w=0.5u l=202.8u m=1
Xstring20 tap20 tap19 VSS rhigh w=0.5u l=202.8u m=1
Xstring21 tap21 tap20 VSS rhigh w=0.5u l=202.8u m=1
Xstring22 tap22 tap21 VSS rhigh w=0.5u l=202.8u m=1
Xstring23 tap23 tap22 VSS rhigh w=0.5u l=202.8u m=1
Xstring24 tap24 tap23 VSS rhigh w=0.5u l=202.8u m=1
Xstring25 tap25 tap24 VSS rhigh w=0.5u l=202.8u m=1
Xstring26 tap26 tap25 VSS rhigh w=0.5u l=202.8u m=1
Xstring27 tap27 tap26 VSS rhigh w=0.5u l=202.8u m=1
Xstring28 tap28 tap27 VSS rhigh w=0.5u l=202.8u m=1
Xstring29 tap29 tap28 VSS rhigh w=0.5u l=202.8u m=1
Xstring30 VREF06 tap29 VSS rhigh w=0.5u l=202.8u m=1

* Tap decoupling
* 4 pF each on the eight selectable taps, 51.6 um square
Xdecouple22 tap22 VSS cap_cmim w=51.6u l=51.6u
Xdecouple23 tap23 VSS cap_cmim w=51.6u l=51.6u
Xdecouple24 tap24 VSS cap_cmim w=51.6u l=51.6u
Xdecouple25 tap25 VSS cap_cmim w=51.6u l=51.6u
Xdecouple26 tap26 VSS cap_cmim w=51.6u l=51.6u
Xdecouple27 tap27 VSS cap_cmim w=51.6u l=51.6u
Xdecouple28 tap28 VSS cap_cmim w=51.6u l=51.6u
Xdecouple29 tap29 VSS cap_cmim w=51.6u l=51.6u

* Code complements
* minimum inverters, they only drive tree gates
XMcode0_p code0_n CODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMcode0_n code0_n CODE0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XMcode1_p code1_n CODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMcode1_n code1_n CODE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XMcode2_p code2_n CODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMcode2_n code2_n CODE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1

* Switch tree, CODE0 level
* Three transmission gates in series stay under 100 kohm at slow, 0 C and 0.58 V.
* The PMOS is 3 um by 1 um, long where its threshold is low, and carries the upper taps.
* The NMOS is only 0.4 um square because gate tunnelling of the on NMOS, at VDD over
* a 0.44 V channel, lifts VREF through the 3.5 Mohm string at fast and 70 C (5 mV at 1 um square).
XMselect22_n tap22 code0_n first0 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMselect22_p tap22 CODE0 first0 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XMselect23_n tap23 CODE0 first0 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMselect23_p tap23 code0_n first0 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
Cw_first0 first0 VSS 2f ; wire estimate
XMselect24_n tap24 code0_n first1 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMselect24_p tap24 CODE0 first1 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XMselect25_n tap25 CODE0 first1 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMselect25_p tap25 code0_n first1 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
Cw_first1 first1 VSS 2f ; wire estimate
XMselect26_n tap26 code0_n first2 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMselect26_p tap26 CODE0 first2 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XMselect27_n tap27 CODE0 first2 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMselect27_p tap27 code0_n first2 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
Cw_first2 first2 VSS 2f ; wire estimate
XMselect28_n tap28 code0_n first3 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMselect28_p tap28 CODE0 first3 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XMselect29_n tap29 CODE0 first3 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMselect29_p tap29 code0_n first3 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
Cw_first3 first3 VSS 2f ; wire estimate

* Switch tree, CODE1 level
XMsecond0_low_n first0 code1_n second0 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMsecond0_low_p first0 CODE1 second0 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XMsecond0_high_n first1 CODE1 second0 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMsecond0_high_p first1 code1_n second0 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
Cw_second0 second0 VSS 3f ; wire estimate
XMsecond1_low_n first2 code1_n second1 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMsecond1_low_p first2 CODE1 second1 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XMsecond1_high_n first3 CODE1 second1 VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMsecond1_high_p first3 code1_n second1 VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
Cw_second1 second1 VSS 3f ; wire estimate

* Switch tree, CODE2 level
XMthird_low_n second0 code2_n VREF VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMthird_low_p second0 CODE2 VREF VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XMthird_high_n second1 CODE2 VREF VSS sg13_lv_nmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XMthird_high_p second1 code2_n VREF VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1

* Output decoupling
* 2 pF, so comparator kickback lands on a capacitor and not on the tree
Xdecouple_out VREF VSS cap_cmim w=36.5u l=36.5u
Cw_vref VREF VSS 10f ; wire estimate

.ends dac
