* Bench load energy per cycle at the eight codes
* Bench load with its own ring on a fixed VOUT supply. At each code the deck measures the load's ring period and the
* VOUT supply power of the load and its ring over five whole ring periods, and appends them to load_points.txt for the
* post script.
.include bench_load.sp

* Supplies
* The logic supply rises after the operating point, so that the load's ring starts from rest.
Vlogic logic_source 0 pwl(0 0 20n 0 21.5n {vdd})
Rlogic logic_source logic 2
Vsupply vout_source 0 0.58
Rsupply vout_source vout 1

* Bench load, enabled by the logic supply
Xload logic vout 0 bench_load csc=1 lsc=1

* First run length
* The slow corner ring is about three times slower at 580 mV, so its first run is stretched from the corner's VDD.
.csparam first_run = {vdd < 1.15 ? 3e-6 : 1e-6}

.control
set num_threads=1
save v(xload.clock) i(vsupply)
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
  meas tran tfirst when v(xload.clock)=$&vhalf rise=2
  meas tran tlast when v(xload.clock)=$&vhalf rise=7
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
