* High-side one-shot cell bench
.include ../circuits/oneshot_ls.sp
.include ../circuits/power_stage.sp
.include board.sp

* Tracking low-side code of the corner's vin
.param lsn = {max(0, min(7, floor(2*(vin-0.58)/0.58 - 3)))}
.param ls0 = {lsn - 2*floor(lsn/2)}
.param ls1 = {floor(lsn/2) - 2*floor(lsn/4)}
.param ls2 = {floor(lsn/4)}

* Supplies
vvin vin_src 0 {vin}
xrvin vin_src vin_pin rail
vvdd vdd_src 0 {vdd}
xrvdd vdd_src vdd_pin rail rsrc=2
vlogic logic 0 {vdd}

* FIRE from a kit buffer, one 400 ns command
vfire fire_src 0 pwl(0 0 100n 0 101.5n {vdd} 500n {vdd} 501.5n 0)
rfire fire_src fire_a 1k
xbfire fire fire_a logic 0 sg13g2_buf_1

* Low-side code pins
vcode0 code0_src 0 {ls0*vdd}
vcode1 code1_src 0 {ls1*vdd}
vcode2 code2_src 0 {ls2*vdd}
xbcode0 ls0 code0_src logic 0 sg13g2_buf_1
xbcode1 ls1 code1_src logic 0 sg13g2_buf_1
xbcode2 ls2 code2_src logic 0 sg13g2_buf_1

* Cell under test and its loads in the loop
xhs fire hsp vdd_pin 0 oneshot_hs
xls hson ls0 ls1 ls2 lsp vdd_pin 0 oneshot_ls
xps hsp lsp hson lx vout vin_pin vdd_pin 0 power_stage
xboard lx vout board

* Wires between the blocks, as estimated in rovmep_analog
cwfire fire 0 8f
cwhsp hsp 0 10f

* Output held near 0.50 V
.ic v(vout)=0.5
isink vout 0 20u
vhold hold 0 0.5
rhold hold vout 100

.save v(fire) v(hsp) v(vdd_pin)

.control
set num_threads=1
tran 50p 400n 0 0.5n

* HSP width from the FIRE edge
let vhalf = v(vdd_pin)[0] / 2
meas tran tfire when v(fire)=vhalf rise=1
meas tran ton when v(hsp)=vhalf rise=1
meas tran toff when v(hsp)=vhalf fall=1
let hsp_width_ns = (toff - ton) * 1e9
let hsp_delay_ns = (ton - tfire) * 1e9
echo "hsp_width_ns = $&hsp_width_ns"
echo "hsp_delay_ns = $&hsp_delay_ns"
.endc
.end
