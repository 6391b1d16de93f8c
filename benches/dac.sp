* DAC bench
* Measures the switch-tree resistance at code 7, the VREF error at codes 0 and 7, and the VREF error
* when a window may first open after a code step, with the comparator on VREF.
* The tree is measured with the comparator clocked; the levels are measured with its clock held low,
* because the tap capacitors take tens of microseconds to settle from the operating point.
.include board.sp
.param code=7 next=7 sink=0 clocked=1
.param step_time=5.6u
.func bit(value, place) {floor(value/2**place) - 2*floor(value/2**(place + 1))}
.func level(value) {0.44 + 0.02*value}
.csparam vdd_value={vdd}

* Supplies
vsupply supply 0 {vdd}
xrail supply vdd_pin rail
vlogic logic 0 {vdd}
vplatform platform 0 0.6
xreference platform vref06 refsrc

* Code bits through kit buffers
* The code changes from code to next at step_time, on a falling clock edge as the logic does.
vbit0 bit0 0 pwl(0 {vdd*bit(code, 0)} {step_time} {vdd*bit(code, 0)} {step_time + 1n} {vdd*bit(next, 0)})
vbit1 bit1 0 pwl(0 {vdd*bit(code, 1)} {step_time} {vdd*bit(code, 1)} {step_time + 1n} {vdd*bit(next, 1)})
vbit2 bit2 0 pwl(0 {vdd*bit(code, 2)} {step_time} {vdd*bit(code, 2)} {step_time + 1n} {vdd*bit(next, 2)})
xbuffer0 code0 bit0 logic 0 sg13g2_buf_1
xbuffer1 code1 bit1 logic 0 sg13g2_buf_1
xbuffer2 code2 bit2 logic 0 sg13g2_buf_1

* Test sink of about 20 nA through 10 Mohm
vsink sink_node 0 pwl(0 {level(code) - 0.2*sink} {step_time} {level(code) - 0.2*sink} {step_time + 1n} {level(next) - 0.2*sink})
rsink vref sink_node 10Meg

* DAC with the comparator on VREF
* VOUT follows the code through 100 ohm into 47 nF.
xdac vref06 code0 code1 code2 vref vdd_pin 0 dac
* Repeating PWL for exact edge breakpoints, as the clock_buck part
vclock clock_source 0 pwl(0 0 0.1u 0 0.1015u {vdd*clocked} 0.6u {vdd*clocked} 0.6015u 0 0.85u 0 1.1u 0 1.1015u {vdd*clocked} 1.6u {vdd*clocked} 1.6015u 0 1.85u 0) r=0.85u
xclock clk clock_source logic 0 sg13g2_buf_1
vout_source out_source 0 pwl(0 {level(code)} {step_time} {level(code)} {step_time + 1n} {level(next)})
rout out_source inn 100
cout inn 0 47n
xcomparator clk vref inn fire dec vdd_pin 0 comparator
cfire fire 0 10f
xlogic_input dec_n dec logic 0 sg13g2_inv_1

* Window opening after a step
* A window may open once the comparator has returned one no-fire decision at the new code and
* 4 more pulses have followed. The earliest case is a no-fire at the first decision after the
* step, a pulse at the next decision, and three more pulses one bench-load interval apart.
* The interval is about 3 us at 580 mV and 7 us at 500 mV: the bench load draws 26.9 and 11.4 uW
* there, and a pulse at 1.8 V delivers about 75 pJ. VOUT's own climb or fall after the step can
* only delay the window. VREF is read just before the rising clock edge of the window's first
* decision, 2.5 us plus three intervals after the step.
.csparam open_up={step_time + 2.5u + 3*3u - 2n}
.csparam open_down={step_time + 2.5u + 3*7u - 2n}

.control
set num_threads=1
save v(vref) v(xdac.tap29) v(xdac.tap22) v(sink_node)

* Code 7 without and with the sink, comparator clocked
alterparam code=7
alterparam next=7
alterparam sink=0
alterparam clocked=1
reset
tran 5n 3.1u 0 50n
let drop = v(xdac.tap29) - v(vref)
let sink_drop = v(vref) - v(sink_node)
meas tran drop_open avg drop from=1.05u to=3.05u
meas tran sink_open avg sink_drop from=1.05u to=3.05u
meas tran vref_max max v(vref) from=1.05u to=3.05u
meas tran vref_min min v(vref) from=1.05u to=3.05u
let ripple_mv = (vref_max - vref_min) * 1000
set ripple_text = "$&ripple_mv"
set drop_open_text = "$&drop_open"
set sink_open_text = "$&sink_open"
destroy all

alterparam sink=1
reset
tran 5n 3.1u 0 50n
let drop = v(xdac.tap29) - v(vref)
let sink_drop = v(vref) - v(sink_node)
meas tran drop_loaded avg drop from=1.05u to=3.05u
meas tran sink_loaded avg sink_drop from=1.05u to=3.05u
let tree_kohm = (drop_loaded - $drop_open_text) / ((sink_loaded - $sink_open_text) / 10Meg) / 1000
set tree_text = "$&tree_kohm"
destroy all

* Levels at codes 7 and 0, clock held low
alterparam sink=0
alterparam clocked=0
reset
tran 5n 0.5u 0 50n
meas tran vref_7 avg v(vref) from=0.1u to=0.5u
let error_7 = (vref_7 - 0.58) * 1000
set error_7_text = "$&error_7"
destroy all

alterparam code=0
alterparam next=0
reset
tran 5n 0.5u 0 50n
meas tran vref_0 avg v(vref) from=0.1u to=0.5u
let error_0 = (vref_0 - 0.44) * 1000
let error_7 = $error_7_text
if abs(error_0) > abs(error_7)
  let vref_error_mv = error_0
else
  let vref_error_mv = error_7
end
set error_0_text = "$&error_0"
set vref_error_text = "$&vref_error_mv"
destroy all

* VREF when a window may first open, code 3 to 7 and code 7 to 3, clock running
alterparam clocked=1
alterparam code=3
alterparam next=7
reset
let stop = open_up + 0.1u
tran 5n $&stop 0 50n
meas tran vref_up find v(vref) at=$&open_up
let step_up = (vref_up - 0.58) * 1000
set step_up_text = "$&step_up"
destroy all

alterparam code=7
alterparam next=3
reset
let stop = open_down + 0.1u
tran 5n $&stop 0 50n
meas tran vref_down find v(vref) at=$&open_down
let step_down = (vref_down - 0.50) * 1000

echo tree_kohm = $tree_text
echo vref_error_mv = $vref_error_text
echo vref_error_code0_mv = $error_0_text
echo vref_error_code7_mv = $error_7_text
echo vref_ripple_mv = $ripple_text
echo vref_step_up_mv = $step_up_text
echo vref_step_down_mv = $&step_down
.endc
.end
