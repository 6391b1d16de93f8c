# Low-side one-shot firing without a high-side pulse

The quiescent bench at typical read 2.2 uW, because the VOUT leakage came out as 2 to 5 uA.
The waveforms showed the low-side one-shot firing on its own, 11 us after the last pulse,
with HSP at 0 V: its arming latch flipped from one step to the next with no input.

The cause was the simulator, not the circuit. At `reltol=1e-3`, with the default charge
tolerance of 10 fC, a latch node of a few fF could jump from rail to rail within one
large time step without the step being rejected. The same setting also made the
effective HS on-time 15.6 ns instead of 20 ns in the stage bench (see
`stage-reltol.md`).

The fix is `reltol=3e-4` in the configuration's `[spice]` options. The latch then holds,
the on-time agrees with a `reltol=1e-4` run within 0.1 %, and the whole-circuit benches
take about 1.5 times as long as at `reltol=1e-3`. A tighter charge tolerance
(`chgtol=1e-16`) also cured the flip, but cost twice the time.

## The comparator's decision latch

The same flip stopped the comparator replay at typical, code 1, with `method=gear
reltol=3e-4 chgtol=1e-16`. At the rising clock edge at 31.5 us, with `set_n` and
`reset_n` both high, the NAND latch that holds DEC moved from 0 V and 1.2 V to 0.69 V
and 0.50 V in the first 0.36 ns step after the edge. It then rang about its balance
point, and the transient stopped 1.16 ns after the edge with "timestep too small" on
`vdd_pin`, the comparator's supply. Allowing 50 Newton iterations a step gave the same
flip and the same stop, so it is not a convergence limit. Each latch node had only its
gates and junctions, about 2 fF.

Each latch node now carries 1 fF of wire estimate and a 5 fF cap_cmim. With these and
the balanced latch loads of "FIRE from a NOR of the latch outputs", the replay ran its
1000 decisions at the eight codes without a stop under the same options. Because the
flip depends on the exact time steps, that run shows the stop is gone from these 1000
decisions, and not that it can never come back. DEC is read at the falling clock edge,
about 480 ns after the decision, so the slower latch costs no timing.
