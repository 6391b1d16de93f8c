* Power stage bench
* Measures the effective high-side on-time, the body-diode times, LX at the
* low-side turn-on, the coil current at the next high-side turn-on and the
* energy per pulse of oneshot_hs, oneshot_ls and power_stage firing into the
* board coil, then fires a runt high-side command.
.include board.sp

* Tighter relative tolerance for the high-side turn-on
* With reltol=1e-3 the turn-on came out up to 0.25 ns late.
.option reltol=1e-4

* Tracking low-side code of the corner's vin
.param lsn = {max(0, min(7, floor(2*(vin-0.58)/0.58 - 3)))}
.param ls0 = {lsn - 2*floor(lsn/2)}
.param ls1 = {floor(lsn/2) - 2*floor(lsn/4)}
.param ls2 = {floor(lsn/4)}

* Supplies, with zero-volt probes at the block pins
vvin vin_src 0 {vin}
xrvin vin_src vin_pin rail
vpvin vin_pin vin_blk 0
vvdd vdd_src 0 {vdd}
xrvdd vdd_src vdd_pin rail rsrc=2
vpvdd vdd_pin vdd_blk 0
* separate bench logic supply
vlogic logic 0 {vdd}

* Trigger, three pulses 1 us apart, then a 1.8 ns runt
vtrig trig_src trig_runt pulse(0 {vdd} 100n 1.5n 1.5n 400n 1u 3)
vrunt trig_runt 0 pulse(0 {vdd} 2.7u 0.2n 0.2n 1.8n)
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
xhs trig hsp vdd_blk 0 oneshot_hs
xls hson ls0 ls1 ls2 lsp vdd_blk 0 oneshot_ls
xps hsp lsp hson lx vout vin_blk vdd_blk 0 power_stage
xboard lx vout board

* Output held near 0.50 V
.ic v(vout)=0.5
isink vout 0 20u
vhold hold 0 0.5
rhold hold vout 100

.save v(hsp) v(lsp) v(xps.lsg) v(lx) v(vout) v(vin_blk) v(vdd_blk) i(vpvin) i(vpvdd) i(v.xboard.vcoil)

.control
set num_threads=1
tran 50p 3.2u 0 0.5n

* Edges of the high-side and low-side commands
let vhalf = v(vdd_blk)[0] / 2
meas tran ton2 when v(hsp)=vhalf rise=2
meas tran ton3 when v(hsp)=vhalf rise=3
meas tran toff2 when v(hsp)=vhalf fall=2
meas tran tlon2 when v(lsp)=vhalf rise=2
meas tran tloff2 when v(lsp)=vhalf fall=2

* Effective on-time from the coil current peak of pulse 2
let tpk_end = toff2 + 20n
meas tran ipk max i(v.xboard.vcoil) from=ton2 to=tpk_end
meas tran vout2 find v(vout) at=ton2
meas tran vin2 find v(vin_blk) at=ton2
let ths = 4.7u * ipk / (vin2 - vout2)

* Body-diode times, LX below -0.3 V
let below = v(lx) lt -0.3
meas tran tdiode integ below from=toff2 to=tloff2
let tdiode_end = tloff2 + 400n
meas tran tdiode_ls integ below from=tloff2 to=tdiode_end

* LX as the low-side gate crosses half VDD
meas tran tgate2 when v(xps.lsg)=vhalf rise=2
meas tran lx_lson find v(lx) at=tgate2

* Coil current at the next high-side turn-on
meas tran irst2 find i(v.xboard.vcoil) at=ton2
meas tran irst3 find i(v.xboard.vcoil) at=ton3
let irst = irst2
if abs(irst3) > abs(irst2)
  let irst = irst3
end

* Energy over pulse 2 from the supplies, into the coil and into VOUT
let tw0 = ton2 - 50n
let tw1 = ton3 - 50n
let psup = v(vin_blk) * i(vpvin) + v(vdd_blk) * i(vpvdd)
let pcoil = v(lx) * i(v.xboard.vcoil)
let pout = v(vout) * i(v.xboard.vcoil)
meas tran esup integ psup from=tw0 to=tw1
meas tran ecoil integ pcoil from=tw0 to=tw1
meas tran eout integ pout from=tw0 to=tw1

* Runt command after pulse 3
* The runt must start no low-side time, so LSP must stay low to the end.
meas tran trunt0 when v(hsp)=vhalf rise=4
meas tran trunt1 when v(hsp)=vhalf fall=4
let lsp_high = v(lsp) gt vhalf
meas tran tlsp_runt integ lsp_high from=trunt0 to=3.2u
meas tran imin_runt min i(v.xboard.vcoil) from=trunt0 to=3.2u

let ths_ns = ths * 1e9
let diode_ns = tdiode * 1e9
let diode_ls_ns = tdiode_ls * 1e9
let i_restart_ua = irst * 1e6
let tls_ns = (tloff2 - tlon2) * 1e9
let lx_lson_v = lx_lson
let eloss_pj = (esup - ecoil) * 1e12
let eout_pj = eout * 1e12
let efficiency_pct = 100 * eout / esup
let runt_hsp_ns = (trunt1 - trunt0) * 1e9
let runt_lsp_ns = tlsp_runt * 1e9
let runt_imin_ua = imin_runt * 1e6
echo "ths_eff_ns = $&ths_ns"
echo "diode_ns = $&diode_ns"
echo "i_restart_ua = $&i_restart_ua"
echo "diode_ls_ns = $&diode_ls_ns"
echo "tls_ns = $&tls_ns"
echo "lx_lson_v = $&lx_lson_v"
echo "eloss_pj = $&eloss_pj"
echo "eout_pj = $&eout_pj"
echo "efficiency_pct = $&efficiency_pct"
echo "runt_hsp_ns = $&runt_hsp_ns"
echo "runt_lsp_ns = $&runt_lsp_ns"
echo "runt_imin_ua = $&runt_imin_ua"
.endc
.end
