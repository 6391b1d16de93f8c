# Low-side misfires on the first step after a clock edge

An efficiency run at typical (`signoff sim`, typical, the deck that steps the low-side
code inside one run, in a trial version with the code and enable pins held through
1 kohm) read 48.4 % for low-side code 2 and 59.1 % for code 3. Six times in its 95 us
the low-side one-shot fired with no high-side pulse, each time at a rising CLK_BUCK edge
(39.5, 44.5, 56.5, 61.5, 72.5 and 92.5 us). Each of these pulled VOUT down by 3 to 4 mV
within a microsecond, and the comparator fired extra pulses to make it up. The final
deck, with kit buffers on those pins, misfired at 51.5 us and then stopped with
"timestep too small" (node `vin_rail`) exactly on the rising edge at 56.5 us, which it
reached with an 83 ns step.

A rerun of the trial run folder to 46 us with every node saved shows the misfires at 39.5
and 44.5 us. In each, the solver reached the clock edge with an 85 ns step and took a
358 ps step next. In that single step the arming latch of the low-side one-shot flipped
(armed from 0 to 1.09 V), and its timer, LSP and the damping shifter moved by more than
1 V, while HSON stayed at 3 mV, done at 0 V and CLK_BUCK had not yet moved. Nothing in
the circuit drives the latch there, so the solution jumped to the latch's other stable
state.

The accepted time points show which edges are at risk. At 74 of the 90 clock edges of
the rerun the first step after the edge is 200 ps, a tenth of the 2 ns source edge. At
the other 16 it is 70 to 410 ps. Every misfire falls in that second group, with first
steps of 336 to 355 ps after 80 to 84 ns steps. The same group holds the two
misfires of the 90 us regulation run at typical, code 4 (61.5 and 87.5 us, 321 and
288 ps), which read 2 mV each on VOUT.

The cause is in the bench clock. At the edges of the second group, ngspice's PULSE source
had set no breakpoint at the end of the rise, so the first step after the edge was a
tenth of the long step before it and spanned the whole edge ("Closed-loop runs stop with
timestep too small", cause 2). CLK_BUCK is now a repeating PWL with a breakpoint at every
corner. With it the efficiency bench at typical ran to the end with no low-side pulse
outside an HS pulse in either window and reads 82.21 % for code 2 and 79.49 % for code 3
(`signoff sim`, typical, windows of 4 periods). The post script keeps refusing a window
that holds a rising LSP edge with no HS pulse in the 200 ns before it.
