# Comparator power with 2 um2 latch devices

With 2 um2 latch devices and the strong tail, the comparator drew 185 nW at 1 MHz at typical, and the weaker tail needed against kickback raised it to 225 nW, because regeneration lasts longer and the latch conducts from the tail to VSS while it does. The latch outputs swing the gates of both latch pairs, so their area sets most of the charge per cycle.

The latch devices are now 1 um by 1 um. The offset bench measures 163 to 172 nW at typical, including the clock buffer and the kickback compensation capacitor.
