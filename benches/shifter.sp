* Level shifter from a 0.44 V ring
* Shifter driven by the ring on a 0.44 V bench supply, both enabled through kit buffers, output on a kit buffer input.
* The delay runs from the ring edge at VOUT/2 to the output edge at VDD/2; pass needs both edges under 200 ns.

* Supplies
Vlogic logic_source 0 {vdd}
Rlogic logic_source logic 2
Vsupply vout_source 0 0.44
Rsupply vout_source vout 10

* Enables through kit buffers
Venable enable_source 0 pwl(0 0 20n 0 21.5n {vdd})
Renable enable_source enable_in 100
Xbuffer_ring ring_en enable_in logic 0 sg13g2_buf_1
Xbuffer_shift shift_en enable_in logic 0 sg13g2_buf_1

* Ring, shifter and their loads
Xring ring_en ring_out vout 0 ring
Xshifter ring_out shift_en clk_dig vout logic 0 level_shifter
Xclock_pin clock_buffered clk_dig logic 0 sg13g2_buf_1

* RING_OUT pin load estimate, 20 fF of top-level wire and a 5 fF gate input
Cpin_ring ring_out 0 25f

* Run length
* The ring's period at 0.44 V follows process and temperature, not VDD, so every run is
* long enough for the slow ring (3.6 us), also where a slow process meets a high VDD.
.csparam run_length = 16e-6
.csparam half_vdd = {vdd/2}

.control
set num_threads=1
save v(ring_out) v(clk_dig)
let step = run_length/300
tran $&step $&run_length

* Second ring cycle
meas tran ring_rise when v(ring_out)=0.22 rise=2
meas tran ring_fall when v(ring_out)=0.22 fall=2
meas tran ring_next when v(ring_out)=0.22 rise=3

* Output level at each ring edge and its swing in each half period
meas tran level_at_rise find v(clk_dig) at=ring_rise
meas tran level_high max v(clk_dig) from=ring_rise to=ring_fall
meas tran level_at_fall find v(clk_dig) at=ring_fall
meas tran level_low min v(clk_dig) from=ring_fall to=ring_next
let toggles = (level_at_rise lt half_vdd) * (level_high gt half_vdd) * (level_at_fall gt half_vdd) * (level_low lt half_vdd)

* Delays, taken only where the output crossed inside the half period
let pass = 0
if toggles
  meas tran clock_rise when v(clk_dig)=$&half_vdd rise=1 td=$&ring_rise
  meas tran clock_fall when v(clk_dig)=$&half_vdd fall=1 td=$&ring_fall
  let delay_rise_ns = 1e9*(clock_rise - ring_rise)
  let delay_fall_ns = 1e9*(clock_fall - ring_fall)
  let delay_ns = max(delay_rise_ns, delay_fall_ns)
  let pass = delay_ns lt 200
  print delay_rise_ns delay_fall_ns delay_ns
else
  echo "the output did not follow the ring"
end
print pass
.endc
.end
