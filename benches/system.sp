* rovmep whole circuit in test mode
* Every analog block on transistors with the logic in d_cosim, from an empty output:
* test mode, code 4 (520 mV), 4-pulse windows, 50 uA load; the tester reads the count.
* The run stops once the tester is done; the post script prints startup_us,
* vout_error_mv and count_error.

.include ../circuits/rovmep_analog.sp
.include board.sp
.include drive.sp
.include logic.sp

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
Isink VOUT 0 50u

* Logic and tester
xlogic CLK_BUCK CLK_DIG RST_N DEC TEST TCODE0 TCODE1 TCODE2 WIN4 LS0 LS1 LS2
+ CODE0 CODE1 CODE2 RING_EN SHIFT_EN SDO LOCK WINDOW SHIFT DONE VDDL 0 rovmep_logic_tester
Cpin_sdo SDO 0 5f
* RING_OUT carries its 20 fF wire inside rovmep_analog; this is the platform's gate input
Cpin_ring RING_OUT 0 5f
Cpin_lock LOCK 0 5f
Cpin_done DONE 0 5f

* Pins: reset released at 2 us, test mode at code 4 with 4-pulse windows
xclk CLK_BUCK VDDL 0 clock_buck
xls LS0 LS1 LS2 VDDL 0 pins_ls ls={ls_track}
Vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd})
Rrst rst_src RST_N 1k
Vtest TEST 0 {vdd}
Vtcode0 TCODE0 0 0
Vtcode1 TCODE1 0 0
Vtcode2 TCODE2 0 {vdd}
Vwin4 WIN4 0 {vdd}

.ic v(VOUT)=0

.control
set num_threads=1
* Keep trtol at 7: with an XSPICE device ngspice would lower it to 1 for the whole circuit
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(VOUT) v(CLK_BUCK) v(SHIFT) v(SDO) v(LOCK) v(WINDOW) v(RING_OUT) v(DONE)
* The run ends once the tester has read the count
stop when v(DONE) > 0.5
tran 100n 250u 0
let vout = v(VOUT)
let clk = v(CLK_BUCK)
let shift = v(SHIFT)
let sdo = v(SDO)
let lock = v(LOCK)
let window = v(WINDOW)
let ring = v(RING_OUT)
wrdata system.txt vout clk shift sdo lock window ring
rusage time
.endc
.end
