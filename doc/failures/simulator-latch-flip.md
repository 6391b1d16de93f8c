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
