# Bench load scaled by its size parameters

To halve the simulated time of the search, the bench load was first scaled with its
parameters csc and lsc. The load bench at typical with csc = lsc = 2, 3 and 4 kept the ring
period, but the energy per cycle no longer scaled: at 580 mV two times the size drew
19.16 uW against 26.88 uW at one, and the least energy per cycle moved to 580 mV. The
switched capacitor is one cap_cmim 58 um long and 58 um times csc wide, so at csc = 2 it is
116 um wide, beyond the 75 um that the kit's model file gives for its RF MIM capacitor. The
cause was not traced further.

## Fix

The search bench holds two whole copies of the bench load, each with its own ring. The load
bench with two and four copies reads 2.2394 and 2.2396 pJ per cycle and copy at 500 mV,
against 2.2393 pJ with one, and keeps its minimum at 500 mV. You should scale the load by
copies, not by csc, until the capacitor is drawn as several cap_cmim devices.
