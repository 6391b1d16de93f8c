* DAC bench
* Measures the switch-tree resistance at code 7 and the VREF error at codes 0 and 7, with the comparator on VREF.
* The tree is measured with the comparator clocked; the levels are measured with its clock held low,
* because the tap capacitors take tens of microseconds to settle from the operating point.
.include board.sp
.param code=7 sink=0 clocked=1
.param level={0.44 + 0.02*code}
.csparam vdd_value={vdd}

* Supplies
vsupply supply 0 {vdd}
xrail supply vdd_pin rail
vlogic logic 0 {vdd}
vplatform platform 0 0.6
xreference platform vref06 refsrc

* Code bits through kit buffers
vbit0 bit0 0 {vdd*(code - 2*floor(code/2))}
vbit1 bit1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbit2 bit2 0 {vdd*floor(code/4)}
xbuffer0 code0 bit0 logic 0 sg13g2_buf_1
xbuffer1 code1 bit1 logic 0 sg13g2_buf_1
xbuffer2 code2 bit2 logic 0 sg13g2_buf_1

* Test sink of about 20 nA through 10 Mohm
vsink sink_node 0 {level - 0.2*sink}
rsink vref sink_node 10Meg

* DAC with the comparator on VREF
xdac vref06 code0 code1 code2 vref vdd_pin 0 dac
vclock clock_source 0 pulse(0 {vdd*clocked} 100n 1.5n 1.5n 498.5n 1u)
xclock clk clock_source logic 0 sg13g2_buf_1
vout_source out_source 0 {level}
rout out_source inn 100
cout inn 0 47n
xcomparator clk vref inn fire dec vdd_pin 0 comparator
cfire fire 0 10f
xlogic_input dec_n dec logic 0 sg13g2_inv_1

.control
set num_threads=1
save v(vref) v(xdac.tap29) v(xdac.tap22) v(sink_node)

* Code 7 without and with the sink, comparator clocked
alterparam code=7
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
echo tree_kohm = $tree_text
echo vref_error_mv = $&vref_error_mv
echo vref_error_code0_mv = $&error_0
echo vref_error_code7_mv = $error_7_text
echo vref_ripple_mv = $ripple_text
.endc
.end
