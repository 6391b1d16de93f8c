* Bench load energy per cycle at the eight codes
* Ring, level shifter and bench load on a fixed VOUT supply. At each code the deck measures the ring period and the
* VOUT supply power over five whole ring periods, and appends them to load_points.txt for the post script.
.include bench_load.sp

* Supplies
Vlogic logic_source 0 {vdd}
Rlogic logic_source logic 2
Vsupply vout_source 0 0.58
Rsupply vout_source vout 1

* Enables through kit buffers
Venable enable_source 0 pwl(0 0 20n 0 21.5n {vdd})
Renable enable_source enable_in 100
Xbuffer_ring ring_en enable_in logic 0 sg13g2_buf_1
Xbuffer_shift shift_en enable_in logic 0 sg13g2_buf_1

* Ring, shifter and bench load
Xring ring_en ring_out vout 0 ring
Xshifter ring_out shift_en clk_dig vout logic 0 level_shifter
Xload ring_out vout 0 bench_load csc=1 lsc=1

* Counter clock pin stand-in
Xclock_pin clock_buffered clk_dig logic 0 sg13g2_buf_1

* First run length
* The slow corner ring is about three times slower at 580 mV, so its first run is stretched from the corner's VDD.
.csparam first_run = {vdd < 1.15 ? 3e-6 : 1e-6}

.control
set num_threads=1
save v(ring_out) i(vsupply)
echo "code_v period_s power_w" > load_points.txt
let run_length = first_run
let previous = 0
let ratio = 1.5

* Sweep codes from the top
* Each run is sized from the period at the code above and the last period ratio, for about eight periods here.
foreach vcode 0.58 0.56 0.54 0.52 0.50 0.48 0.46 0.44
  alter vsupply dc = $vcode
  let vhalf = $vcode/2
  let step = run_length/300
  tran $&step $&run_length
  meas tran tfirst when v(ring_out)=$&vhalf rise=2
  meas tran tlast when v(ring_out)=$&vhalf rise=7
  meas tran charge integ i(vsupply) from=tfirst to=tlast
  let period = (tlast - tfirst)/5
  let power = -charge*$vcode/(tlast - tfirst)
  echo "$vcode $&period $&power" >> load_points.txt
  if previous gt 0
    let ratio = period/previous
  end
  let previous = period
  let run_length = 8*1.25*ratio*period
end
.endc
.end
