* rovmep search on transistors
* Every analog block on transistors with the logic in d_cosim, normal mode, 4-pulse
* windows, the bench load twice over with its rings on VOUT, started from 580 mV settled
* at code 7. The run stops just after LOCK rises, or at search_stop of simulated time.
* The post script prints every window's count and decision, and code_mv, the code at which
* the search locks.

.include ../circuits/rovmep_analog.sp
.include board.sp
.include drive.sp
.include logic.sp
.include bench_load.sp

* Supplies
Vvin vin_src 0 {vin}
xrvin vin_src VIN rail
Vvdd vdd_src 0 {vdd}
xrvdd vdd_src VDD rail
Vvddl VDDL 0 {vdd}
Vref ref_src 0 0.6
xref ref_src VREF06 refsrc

* Controller, coil and bench load
xa VIN VDD 0 VREF06 LX VOUT CLK_BUCK CODE0 CODE1 CODE2 LS0 LS1 LS2 RING_EN SHIFT_EN RING_OUT CLK_DIG DEC rovmep_analog
xboard LX VOUT board

* Double the bench load
* Two copies, each with its own ring, double the capacitance and the leakage and keep the
* period: the load bench with two copies reads 2.2394 pJ per copy and cycle at 500 mV
* against 2.2463 at 520, as with one. Code steps and windows take half the simulated time,
* and code 7 still needs a pulse only every other cycle (93 uA against about 160 uA).
* The load's logic supply rises after the operating point, so that its rings start from rest.
Vload_logic load_logic 0 pwl(0 0 20n 0 21.5n {vdd})
xload1 load_logic VOUT 0 bench_load
xload2 load_logic VOUT 0 bench_load

* Logic in normal mode
xlogic CLK_BUCK CLK_DIG RST_N DEC TEST TCODE0 TCODE1 TCODE2 WIN4 SHIFT LS0 LS1 LS2
+ CODE0 CODE1 CODE2 RING_EN SHIFT_EN SDO LOCK WINDOW VDDL 0 rovmep_logic
Cpin_sdo SDO 0 5f
* RING_OUT carries its 20 fF wire inside rovmep_analog; this is the platform's gate input
Cpin_ring RING_OUT 0 5f
Cpin_lock LOCK 0 5f
* LOCK delayed by about 1 us, to end the run just after the lock
Rlate LOCK lock_late 100k
Clate lock_late 0 10p

* Pins: reset released at 2 us
xclk CLK_BUCK VDDL 0 clock_buck
xls LS0 LS1 LS2 VDDL 0 pins_ls ls={ls_track}
Vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd})
Rrst rst_src RST_N 1k
Vtest TEST 0 0
Vtcode0 TCODE0 0 0
Vtcode1 TCODE1 0 0
Vtcode2 TCODE2 0 0
Vwin4 WIN4 0 {vdd}
Vshift SHIFT 0 0

.ic v(VOUT)=0.58

* Set the run length
* A whole search needs several hundred microseconds and hours of CPU time, so CI runs only
* the first 20 us, which end inside the first window, and make search runs it to 1500 us.
.param search_stop=20u
.csparam search_stop={search_stop}

.control
set num_threads=1
* Keep trtol at 7: with an XSPICE device ngspice would lower it to 1 for the whole circuit
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(VOUT) v(CODE0) v(CODE1) v(CODE2) v(LOCK) v(WINDOW) v(RING_OUT) v(lock_late)
stop when v(lock_late) > 0.5
tran 100n $&search_stop 0
let vout = v(VOUT)
let code0 = v(CODE0)
let code1 = v(CODE1)
let code2 = v(CODE2)
let lock = v(LOCK)
let window = v(WINDOW)
let ring = v(RING_OUT)
wrdata search.txt vout code0 code1 code2 lock window ring

rusage time
.endc
.end
