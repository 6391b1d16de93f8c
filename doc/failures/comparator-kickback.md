# Comparator kickback on the reference input

The first cut of the comparator had a 1 um by 0.13 um tail switch. In a typical-corner transient at 0.51 V common mode with INP behind 100 kohm and 1 pF, INP rose by 15.6 mV before the latch resolved, while INN on 47 nF stayed put. The rising tail lifts the gate and well charge of the input pair, and because the well is tied to the tail, the whole gate area couples to it.

The tail is now 0.3 um by 2 um, so the tail stops near the integration level until the decision, and a cap_cmim from the internal clock_n to INP returns charge as the clock falls. At 7 fF the kick at the decision was -0.1 fC at typical. Over the corners it ranges from about -1.7 fC at slow to +3.6 fC at fast, 0.44 V, so the DAC output carries 2 pF, which still leaves 1.7 mV at fast. The offset bench prints the kick as kickback_fc and kickback_mv.

## Sizing against the DAC

In the version of the offset bench that drives INP from the DAC itself (see "Offset
bench reference behind a plain RC"), the 7 fF cap gave a nominal offset of +1.5 mV at
typical and 0.51 V, and 30 mismatch runs each gave means of +2.01 mV at 0.44 V and +2.10
mV at 0.51 V, over the 2 mV that the regulation budget allows. With INP held on 1 nF the
same nominal run reads 0.0 mV, so the whole offset comes from the reference moving. The
falling clock_n pulls INP down at once, while the tail pushes it back only over the 13
ns of integration, so INP sits low for most of the time in which the decision is made,
although the net charge at the decision is near zero.

The cap is now sized for the offset against the DAC. These nominal runs of that bench at
typical and 0.51 V (code 4, no mismatch) set it:

| Cap | Offset | Kick at the decision |
|---|---|---|
| 7.0 fF | +1.50 mV | -0.14 fC, -0.07 mV |
| 5.9 fF | +0.97 mV | +1.09 fC, +0.53 mV |
| 4.9 fF | +0.44 mV | +2.32 fC, +1.12 mV |
| 3.4 fF | -0.31 mV | +4.09 fC, +1.97 mV |

At 5.5 fF, the first 18 mismatch runs of that bench at typical and 0.51 V give a mean
offset of +1.57 mV, a sigma of 0.92 mV and a kick of +0.75 mV (0.82 mV at most), and the
comparator replay at typical puts the trip point 0.68 to 0.85 mV above the DAC level at
the eight codes. The RC bench of the sign-off run reads the kick on 1 pF, so its
kickback_mv is about twice these. The kick charge comes back when the clock falls, and
the DAC level has recovered before the next edge: at 7 fF the replay, which reads the
DAC 5 ns before each edge, and the offset bench, which reads it at the operating point,
both put the trip point 1.5 mV above it.
