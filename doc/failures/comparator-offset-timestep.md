# Offset bench stalls on the supply node

In the offset bench at typical, 0.58 V common mode, mismatch sample 2, a trial 1.1 mV from the threshold stopped with "Timestep too small" on the comparator's supply pin during a slow decision. The supply came through the board rail, whose 1 uF capacitor has a 20 mohm branch beside a 0.5 ohm source.

The offset bench now feeds the comparator through 10 ohm with 10 nF, and a failed trial still stops the run with an error, because its DEC reading stays at the -1 placeholder.
