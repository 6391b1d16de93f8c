# Ring period spread with long-channel stages

A first ring of three stages with 4 um long devices ran at 191 ns at 0.50 V typical but only 544 ns at 0.44 V slow (0 C), against the 1 us minimum of the slow row. Long lv devices have a low threshold, so their current falls only about 3x from typical to slow at these voltages. Stages at L 0.13 um went the other way: at 0.44 V slow they did not complete three periods in 40 us, and at the typical period they would put 0.58 V fast near 24 ns.

The stages now use L of 0.2 um with 73 fF MIM capacitors on each node to set the period. The ring bench gives 3.63 us at 0.44 V slow, and the load bench gives 197 ns at 0.50 V typical and 37.7 ns at 0.58 V fast.
