* Replica ring period at 0.44 V
* Ring on a 0.44 V bench supply, enabled through a kit buffer, loaded by the level shifter and the RING_OUT pin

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

* Ring and its loads
Xring ring_en ring_out vout 0 ring
Xshifter ring_out shift_en clk_dig vout logic 0 level_shifter
Xclock_pin clock_buffered clk_dig logic 0 sg13g2_buf_1

* RING_OUT pin load estimate, 20 fF of top-level wire and a 5 fF gate input
Cpin_ring ring_out 0 25f

* Run length
* The ring's period at 0.44 V follows process and temperature, not VDD, so every run is
* long enough for the slow ring (3.6 us), also where a slow process meets a high VDD.
.csparam run_length = 16e-6

.control
set num_threads=1
save v(ring_out)
let step = run_length/300
tran $&step $&run_length

* Two whole periods after the first
meas tran tfirst when v(ring_out)=0.22 rise=2
meas tran tlast when v(ring_out)=0.22 rise=4
let period_us = 1e6*(tlast - tfirst)/2
print period_us
.endc
.end
