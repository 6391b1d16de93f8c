# Low-side pulses without a high-side pulse in the efficiency bench

The efficiency bench at slow (VIN 1.8 V, `method=gear reltol=3e-4 chgtol=1e-16`, the
netlist that arms the low-side one-shot from HSP) read 39.5 % at low-side code 1 and
38.7 % at code 2, against the 70 % of the specification. The 9 HS pulses came 2 to 12 us
apart, where the 20 uA sink needs one about every 11 us.

A rerun of code 2 that also saved LSP, LX and the coil current showed why. In the window
of 6 pulses the low-side one-shot fired 5 more times with HSP at 0 V, each at a rising
CLK_BUCK edge (39.5, 41.5, 46.5, 53.5 and 56.5 us). Each of these low-side times pulled
the coil current from zero to -5.3 mA, LX then flew to 2.63 V and the current went back
into VIN, and the comparator fired extra pulses to make up the charge that VOUT lost.

The netlist that arms the one-shot from the sensed high-side conduction (HSON) and loads
its latch nodes does not remove it. With that netlist the bench gives 80.6 %, 81.6 % and
78.2 % at slow for codes 1 to 3 (code 4 ran past the 30-minute limit), but at typical a
rerun of code 2 that saved LSP and HSON shows two low-side times at 34.5 and 46.5 us
with HSP and HSON below 10 mV, again at rising CLK_BUCK edges and again to -4.8 mA. Code 2
then reads 67.9 %, and code 1 stops with "timestep too small" (node `vin_rail`) exactly
at the clock edge at 46.5 us.

Every one of these pulses starts at the breakpoint of the clock source, right after the
solver has taken steps of 80 to 100 ns across the idle time between pulses. The cause
was the clock source itself, which lost the breakpoint at the end of some rising edges;
see "Low-side misfires on the first step after a clock edge" for the fix and the runs.
