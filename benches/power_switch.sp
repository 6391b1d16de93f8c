* Core power switch bench
* Turns the switch on into the core's supply capacitance and measures the wake time and the
* dip at the VDD pin, then draws a 1 mA step from the core supply and measures the drop
* across the switch.
.include board.sp

* VDD through the board rail, as the logic sees it
vvdd vdd_src 0 {vdd}
xrvdd vdd_src vdd_pin rail rsrc=2
vlogic logic 0 {vdd}

* OFF from a kit inverter, on at 100 ns
voff off_src 0 pwl(0 0 100n 0 101n {vdd})
roff off_src off_in 1k
xboff off off_in logic 0 sg13g2_inv_1

* Core load
* 6.2 pF is the supply capacitance of the whole synthesised logic at typical (charge drawn
* by a 10 ns ramp of its supply), so it bounds the core's own. The resistor leaks 12 uA at
* 1.2 V, about the core's mean current while a window is counted at fast.
xswitch off vdd_pin vdd_core 0 rovmep_power_switch
ccore vdd_core 0 6.2p
rcore vdd_core 0 100k

* 1 mA step from 2 us
iload vdd_core 0 pwl(0 0 2u 0 2.01u 1m)

.csparam off_half = {vdd/2}
.csparam core_high = {0.95*vdd}
.csparam vdd = {vdd}

.control
set num_threads=1
save v(vdd_core) v(off) v(vdd_pin)
tran 0.1n 3u
meas tran off_fall when v(off)=$&off_half fall=1
meas tran core_up when v(vdd_core)=$&core_high rise=1
meas tran pin_low min v(vdd_pin) from=100n to=1u
meas tran core_before find v(vdd_core) at=1.9u
meas tran core_loaded find v(vdd_core) at=2.9u
meas tran pin_loaded find v(vdd_pin) at=2.9u
let wake_ns = 1e9*(core_up - off_fall)
let vdd_dip_mv = 1000*(vdd - pin_low)
let drop_mv = 1000*(pin_loaded - core_loaded)
let resistance_ohm = (pin_loaded - core_loaded)/(1m + core_loaded/100k)
print wake_ns vdd_dip_mv drop_mv resistance_ohm
.endc
.end
