# Bench-load ring at its balance point

The first load bench with the load's own ring held the ring's enable on a logic supply that
was already at 1.2 V at the operating point. The operating point put every ring node near
0.27 V at 0.58 V, and the transient stayed there, so no code gave a ring period.

The fix is in the benches. The logic supply that enables the load's ring rises at 20 ns,
after the operating point, so the ring starts from rest as the replica does on RING_EN.
The load bench then gives 196.8 ns at 0.50 V typical.
