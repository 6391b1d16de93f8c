* Replica ring oscillator
.subckt ring EN OUT VOUT VSS

* NAND enable stage
* 1.2 V on the enable PMOS gate holds it off with margin above VOUT
XMP_en n1 EN VOUT VOUT sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; parks n1 at VOUT, strength irrelevant
XMP_n1 n1 n3 VOUT VOUT sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; same pull-up as the inverters
XMN_n1 n1 n3 s1 VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; twice the inverter width for the series stack
XMN_en s1 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; full 1.2 V drive, small share of the stack

* Inverter stages
XMP_n2 n2 n1 VOUT VOUT sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; L 0.2 um, 18x slow-to-typical spread
XMN_n2 n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; minimum width, near the PMOS current
XMP_n3 n3 n2 VOUT VOUT sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; as XMP_n2
XMN_n3 n3 n2 VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; as XMN_n2

* Timing capacitors
* MIM capacitors set the period. Long-channel stages would spread only 3x from slow to typical, too little for 1 us at 0.44 V slow.
XC_n1 n1 VSS cap_cmim w=7u l=7u ; 73 fF, 197 ns at 0.50 V typical
XC_n2 n2 VSS cap_cmim w=7u l=7u ; as XC_n1
XC_n3 n3 VSS cap_cmim w=7u l=7u ; as XC_n1
Cw_n1 n1 VSS 2f ; wire estimate
Cw_n2 n2 VSS 2f ; wire estimate
Cw_n3 n3 VSS 2f ; wire estimate

* Output buffer
* Taken from n2, so OUT parks low when disabled
* Long channels give the most current at 0.44 V, where the slow corner's short devices are far below threshold.
XMP_pre pre n2 VOUT VOUT sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1 ; drives the output stage gates, 30 fF
XMN_pre pre n2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; long L, strong at 0.44 V slow
XMP_drv OUT pre VOUT VOUT sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1 ; 0.85 uA at 0.44 V slow into 150 fF
XMN_drv OUT pre VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; 3 uA at 0.44 V slow, L 0.13 um gives 20x less
Cw_out OUT VSS 50f ; wire estimate, pin and load routing
.ends ring
