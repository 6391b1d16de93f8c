* Power stage power-up bench
* Measures the highest V_OUT while VDD ramps up and down with VIN present
* and the high-side and low-side commands held low by logic gates on VDD.
.include board.sp

* VIN present throughout
vvin vin_src 0 {vin}
xrvin vin_src vin_pin rail

* VDD ramp, 20 us up, 10 us on, 20 us down
vvdd vdd_src 0 pwl(0 0 5u 0 25u {vdd} 35u {vdd} 55u 0 60u 0)
rvdd vdd_src vdd_pin 2
cvdd vdd_pin 0 100n

* Commands from low logic gates on the same VDD
vlow low 0 0
xbhs hsp low vdd_pin 0 sg13g2_buf_1
xbls lsp low vdd_pin 0 sg13g2_buf_1

* Stage into the board coil and an empty output capacitor
xps hsp lsp hson lx vout vin_pin vdd_pin 0 power_stage
xboard lx vout board
.ic v(vout)=0
* Start from rest with the level shifter in its high-side-on state
.ic v(xps.shift_a)=0 v(xps.shift_b)={vin} v(vin_pin)={vin}

.save v(vout) v(lx) v(vdd_pin)

.control
set num_threads=1
tran 10n 60u 0 50n uic
* Skip the first steps, where the start from rest rings the mounting
* inductance of the output capacitor.
meas tran vout_max max v(vout) from=10n to=60u
let vout_max_mv = vout_max * 1000
echo "vout_max_mv = $&vout_max_mv"
.endc
.end
