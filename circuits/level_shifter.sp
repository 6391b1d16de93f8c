* Subthreshold level shifter
.subckt level_shifter IN EN OUT VOUT VDD VSS

* Input inverter on VOUT
XMP_inv in_inv IN VOUT VOUT sg13_lv_pmos w=1.2u l=0.3u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1 ; 0.34 uA at 0.44 V slow, 10 ns into the MN_pull gate
XMN_inv in_inv IN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; 1 uA at 0.44 V slow, NMOS is strong at long L

* Mirror side, pulled down by IN
* Once OUT is high, MP_cut opens the diode path, so no static current flows in either state
XMN_in mirror IN tail VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; 4 uA at 0.44 V slow, overpowers MP_diode
XMN_en tail EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; full VDD drive, small share of the stack
XMP_cut cut OUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; only a switch, MP_diode limits
XMP_diode mirror mirror cut VDD sg13_lv_pmos w=0.15u l=5u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u m=1 ; weak, below 1 uA at full drive, ad and pd as drawn with 0.3 um contact ends
XMP_off mirror EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u m=1 ; holds the mirror off when disabled, ad and pd as drawn with 0.3 um contact ends

* Output side
XMP_out shifted mirror VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u m=1 ; weak, MN_pull overpowers it 7x at slow, ad and pd as drawn with 0.3 um contact ends
XMN_pull shifted in_inv VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; as MN_in
XMN_off shifted en_inv VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; holds the shifted node low when disabled

* Enable inverter
XMP_eninv en_inv EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; minimum logic size
XMN_eninv en_inv EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u m=1 ; minimum logic size, ad and pd as drawn with 0.3 um contact ends

* Output buffer
XMP_pre out_pre shifted VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; light load on the shifted node
XMN_pre out_pre shifted VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u m=1 ; light load on the shifted node, ad and pd as drawn with 0.3 um contact ends
XMP_drv OUT out_pre VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; flip-flop clock pin and wire, 20 fF
XMN_drv OUT out_pre VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; flip-flop clock pin and wire, 20 fF
.ends level_shifter
