* Comparator decision time bench
.include board.sp
.include drive.sp
.include $ROOT/circuits/oneshot_hs.sp

.param vcm=0.58 overdrive=3m
.param tstop=5.2u
.csparam tstop={tstop}
.csparam vhalf={vdd/2}

* Supplies
vvdd vdd_src 0 {vdd}
xrvdd vdd_src vdd_pin rail rsrc=2
vlogic logic 0 {vdd}

* Clock from the platform
xclk clk_buck logic 0 clock_buck

* Reference as the DAC presents it
* About 100 kohm of rhigh stands for the switch tree (75.6 kohm at slow), into the tree's
* 2 pF of output decoupling.
vref ref_src 0 {vcm}
xrtree ref_src vref 0 rhigh w=0.5u l=34u m=1
xcref vref 0 cap_cmim w=36.5u l=36.5u

* VOUT on the output capacitor
* The source steps between the hold and the fire side half-way through each clock-low
* phase, so that DEC toggles at every rising edge from 1.5 us on.
vout_src vout_step 0 pwl(0 {vcm + overdrive} 1.0u {vcm + overdrive} 1.01u {vcm - overdrive}
+ 2.0u {vcm - overdrive} 2.01u {vcm + overdrive} 3.0u {vcm + overdrive} 3.01u {vcm - overdrive}
+ 4.0u {vcm - overdrive} 4.01u {vcm + overdrive})
rvout vout_step vout 1
cout vout cout_a 47n
rcout cout_a 0 15m

* Comparator and its loads
xcmp clk_buck vref vout fire dec vdd_pin 0 comparator
xhs fire hsp vdd_pin 0 oneshot_hs
cw_fire fire 0 8f
chsp hsp 0 60f
cw_dec dec 0 8f
xlogic dec_n dec logic 0 sg13g2_inv_1

.save v(clk_buck) v(dec) v(fire) v(vref) v(vout)

.control
set num_threads=1
tran 1n $&tstop 0

* Clock edge to DEC, two fires and two holds
meas tran rise1 trig v(clk_buck) val=$&vhalf td=1.4u rise=1 targ v(dec) val=$&vhalf td=1.4u rise=1
meas tran fall1 trig v(clk_buck) val=$&vhalf td=2.4u rise=1 targ v(dec) val=$&vhalf td=2.4u fall=1
meas tran rise2 trig v(clk_buck) val=$&vhalf td=3.4u rise=1 targ v(dec) val=$&vhalf td=3.4u rise=1
meas tran fall2 trig v(clk_buck) val=$&vhalf td=4.4u rise=1 targ v(dec) val=$&vhalf td=4.4u fall=1
meas tran fire1 trig v(clk_buck) val=$&vhalf td=1.4u rise=1 targ v(fire) val=$&vhalf td=1.4u rise=1
let decision_ns = max(max(rise1, fall1), max(rise2, fall2))*1e9
let fire_ns = fire1*1e9
echo "decision_ns = $&decision_ns"
echo "fire_ns = $&fire_ns"
.endc
.end
