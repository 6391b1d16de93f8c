# Output capacitor inductance and whole-circuit run time

The first search bench simulated 16 us in 8 minutes and then stopped with "timestep too
small" at the VIN rail. At typical, the 0.4 nH mounting inductance of the 47 nF output
capacitor formed a 37 MHz tank with a Q of about 6 at 15 mohm ESR. Every comparator
edge and ring edge kicked VOUT, and the simulator followed the ringing at about 700
timepoints a clock edge. The 20 mohm ESR node of the 1 uF rail capacitor was also the
node named in the timestep failure.

The fix was in `benches/board.sp`. The capacitor inductance was left out, and the rail
ESR was folded into the source resistance. A 2.2 us run of the search deck then took
430 timepoints instead of 2,888, and 7 s instead of 28 s.
