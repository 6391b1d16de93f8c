* rovmep analog top

.include comparator.sp
.include dac.sp
.include oneshot_hs.sp
.include oneshot_ls.sp
.include power_stage.sp
.include ring.sp
.include level_shifter.sp

.subckt rovmep_analog VIN VDD VSS VREF06 LX VOUT CLK_BUCK CODE0 CODE1 CODE2
+ LS_CODE0 LS_CODE1 LS_CODE2 RING_EN SHIFT_EN RING_OUT CLK_DIG DEC

* Reference and decision
xdac VREF06 CODE0 CODE1 CODE2 VREF VDD VSS dac
xcmp CLK_BUCK VREF VOUT FIRE DEC VDD VSS comparator

* Pulse timing and switches
xhs FIRE HSP VDD VSS oneshot_hs
xls HSON LS_CODE0 LS_CODE1 LS_CODE2 LSP VDD VSS oneshot_ls
xstage HSP LSP HSON LX VOUT VIN VDD VSS power_stage

* Replica ring and its clock to the logic
xring RING_EN RING_OUT VOUT VSS ring
xshift RING_OUT SHIFT_EN CLK_DIG VOUT VDD VSS level_shifter

* Wire estimates between blocks
Cw_vref VREF VSS 10f
Cw_fire FIRE VSS 8f
Cw_hsp HSP VSS 10f
Cw_lsp LSP VSS 8f
Cw_hson HSON VSS 8f
Cw_ring RING_OUT VSS 20f
Cw_clkdig CLK_DIG VSS 10f
Cw_dec DEC VSS 8f
.ends rovmep_analog
