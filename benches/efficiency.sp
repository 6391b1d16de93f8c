* rovmep efficiency at 10 uW, 0.50 V out
* Closed loop at code 3 with a 20 uA sink, each low-side code from 1 to 4 in turn.
* Writes the supply and load power per code; the post script takes each over a window
* from one HS pulse to the Nth and prints efficiency_pct for the best low-side code.

.include ../circuits/rovmep_analog.sp
.include board.sp
.include drive.sp

.param ls_eff=1

* Pulse energy needs the tighter tolerance of the stage benches
.option reltol=1e-4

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

* Controller, coil and load
xa VIN VDD 0 VREF06 LX VOUT CLK_BUCK CODE0 CODE1 CODE2 LS0 LS1 LS2 RING_EN SHIFT_EN RING_OUT CLK_DIG DEC rovmep_analog
xboard LX VOUT board
Isink VOUT 0 20u
Cpin_dec DEC 0 5f
Cpin_clkdig CLK_DIG 0 5f

* Pins
xclk CLK_BUCK VDDL 0 clock_buck
xcode CODE0 CODE1 CODE2 VDDL 0 pins_code code=3
xls LS0 LS1 LS2 VDDL 0 pins_ls ls={ls_eff}
xen RING_EN SHIFT_EN VDDL 0 pins_enable enable=0

.ic v(VOUT)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xa.HSP) v(VIN) v(VDD) v(VREF06) i(Vmvin) i(Vmvdd) i(Vmref)
foreach ls 1 2 3 4
  alterparam ls_eff=$ls
  reset
  tran 100n 80u 0 10n
  let hsp = v(xa.HSP)
  let pin = v(VIN)*i(Vmvin) + v(VDD)*i(Vmvdd) + v(VREF06)*i(Vmref)
  let pout = v(VOUT)*20u
  wrdata efficiency_ls{$ls}.txt hsp pin pout
  destroy all
end
.endc
.end
