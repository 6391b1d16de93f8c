# Closed-loop runs stop with "timestep too small"

This failure is open. Every bench that closes the loop through the comparator, the
one-shots and the power stage on the board coil (regulation, efficiency, system, search,
and once the quiescent bench) can stop with "timestep too small" partway through the run.
The block benches of the same one-shots and stage (`stage`, `epulse`, `powerup`) complete
at every corner.

What was seen in development runs:

| Run | Setting | Where it stopped |
|---|---|---|
| regulation, typical, codes 0, 4 and 7 | reltol 3e-4, largest step 10 ns | 38.6 to 46.6 us |
| regulation, slow, code 0 | reltol 1e-4, largest step 10 ns | 4.54 us, 17 ns into an HS on-time |
| regulation, typical, code 7, FIRE from the NOR | reltol 1e-4, largest step 10 ns | 68.6 us |
| efficiency, typical and fast | reltol 1e-4, largest step 10 ns | 25.6 us and 14.6 us |
| system, slow | reltol 3e-4, largest step 10 ns | 24.0 us, at a falling CLK_BUCK edge |
| search, typical | reltol 3e-4, largest step 10 ns | 18.6 us |
| quiescent, typical | reltol 3e-4, largest step 10 ns | 46.5 us, with LSP high and no HS pulse |
| regulation in the CI rehearsal, typical, codes 5, 6 and 7 | reltol 1e-4, largest step 10 ns | 13.6, 13.6 and 68.6 us |
| offset in the CI rehearsal, 6 of 270 runs | reltol 3e-4, comparator alone | about 110 ns after a rising clock edge, in the decision |

The node named in the message was a large capacitor (VOUT, the VIN rail) or the HS
driver. A failing run passed when anything in it changed, even the list of saved vectors,
so the failure is chaotic rather than tied to one circuit event. In the quiescent run the
low-side one-shot's arming latch flipped with no input, as in `simulator-latch-flip.md`,
and the low side then pulled VOUT through the coil until the solver gave up.

What was tried: the output capacitor's mounting inductance was left out, the largest step
was cut from 100 ns to 10 ns, the tolerance was tightened from 1e-3 to 3e-4 and then to
1e-4 in the regulation and efficiency benches, and FIRE was taken from a NOR of both
latch outputs so that the one-shot cannot see a runt edge. Each change moved the stops,
and none removed them.

The offset stops point at the comparator. The offset bench holds the comparator near
zero overdrive on purpose, and 6 of its 270 runs stopped during a decision, with no
one-shot or stage in the deck. In the closed loop, VOUT sits within a fraction of a mV of
the reference at almost every decision, so the latch often regenerates from near its
balance point, where the solver's matrix is close to singular and the latch outputs carry
only 1 fF of wire estimate each. The next steps are more realistic load on the latch
outputs, a charge tolerance that holds the few-fF latch nodes (`chgtol=1e-16`
cured the latch flip in a 13 us run, at twice the run time), hold capacitance on the
arming and damping latches, and then the runs of the table again.
