# FIRE from a NOR of the latch outputs

FIRE was first buffered from one raw latch output. Both latch outputs rise together
before the strong-arm resolves, so a decision at near-zero overdrive could give the
high-side one-shot a slow or runt edge. FIRE is now the NOR of `set_n` and `hold_out`: it
rises only once `fire_out` is high and `hold_out` is back low. A dummy gate on `fire_out`
matches the NOR input that `hold_out` now drives.

The change did not remove the closed-loop stops of `switch-edge-timestep.md`, and it
moved the comparator's mean offset. In the offset bench at typical, the first 106
mismatch samples gave a sigma of 1.5 mV, as before, but a mean of +7.0 mV, against +2.6
to +2.9 mV before. The dummy gate ties its channel to the rail, while the NOR input on
`hold_out` has its channel on an inner node, so the two latch outputs still see different
charge during regeneration. VOUT then sits about 7 mV below the code, which uses most of
the 12 mV regulation limit. Matching the two loads with a second NOR whose output is
unused is the next step.
