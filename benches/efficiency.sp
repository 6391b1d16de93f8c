* rovmep efficiency at 10 uW, 0.50 V out
* Closed loop at code 3 with a 20 uA sink, low-side codes 2 and 3 in turn in one run.
* Writes both switch commands, the supply and load power, the output capacitance and the
* low-side pins; the post script takes a window of 4 whole pulse periods for each
* low-side code and prints efficiency_pct for the best of them.
* The input power is VIN, VDD and VREF06 metered at their sources here, plus the power of
* rovmep_ctrl on VDD at this corner, which the post script adds over the same window:
* - leakage: ngspice operating points of the Yosys netlist on the kit's cell transistors
*   and the core switch, with this run's models, supply and temperature, in the states of
*   an Icarus run of that netlist (locked, and late in a search);
* - dynamic: OpenSTA report_power at the activity of that run, on the kit Liberty at this
*   corner's supply, with a pulse as often as in this run's window;
* - the search's share, spread over the repeat interval of 2^16 pulses that follows it.

.include ../circuits/rovmep_analog.sp
.include board.sp
.include drive.sp

.param ls_start=2
.csparam hsp_half={vdd/2}
.csparam vdd_level={vdd}
.csparam ls_first={ls_start}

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
xen RING_EN SHIFT_EN VDDL 0 pins_enable enable=0

* Low-side code pins through 1 kohm
* The control section steps them with 2 ns edges between windows, so each is a pulse
* source whose levels it can alter.
Vls0 ls0_src 0 pulse({vdd*(ls_start - 2*floor(ls_start/2))} {vdd*(ls_start - 2*floor(ls_start/2))} 0 2n 2n 1 2)
Vls1 ls1_src 0 pulse({vdd*(floor(ls_start/2) - 2*floor(ls_start/4))} {vdd*(floor(ls_start/2) - 2*floor(ls_start/4))} 0 2n 2n 1 2)
Vls2 ls2_src 0 pulse({vdd*floor(ls_start/4)} {vdd*floor(ls_start/4)} 0 2n 2n 1 2)
Rls0 ls0_src LS0 1k
Rls1 ls1_src LS1 1k
Rls2 ls2_src LS2 1k

.ic v(VOUT)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xa.HSP) v(xa.LSP) v(VIN) v(VDD) v(VREF06) v(LS0) v(LS1) v(LS2) i(Vmvin) i(Vmvdd) i(Vmref)

* Pulse plan
* Two lead-in pulses, then 4 window pulses for each low-side code. The code steps 300 ns
* after HSP falls on the last pulse of a window, once the low side is off, and the run
* ends as HSP falls on the pulse that closes the last window. The first code of the
* list must be ls_start.
* Codes 2 and 3 (2.5 and 3 T_HS) bracket the ideal low-side time of 2.6 T_HS, and the
* figure is the best of the codes run, so a shorter list can only read low.
set ls_codes = ( 2 3 )
let lead_in = 2
let window = 4
let code_count = 0
foreach code_entry $ls_codes
  let code_count = code_count + 1
end
let last_pulse = lead_in + window*code_count + 1
let code_index = 1
let code = ls_first
let high2 = code ge 4
let high1 = (code - 4*high2) ge 2
let old0 = vdd_level*(code - 4*high2 - 2*high1)
let old1 = vdd_level*high1
let old2 = vdd_level*high2

* Run from HSP edge to HSP edge
* Each breakpoint waits for the next HSP edge. A run that reaches 400 us holds too few
* pulses, and the post script says so. After a transient that stopped on its own,
* resume would start a new run, so the loop ends when HSP is not at the awaited edge.
let pulses = 0
let rising = 1
stop when v(xa.HSP) gt $&hsp_half
tran 100n 400u 0
set run_plot = $curplot
repeat 40
  strcmp restarted $curplot $run_plot
  if $restarted ne 0
    break
  end
  if time[length(time) - 1] ge 400u - 1n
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
    if pulses eq lead_in + window*code_index
      if code_index lt code_count
        * Step the low-side pins to the next code
        let code_index = code_index + 1
        let entry = 0
        foreach code_entry $ls_codes
          let entry = entry + 1
          if entry eq code_index
            let code = $code_entry
          end
        end
        let high2 = code ge 4
        let high1 = (code - 4*high2) ge 2
        let new0 = vdd_level*(code - 4*high2 - 2*high1)
        let new1 = vdd_level*high1
        let new2 = vdd_level*high2
        let step_at = time[length(time) - 1] + 300n
        alter @vls0[pulse] = [ $&old0 $&new0 $&step_at 2n 2n 1 2 ]
        alter @vls1[pulse] = [ $&old1 $&new1 $&step_at 2n 2n 1 2 ]
        alter @vls2[pulse] = [ $&old2 $&new2 $&step_at 2n 2n 1 2 ]
        let old0 = new0
        let old1 = new1
        let old2 = new2
      end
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
let lsp = v(xa.LSP)
let pin = v(VIN)*i(Vmvin) + v(VDD)*i(Vmvdd) + v(VREF06)*i(Vmref)
let pout = v(VOUT)*20u
let vout = v(VOUT)
let cout = 0*time + @c.xboard.cout[capacitance]
let ls0 = v(LS0)
let ls1 = v(LS1)
let ls2 = v(LS2)
let vdd_pin = v(VDD)
wrdata efficiency.txt hsp lsp pin pout vout cout ls0 ls1 ls2 vdd_pin
.endc
.end
