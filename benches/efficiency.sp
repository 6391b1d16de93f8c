* rovmep efficiency at 10 uW, 0.50 V out
* Closed loop at code 3 with a 20 uA sink, each low-side code from 1 to 4 in turn.
* Writes the supply and load power and the output capacitance per code; the post script
* takes each over a window from one HS pulse to the Nth and prints efficiency_pct for the
* best low-side code.

.include ../circuits/rovmep_analog.sp
.include board.sp
.include drive.sp

.param ls_eff=1
.csparam hsp_half={vdd/2}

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

  * Run until HSP falls after its 9th pulse, the last that the window needs
  * Each breakpoint waits for the next HSP edge. A run that reaches 300 us holds too few
  * pulses, and the post script says so. After a transient that stopped on its own,
  * resume would start a new run, so the loop ends when HSP is not at the awaited edge.
  let pulses = 0
  let rising = 1
  stop when v(xa.HSP) gt $&hsp_half
  tran 100n 300u 0
  set run_plot = $curplot
  repeat 24
    strcmp restarted $curplot $run_plot
    if $restarted ne 0
      break
    end
    if time[length(time) - 1] ge 300u - 1n
      break
    end
    let high = v(xa.HSP)[length(time) - 1] gt hsp_half
    if high ne rising
      break
    end
    delete all
    if rising
      let pulses = pulses + 1
      let rising = 0
      stop when v(xa.HSP) lt $&hsp_half
    else
      if pulses ge 9
        break
      end
      let rising = 1
      stop when v(xa.HSP) gt $&hsp_half
    end
    resume
  end
  delete all
  setplot $run_plot

  * Write the waves with the board's output capacitance
  let hsp = v(xa.HSP)
  let pin = v(VIN)*i(Vmvin) + v(VDD)*i(Vmvdd) + v(VREF06)*i(Vmref)
  let pout = v(VOUT)*20u
  let vout = v(VOUT)
  let cout = 0*time + @c.xboard.cout[capacitance]
  wrdata efficiency_ls{$ls}.txt hsp pin pout vout cout
  destroy all
end
.endc
.end
