# Transient stopped at the logic bridges

The system bench stopped twice with "timestep too small ... cause unrecorded", once at
1.5 us and once at 41 us. Both times a digital event was due at a bridge: the output
bridges drove the kit buffers with 0.2 ns edges, and the input bridges had a dead band
from 45 % to 55 % of VDD, in which a slow edge (CLK_DIG at a low VOUT) is undefined.

The fix is in `benches/logic.sp`. The output bridges use 1 ns edges, CLK_BUCK, CLK_DIG and
DEC enter the logic through kit buffers, as a real logic input would, and the input bridges
switch at VDD/2 with no dead band.
