# Shifter falling delay at the slow corner

The shifter bench at slow (0.44 V, 0 C, five mismatch samples) failed every sample, with falling delays of 211 to 266 ns. The ring's output stage used L 0.13 um devices, which carry only about 0.15 uA per um at 0.44 V slow, so RING_OUT fell over several hundred ns into the bench-load inverter, and the shifter's input inverter crossed late on that ramp.

The ring's output stage and the shifter's input inverter now use L of 0.3 um (PMOS) and 0.5 um (NMOS), which carry 2 to 20 times more current at 0.44 V. The same samples then gave rising delays of 31 to 32 ns and falling delays of 20 to 24 ns.
