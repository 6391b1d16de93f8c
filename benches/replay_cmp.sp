* Comparator replay bench
.include board.sp
.include drive.sp

.param code=0 decisions=125
.param vcode={0.44 + 0.02*code}
.param settle=25
.param cycles={settle + decisions}
.param tstop={(cycles + 0.5)*1u}
.csparam tstop={(cycles + 0.5)*1u}
.csparam cycles={cycles}
.csparam settle={settle}
.csparam counted={decisions}
.csparam vdd_value={vdd}

* Loop steps on 47 nF
* A bench loop stands in for the converter, so that VOUT dithers about the comparator's
* trip point as it does in the closed loop. VOUT rises 0.32 mV in a cycle with DEC high
* and falls 0.198 mV in every cycle. The ratio is near the golden section, so the
* decision pattern never repeats and the overdrive spreads evenly over about -0.12 to
* +0.2 mV. The steps are 8 times larger for the first 12 cycles and twice as large for
* the next 10, so VOUT reaches a trip point up to 10 mV from the code before the counted
* decisions begin.
.param cout=47n
.param iup={cout*0.32m/1u}
.param isink={cout*0.198m/1u}

* Supplies
vvdd vdd_src 0 {vdd}
xrvdd vdd_src vdd_pin rail rsrc=2
vlogic logic 0 {vdd}
vref ref_src 0 0.6
xref ref_src vref06 refsrc

* Clock and code pins
xclk clk_buck logic 0 clock_buck
xcode code0 code1 code2 logic 0 pins_code code={code}

* Reference
xdac vref06 code0 code1 code2 vref vdd_pin 0 dac
cw_vref vref 0 10f

* Comparator and its loads as in the loop
xcmp clk_buck vref vout fire dec vdd_pin 0 comparator
xhs fire hsp vdd_pin 0 oneshot_hs
cw_fire fire 0 8f
chsp hsp 0 60f
cw_dec dec 0 8f
xlogic dec_n dec logic 0 sg13g2_inv_1

* Bench loop on the output capacitor
* The current source follows DEC, which the comparator holds for the whole cycle.
cout vout cout_a {cout}
rcout cout_a 0 15m
bloop 0 vout i={(time < 12u ? 8 : (time < 22u ? 2 : 1)) * (iup*v(dec)/vdd - isink)}
.ic v(vout)={vcode}

.save v(vref) v(vout) v(dec) v(fire) v(clk_buck) v(xcmp.fire_out) v(xcmp.hold_out)

.control
set num_threads=1
tran 100n $&tstop 0
let vhalf = $&vdd_value / 2
let tend = time[length(time) - 1]
let stops = 0
if tend < $&tstop * 0.999
  let stops = 1
end
let points = length(time)
let difference = v(vref) - v(vout)
let fired = v(fire) gt vhalf
let split = abs(v(xcmp.fire_out) - v(xcmp.hold_out))

* Input difference 5 ns before each edge, decision 450 ns after it
* A decision counts as resolved when the latch outputs are half a supply apart by then.
let sampled = vector($&cycles)*0
let resolved = vector($&cycles)*0
let decided = vector($&cycles)*0
let delay_ns = vector($&cycles)*0
let valid = vector($&cycles)*0
let index = 0
repeat $&cycles
  let t_edge = 0.5u + index*1u
  let t_sample = t_edge - 5n
  let t_read = t_edge + 450n
  if t_read < tend
    let before = floor(mean(time lt t_sample)*points + 0.5) - 1
    let weight = (t_sample - time[before])/(time[before + 1] - time[before])
    let sampled[index] = difference[before] + weight*(difference[before + 1] - difference[before])
    let reading = floor(mean(time lt t_read)*points + 0.5)
    let decided[index] = v(dec)[reading]
    let resolved[index] = split[reading] gt vhalf
    let window = fired * (time gt t_edge) * (time lt t_read)
    let delay_ns[index] = (vecmin(time + 1 - window) - t_edge)*1e9
    let valid[index] = 1
    let value_uv = sampled[index]*1e6
    let level = decided[index]
    let latch = resolved[index]
    echo cycle $&index $&value_uv $&level $&latch
  end
  let index = index + 1
end

* Trip point between the highest hold and the lowest fire that resolved
let hold_high = -1
let fire_low = 1
let decisions = 0
let unresolved = 0
let decision_max_ns = 0
let index = $&settle
repeat $&counted
  if valid[index] > 0.5
    let decisions = decisions + 1
    if resolved[index] < 0.5
      let unresolved = unresolved + 1
    end
    if resolved[index] > 0.5
      if decided[index] > vhalf
        if sampled[index] < fire_low
          let fire_low = sampled[index]
        end
        if delay_ns[index] > decision_max_ns
          let decision_max_ns = delay_ns[index]
        end
      else
        if sampled[index] > hold_high
          let hold_high = sampled[index]
        end
      end
    end
  end
  let index = index + 1
end
let trip = (hold_high + fire_low)/2
let overdrive_min_uv = 1e6
let overdrive_max_uv = -1e6
let index = $&settle
repeat $&counted
  if valid[index] > 0.5
    let overdrive = (sampled[index] - trip)*1e6
    if overdrive < overdrive_min_uv
      let overdrive_min_uv = overdrive
    end
    if overdrive > overdrive_max_uv
      let overdrive_max_uv = overdrive
    end
  end
  let index = index + 1
end
let trip_mv = trip*1e3
let overlap_uv = (hold_high - fire_low)*1e6
let stop_time_us = tend*1e6
let stop_after_edge_ns = (tend - 0.5u - floor((tend - 0.5u)/1u)*1u)*1e9

echo "stops = $&stops"
echo "decisions = $&decisions"
echo "unresolved = $&unresolved"
echo "overdrive_min_uv = $&overdrive_min_uv"
echo "overdrive_max_uv = $&overdrive_max_uv"
echo "trip_mv = $&trip_mv"
echo "overlap_uv = $&overlap_uv"
echo "decision_max_ns = $&decision_max_ns"
echo "stop_time_us = $&stop_time_us"
echo "stop_after_edge_ns = $&stop_after_edge_ns"
.endc
.end
