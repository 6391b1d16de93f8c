* rovmep search on transistors
* Every analog block on transistors with the logic in d_cosim, normal mode, 4-pulse
* windows, the bench load with its own ring on VOUT, started from 580 mV settled at code 7.
* The run stops just after LOCK rises; the post script prints code_mv, the code at
* which the search locks, and each decision of the search against the load's energy per
* cycle at the two codes it compared.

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
* The load's logic supply rises after the operating point, so that its ring starts from rest.
Vload_logic load_logic 0 pwl(0 0 20n 0 21.5n {vdd})
xload load_logic VOUT 0 bench_load

* Bench load on its own supply, swept over the codes
* A second bench load with its own ring, wired as in the load bench, run from a source that
* steps from 580 mV down to 440 mV over the first 21.5 us, beside the closed loop. Each step
* holds 11 to 16 ring periods at typical. Its logic supply falls after the sweep, which stops
* its ring for the rest of the run.
Vload_supply load_source 0 pwl(0 0.58 1.5u 0.58 1.51u 0.56 3u 0.56 3.01u 0.54 5u 0.54 5.01u 0.52
+ 7u 0.52 7.01u 0.50 9.5u 0.50 9.51u 0.48 12.5u 0.48 12.51u 0.46 16.5u 0.46 16.51u 0.44)
Rload_supply load_source load_vout 1
Vsweep_logic sweep_logic_source 0 pwl(0 0 20n 0 21.5n {vdd} 21.5u {vdd} 21.5015u 0)
Rsweep_logic sweep_logic_source sweep_logic 2
Xload_sweep sweep_logic load_vout 0 bench_load
.csparam sweep_end=21.5u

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(CODE0) v(CODE1) v(CODE2) v(LOCK) v(WINDOW) v(RING_OUT) v(lock_late)
save v(load_source) v(xload_sweep.clock) i(Vload_supply)
stop when v(lock_late) > 0.5
tran 100n 1500u 0
let vout = v(VOUT)
let code0 = v(CODE0)
let code1 = v(CODE1)
let code2 = v(CODE2)
let lock = v(LOCK)
let window = v(WINDOW)
let ring = v(RING_OUT)
wrdata search.txt vout code0 code1 code2 lock window ring

* Write the load sweep alone, in a plot of its own length
let inside = time le sweep_end
let last = mean(inside) * length(time) - 1
let sweep_time = time[0,$&last]
let sweep_supply = v(load_source)[0,$&last]
let sweep_ring = v(xload_sweep.clock)[0,$&last]
let sweep_current = -i(Vload_supply)[0,$&last]
set run_plot = $curplot
setplot new
let time = {$run_plot}.sweep_time
let supply = {$run_plot}.sweep_supply
let ring = {$run_plot}.sweep_ring
let current = {$run_plot}.sweep_current
setscale time
wrdata search_load.txt supply ring current
.endc
.end
