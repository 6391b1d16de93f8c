* rovmep bench pin drivers

* Tracking low-side code for the corner's VIN
* The longest LS_CODE whose T_LS stays within T_HS (VIN - 0.58)/0.58.
.param ls_track={max(0, min(7, floor(2*(vin - 0.58)/0.58 - 3)))}

* CLK_BUCK from the platform
* 1 MHz, 2 ns edges through 50 ohm into a kit buffer; the first rising edge is at 0.5 us.
* A repeating PWL whose period starts mid-way through the low phase stands in for PULSE.
* ngspice's PULSE finds its place in the period with a floor that can round down exactly
* at an edge, and then sets no breakpoint at the end of the rise, so the first step after
* some edges spans the whole edge (doc/failures/switch-edge-timestep.md).
.subckt clock_buck OUT VDDL VSS
Vclk src VSS pwl(0 0 0.25u 0 0.5u 0 0.502u {vdd} 1u {vdd} 1.002u 0 1.25u 0) r=0.25u
Rclk src in 50
xbuf OUT in VDDL VSS sg13g2_buf_2
.ends clock_buck

* Code pins through kit buffers
.subckt pins_code CODE0 CODE1 CODE2 VDDL VSS code=0
Vc0 c0 VSS {vdd*(code - 2*floor(code/2))}
Vc1 c1 VSS {vdd*(floor(code/2) - 2*floor(code/4))}
Vc2 c2 VSS {vdd*floor(code/4)}
xb0 CODE0 c0 VDDL VSS sg13g2_buf_1
xb1 CODE1 c1 VDDL VSS sg13g2_buf_1
xb2 CODE2 c2 VDDL VSS sg13g2_buf_1
.ends pins_code

* Low-side code pins, static from the platform through 1 kohm
.subckt pins_ls LS0 LS1 LS2 VDDL VSS ls=0
Vl0 l0 VSS {vdd*(ls - 2*floor(ls/2))}
Vl1 l1 VSS {vdd*(floor(ls/2) - 2*floor(ls/4))}
Vl2 l2 VSS {vdd*floor(ls/4)}
Rl0 l0 LS0 1k
Rl1 l1 LS1 1k
Rl2 l2 LS2 1k
.ends pins_ls

* Ring and shifter enables through kit buffers
.subckt pins_enable RING_EN SHIFT_EN VDDL VSS enable=0
Ven en VSS {vdd*enable}
xb0 RING_EN en VDDL VSS sg13g2_buf_1
xb1 SHIFT_EN en VDDL VSS sg13g2_buf_1
.ends pins_enable
