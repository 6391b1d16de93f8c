* rovmep quiescent power, ring idle, no load
* Controller supplies (VIN, VDD, VREF06) over whole clock cycles with no pulse, then a
* code step up by one that fires a few pulses, for the refresh term: VOUT leakage times
* the input energy per delivered charge of those pulses. The logic buffers are left out.
* The post script prints p_static_nw, p_refresh_nw and power_nw.

.include ../circuits/rovmep_analog.sp
.include board.sp
.include drive.sp

* Supplies, each metered at the pin
Vvin vin_src 0 {vin}
xrvin vin_src VIN_RAIL rail
Vmvin VIN_RAIL VIN 0
Vvdd vdd_src 0 {vdd}
xrvdd vdd_src VDD_RAIL rail
Vmvdd VDD_RAIL VDD 0
Vvddl VDDL 0 {vdd}
Vref ref_src 0 0.6
xref ref_src VREF_RAIL refsrc
Vmref VREF_RAIL VREF06 0

* Controller and coil, VOUT pin metered, no load
xa VIN VDD 0 VREF06 LX VOUT_IP CLK_BUCK CODE0 CODE1 CODE2 LS0 LS1 LS2 RING_EN SHIFT_EN RING_OUT CLK_DIG DEC rovmep_analog
Vmvout VOUT VOUT_IP 0
xboard LX VOUT board
Cpin_dec DEC 0 5f
Cpin_clkdig CLK_DIG 0 5f

* Pins: code 4, stepped to 5 at 30 us
xclk CLK_BUCK VDDL 0 clock_buck
Vc0 c0 0 pwl(0 0 30.1u 0 30.102u {vdd})
xb0 CODE0 c0 VDDL 0 sg13g2_buf_1
Vc1 c1 0 0
xb1 CODE1 c1 VDDL 0 sg13g2_buf_1
Vc2 c2 0 {vdd}
xb2 CODE2 c2 VDDL 0 sg13g2_buf_1
xls LS0 LS1 LS2 VDDL 0 pins_ls ls={ls_track}
xen RING_EN SHIFT_EN VDDL 0 pins_enable enable=0

.ic v(VOUT)=0.524

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(CLK_BUCK) v(xa.HSP) v(VIN) v(VDD) v(VREF06) i(Vmvin) i(Vmvdd) i(Vmref) i(Vmvout) i(v.xboard.vcoil)
tran 100n 50u 0
let clk = v(CLK_BUCK)
let hsp = v(xa.HSP)
let pin = v(VIN)*i(Vmvin) + v(VDD)*i(Vmvdd) + v(VREF06)*i(Vmref)
let ileak = i(Vmvout) - i(v.xboard.vcoil)
let icoil = i(v.xboard.vcoil)
wrdata quiescent.txt clk hsp pin ileak icoil
.endc
.end
