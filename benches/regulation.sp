* rovmep regulation: mean VOUT against the code, 20 uA sink
* Closed loop without logic: comparator, DAC, one-shots and stage on the board coil,
* the code held on the pins, the tracking low-side code, VOUT started at the code.
* The run ends after the fifth HS pulse. The post script prints vout_error_mv, the mean
* of VOUT minus the code over whole pulse periods from the second HS pulse to the fifth.

.include ../circuits/rovmep_analog.sp
.include board.sp
.include drive.sp

.param code=4
.param vcode={0.44 + 0.02*code}
.csparam hsp_half={vdd/2}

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

* Operating point aid
* At slow, 0 C, the operating point with VOUT held failed in gmin and source stepping
* once the drawn cells were extracted, and the fallback started VOUT at 0 V. A 1 Tohm shunt
* on every node (1 pA at 1 V) lets gmin stepping converge. It is a workaround, not a cure
* (doc/failures/operating-point-silent-failure.md).
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xa.HSP) v(vcode_ref)

* Run until HSP falls after its fifth pulse
* Each breakpoint waits for the next HSP edge. A run that reaches 200 us holds too few
* pulses, and the post script says so. After a transient that stopped on its own,
* resume would start a new run, so the loop ends when HSP is not at the awaited edge.
let last_pulse = 5
let pulses = 0
let rising = 1
stop when v(xa.HSP) gt $&hsp_half
tran 100n 200u 0
set run_plot = $curplot
repeat 12
  strcmp restarted $curplot $run_plot
  if $restarted ne 0
    break
  end
  if time[length(time) - 1] ge 200u - 1n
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
    if pulses ge last_pulse
      break
    end
    let rising = 1
    stop when v(xa.HSP) gt $&hsp_half
  end
  resume
end
delete all
setplot $run_plot

let vout = v(VOUT)
let hsp = v(xa.HSP)
let vcode = v(vcode_ref)
wrdata regulation.txt vout hsp vcode
.endc
.end
