# Whole-circuit runs stopped at the switch edge

The regulation, efficiency and system benches stopped with "timestep too small" at
slow, typical and fast alike, each time 55 to 68 ns after a rising CLK_BUCK edge, where
the high side turns off and the low side turns on. The node named in the message moved
with the board model (VOUT, VIN, the rail capacitor), and a run that failed passed when
anything in it changed, even the list of saved vectors.

The runs took steps of up to 100 ns, the bench's printing step, between pulses, so the
simulator came into the switch edge from a long step with a poor predictor. With a
largest step of 10 ns (`tran 100n T 0 10n`) in every whole-circuit bench, the four runs
that had failed (regulation at slow codes 0 and 7 and fast code 4, efficiency at typical)
completed, at about 20 % more CPU time.
