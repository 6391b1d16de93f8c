# FIRE from a NOR of the latch outputs

FIRE was first buffered from one raw latch output. Both latch outputs rise together
before the strong-arm resolves, so a decision at near-zero overdrive could give the
high-side one-shot a slow or runt edge. FIRE is now the NOR of `set_n` and `hold_out`:
it rises only once `fire_out` is high and `hold_out` is back low. A dummy gate on
`fire_out` matches the NOR input that `hold_out` now drives.

The change did not remove the closed-loop stops (see "Closed-loop runs stop with
'timestep too small'"), and it moved the comparator's mean offset. In the offset bench
at typical, the first 106 mismatch samples gave a sigma of 1.5 mV, as before, but a mean
of +7.0 mV, against +2.6 to +2.9 mV before. The dummy gate ties its channel to the rail,
while the NOR input on `hold_out` has its channel on an inner node, so the two latch
outputs still see different charge during regeneration. VOUT then sits about 7 mV below
the code, which uses most of the 12 mV regulation limit.

The dummy gate is now a mirror of the FIRE driver, a NOR of `reset_n` and `fire_out`
whose output carries the same 5 fF wire estimate and drives nothing. Each latch output
now drives one inverter and one NOR input whose PMOS sits on an inner node, and `set_n`
and `reset_n` carry the same gates. Both latch outputs also carry 2 fF of wire estimate
instead of 1 fF.

In the comparator replay at typical with `chgtol=1e-16`, the trip point against the DAC
moved from 5.0 to 5.6 mV (codes 2 to 7, before) to 1.5 to 1.6 mV (all eight codes,
after). The trip point also no longer depends on the previous decision. Before, fires
and holds overlapped by 66 and 70 uV at codes 3 and 5, because the trip point was higher
after a hold than after a fire. After the change no code shows an overlap above 8 uV.
With the reference held on 1 nF, so that kickback can't move it, the nominal offset run
at typical, 0.51 V, now reads 0.0 mV. The 1.5 mV that remained against the DAC comes
from kickback (see "Comparator kickback on the reference input").
