# Closed-loop runs stop with "timestep too small"

This failure is open. Every bench that closes the loop through the comparator, the
one-shots and the power stage on the board coil (regulation, efficiency, system, search)
can stop with "timestep too small" partway through the run. The block benches of the same
one-shots and stage (`stage`, `epulse`, `powerup`) complete at every corner.

What was seen:

| Run | Setting | Where it stopped |
|---|---|---|
| regulation, typical, codes 0, 4 and 7 | reltol 3e-4, largest step 10 ns | 38.6 to 46.6 us |
| regulation, slow, code 0 | reltol 1e-4, largest step 10 ns | 4.54 us, 17 ns into an HS on-time |
| efficiency, typical and fast | reltol 1e-4, largest step 10 ns | 25.6 us and 14.6 us |
| system, slow | reltol 3e-4, largest step 10 ns | 24.0 us, at a falling CLK_BUCK edge |
| search, typical | reltol 3e-4, largest step 10 ns | 18.6 us |

The node named in the message was a large capacitor (VOUT, the VIN rail) or the HS
driver. A failing run passed when anything in it changed, even the list of saved vectors,
so the failure is chaotic rather than tied to one circuit event.

What was tried: the output capacitor's mounting inductance was left out, the rail
capacitor was moved behind the trace resistance, the largest step was cut from 100 ns to
10 ns, and the tolerance was tightened from 1e-3 to 3e-4 and then 1e-4 in the regulation
and efficiency benches. Each change moved the failures, and none removed them.

The suspected cause is a decision at near-zero overdrive. In the closed loop VOUT sits
within a fraction of a mV of the reference, so the strong-arm often resolves slowly, and
FIRE, taken from one raw latch output, can give the one-shot a slow or runt edge. The next
step is to drive the one-shot from the SR-latched decision gated by the clock phase, so
that every trigger is a full logic edge, and then to repeat the runs of the table.
