# Low-side time after a runt high-side command

The low-side one-shot was first armed from HSP. A runt HSP of 2 ns still flips the
level-up shifter, so the high-side switch conducts for about 2 ns and the coil takes
0.3 to 0.6 mA. The one-shot then fires its full low-side time, and the low side drives
the coil current far negative. The stage bench with that netlist and a 2.0 ns runt gave
these figures:

| Corner | LSP time after the runt | Most negative coil current |
|---|---|---|
| typical | 40.9 ns | -3.36 mA |
| slow | 33.4 ns | -2.54 mA |
| fast | 57.7 ns | -4.93 mA |

The energy of that reversed current goes back into VIN. An upset of the damping latch
would have the same effect, because HSP also cleared it.

The fix is the HSON output of `power_stage`, which now arms the one-shot in place of
HSP. HSON is the sensed conduction of the high side, qualified by a minimum time. It
rises only after the high-side gate has been sensed low for about 7 ns (3.3 ns at fast,
8.3 ns at slow in the stage bench), and it falls straight from the high-side gate, so
the low-side time starts when the switch is sensed off. HSON also clears the damping
latch in place of HSP. After a runt that starts no low-side time, the latch therefore
stays set and the damping switch closes again once HSP is low.

With the fix, the stage bench (`signoff sim ... stage`) reads no LSP after the runt at
any corner. The most negative coil current after it is -23 uA at typical, -86 uA at slow
and -3 uA at fast, which is the damped ring of the 2 ns of conduction. The row
`stage_runt_low_side` holds this.

You should note that the low-side time now starts at the sensed turn-off and no longer
at the falling edge of HSP. The low-side pulse therefore starts later by the high-side
turn-off delay (1.2 ns at fast, 2.0 ns at typical, 3.1 ns at slow). At the tracking code
the coil current reverses a little further. In the epulse bench at fast (VIN 1.5 V) the
reversal at 580 mV grew from -228 uA to -344 uA, and the step figure from 2.21 % to
2.48 %.
