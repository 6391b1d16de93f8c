* Low-side one-shot replay bench
* The one-shot pair fires the power stage into the board coil once a microsecond,
* as the closed loop does, with VOUT held at the code and the tracking low-side code.
.include board.sp
.include drive.sp

.param code=7 pulses=125
.param vcode={0.44 + 0.02*code}
.param tstop={(pulses + 0.2)*1u}
.csparam tstop={(pulses + 0.2)*1u}
.csparam pulses={pulses}
.csparam vdd_value={vdd}

* Supplies
vvin vin_src 0 {vin}
xrvin vin_src vin_pin rail
vvdd vdd_src 0 {vdd}
xrvdd vdd_src vdd_pin rail rsrc=2
vlogic logic 0 {vdd}

* Trigger as the comparator's FIRE, 1 us apart
* Repeating PWL for exact edge breakpoints, as the clock_buck part
vtrig trig_src 0 pwl(0 0 0.25u 0 0.5u 0 0.5015u {vdd} 0.8015u {vdd} 0.803u 0 1.25u 0) r=0.25u
rtrig trig_src trig_a 1k
xbtrig trig trig_a logic 0 sg13g2_buf_1
ctrig trig 0 8f

* Low-side code pins
xls ls0 ls1 ls2 logic 0 pins_ls ls={ls_track}

* Blocks under test
xhs trig hsp vdd_pin 0 oneshot_hs
xos hson ls0 ls1 ls2 lsp vdd_pin 0 oneshot_ls
xps hsp lsp hson lx vout vin_pin vdd_pin 0 power_stage
chsp hsp 0 10f
clsp lsp 0 8f
xboard lx vout board

* Output held at the code, 20 uA load
vhold hold 0 {vcode}
rhold hold vout 5
isink vout 0 20u
.ic v(vout)={vcode}

.save v(hsp) v(lsp)

.control
set num_threads=1
tran 100n $&tstop 0
let vhalf = $&vdd_value / 2
let tend = time[length(time) - 1]
let stops = 0
if tend < $&tstop * 0.999
  let stops = 1
end
meas tran lsp_last when v(lsp)=vhalf rise=last
let pulses_run = floor((lsp_last - 0.5u) / 1u + 1.5)
echo "stops = $&stops"
echo "pulses_run = $&pulses_run"
let stop_time_us = tend * 1e6
echo "stop_time_us = $&stop_time_us"
.endc
.end
