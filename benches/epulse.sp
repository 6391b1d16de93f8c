* Energy per pulse bench
* Measures the energy per pulse into VOUT at each of the eight codes and the
* largest step between adjacent codes. The deck records the high-side
* command, the coil current and the power into VOUT, and rovmep.epulse
* integrates them.
.include board.sp

* Tighter relative tolerance for the one-shot timing
* The energy goes as T_HS squared. With reltol=1e-3 the energies scattered
* by about 1 % from code to code, and one run stopped with a timestep
* failure at the high-side turn-off.
.option reltol=1e-4

* Tracking low-side code of the vin in force
.param lsn = {max(0, min(7, floor(2*(vin-0.58)/0.58 - 3)))}
.param ls0 = {lsn - 2*floor(lsn/2)}
.param ls1 = {floor(lsn/2) - 2*floor(lsn/4)}
.param ls2 = {floor(lsn/4)}

* Supplies
vvin vin_src 0 {vin}
xrvin vin_src vin_pin rail
vvdd vdd_src 0 {vdd}
xrvdd vdd_src vdd_pin rail rsrc=2
* separate bench logic supply
vlogic logic 0 {vdd}

* Trigger, three pulses 1 us apart
vtrig trig_src 0 pulse(0 {vdd} 100n 1.5n 1.5n 400n 1u 3)
rtrig trig_src trig_a 1k
xbtrig trig trig_a logic 0 sg13g2_buf_1

* Low-side code pins
vcode0 code0_src 0 {ls0*vdd}
vcode1 code1_src 0 {ls1*vdd}
vcode2 code2_src 0 {ls2*vdd}
xbcode0 ls0 code0_src logic 0 sg13g2_buf_1
xbcode1 ls1 code1_src logic 0 sg13g2_buf_1
xbcode2 ls2 code2_src logic 0 sg13g2_buf_1

* Blocks under test
xhs trig hsp vdd_pin 0 oneshot_hs
xls hson ls0 ls1 ls2 lsp vdd_pin 0 oneshot_ls
xps hsp lsp hson lx vout vin_pin vdd_pin 0 power_stage
xboard lx vout board

* Output held at the code voltage, 20 uA load
* 5 ohm into 47 nF settles well within the 1 us between pulses.
vhold hold 0 0.44
rhold hold vout 5
isink vout 0 20u

.save v(vout) v(hsp) i(v.xboard.vcoil)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set ext = ".txt"

* Run each code from its own operating point
foreach k 0 1 2 3 4 5 6 7
  let vcode = 0.44 + 0.02 * $k
  alter vhold dc = $&vcode
  tran 50p 2.6u 0 1n
  let icoil = i(v.xboard.vcoil)
  let pout = v(vout) * icoil
  wrdata epulse_code$k$ext hsp pout icoil
  destroy all
end
.endc
.end
