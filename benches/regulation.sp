* rovmep regulation: mean VOUT against the code, 20 uA sink
* Closed loop without logic: comparator, DAC, one-shots and stage on the board coil,
* the code held on the pins, the tracking low-side code, VOUT started at the code.
* The post script prints vout_error_mv, the mean of VOUT minus the code over whole
* pulse periods from the second HS pulse to the last.

.include ../circuits/rovmep_analog.sp
.include board.sp
.include drive.sp

.param code=4
.param vcode={0.44 + 0.02*code}

* Supplies
Vvin vin_src 0 {vin}
xrvin vin_src VIN rail
Vvdd vdd_src 0 {vdd}
xrvdd vdd_src VDD rail
Vvddl VDDL 0 {vdd}
Vref ref_src 0 0.6
xref ref_src VREF06 refsrc

* Controller, coil and load
xa VIN VDD 0 VREF06 LX VOUT CLK_BUCK CODE0 CODE1 CODE2 LS0 LS1 LS2 RING_EN SHIFT_EN RING_OUT CLK_DIG DEC rovmep_analog
xboard LX VOUT board
Isink VOUT 0 20u
Cpin_dec DEC 0 5f
Cpin_clkdig CLK_DIG 0 5f

* Pins
xclk CLK_BUCK VDDL 0 clock_buck
xcode CODE0 CODE1 CODE2 VDDL 0 pins_code code={code}
xls LS0 LS1 LS2 VDDL 0 pins_ls ls={ls_track}
xen RING_EN SHIFT_EN VDDL 0 pins_enable enable=0

Vvcode vcode_ref 0 {vcode}
.ic v(VOUT)={vcode}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xa.HSP) v(vcode_ref)
tran 100n 90u 0
let vout = v(VOUT)
let hsp = v(xa.HSP)
let vcode = v(vcode_ref)
wrdata regulation.txt vout hsp vcode
.endc
.end
