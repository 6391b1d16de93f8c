# Offset bench stalls on the supply node

In the offset bench at typical, 0.58 V common mode, mismatch sample 2, a trial 1.1 mV from the threshold stopped with "Timestep too small" on the comparator's supply pin during a slow decision. The supply came through the board rail, whose 1 uF capacitor has a 20 mohm branch beside a 0.5 ohm source.

The offset bench now feeds the comparator through 10 ohm with 10 nF, and a failed trial still stops the run with an error, because its DEC reading stays at the -1 placeholder.

## Stop at the clock source's corner

With the reference from the DAC and `chgtol=1e-16`, 1 of the 90 offset runs at typical
(0.58 V, mismatch sample 19) stopped with "timestep too small" at 1.1015 us, the end of
the clock source's 1.5 ns rise, in the run for decision time and power. The named node
is inside a resistor of the DAC string (`xstring13`). Every comparator node was quiet at
that instant: the clock had risen and the latch had only begun to integrate. The steps
shrank as the time approached the source's corner, and in the last accepted step, only
5e-17 s long, the untapped string nodes jumped by up to 3 uV. A single trial transient
of the same sample, run on its own, stops at the same instant. It runs through with
`chgtol=1e-15` or the default, but that only moves the stop. The likely cause is that
the untapped string nodes hold no capacitance but the resistor model's own, so rounding
noise on them fails a charge tolerance of 3e-20 C. This is open, and it belongs to the
DAC string rather than the comparator.
