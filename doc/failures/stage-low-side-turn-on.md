# Low-side turn-on before LX has fallen

The low-side enable was first a NOR of LSP and the high-side gate sense. That sense
switches while the high-side gate is still well below VIN, so the low side could turn on
while the high side was only just turning off and LX was still high. The stage bench with
that netlist read LX at 1.80 V as the low-side gate crossed half of VDD at fast, and
0.75 V at typical. The low side then discharges the LX capacitance from that level, and
the stage lost 38.6 pJ per pulse at fast against 37.0 pJ with the fix. The
`stage_dead_time` row read 0 ns, which hid the fault, because that row only counts time
with LX below -0.3 V.

The fix is a third input on the enable NOR, a thick-oxide pmos in the pull-up stack and
a weak thick-oxide nmos in the pull-down, both with their gates on LX. The low side then
turns on only once LX has fallen. The stack draws nothing while LSP is low, so LX
idling at VOUT costs no quiescent current.

With the fix, the stage bench (`signoff sim ... stage`) gives these figures:

| Corner | LX at low-side turn-on | Body-diode time |
|---|---|---|
| typical | -0.46 V | 0.21 ns |
| slow | -0.50 V | 0.45 ns |
| fast | -0.46 V | 0.14 ns |

At slow the low side waits for LSP, not for LX, because LSP now starts at the sensed
turn-off (see Low-side time after a runt high-side command). The LSP inverter was
widened to 2 um to shorten that wait, which cut the slow body-diode time from 0.49 ns to
0.45 ns. The row `stage_ls_turn_on` holds LX at turn-on.
