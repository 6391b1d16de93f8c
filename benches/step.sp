* rovmep closed loop through two code steps
* Closed loop without logic: comparator, DAC, one-shots and stage on the board coil, the
* tracking low-side code, 50 uA sink, VOUT started at 520 mV. The code pins step from code 4
* (520 mV) to code 5 (540 mV) at 8 us and back to code 4 at 22 us; the run ends at 46 us.
* The post script prints the pulse count and how long VOUT takes to come within 12 mV of
* each new code. No row reads them: make sim runs this bench and plots it.

.include ../circuits/rovmep_analog.sp
.include board.sp
.include drive.sp

* Supplies
Vvin vin_src 0 {vin}
xrvin vin_src VIN rail
Vvdd vdd_src 0 {vdd}
xrvdd vdd_src VDD rail
Vvddl VDDL 0 {vdd}
Vref ref_src 0 0.6
xref ref_src VREF06 refsrc

* Controller, coil and load
* 50 uA brings VOUT down 20 mV on 47 nF in 19 us; a pulse brings about 190 pC.
xa VIN VDD 0 VREF06 LX VOUT CLK_BUCK CODE0 CODE1 CODE2 LS0 LS1 LS2 RING_EN SHIFT_EN RING_OUT CLK_DIG DEC rovmep_analog
xboard LX VOUT board
Isink VOUT 0 50u
Cpin_dec DEC 0 5f
Cpin_clkdig CLK_DIG 0 5f

* Step the code pins
* CODE0 steps between codes 4 and 5, between clock edges, through a kit buffer.
Vc0 c0 0 pwl(0 0 8.25u 0 8.252u {vdd} 22.25u {vdd} 22.252u 0)
xb0 CODE0 c0 VDDL 0 sg13g2_buf_1
xb1 CODE1 0 VDDL 0 sg13g2_buf_1
xb2 CODE2 VDDL VDDL 0 sg13g2_buf_1

* Hold the other pins
xclk CLK_BUCK VDDL 0 clock_buck
xls LS0 LS1 LS2 VDDL 0 pins_ls ls={ls_track}
xen RING_EN SHIFT_EN VDDL 0 pins_enable enable=0
Vcode code_ref 0 pwl(0 0.52 8.25u 0.52 8.252u 0.54 22.25u 0.54 22.252u 0.52)
.ic v(VOUT)=0.52

* Aid the operating point, as in the regulation bench
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xa.HSP) v(code_ref)
tran 100n 46u 0
let vout = v(VOUT)
let hsp = v(xa.HSP)
let code = v(code_ref)
wrdata step.txt vout hsp code
rusage time
.endc
.end
