# Comparator kickback on the reference input

The first cut of the comparator had a 1 um by 0.13 um tail switch. In a typical-corner transient at 0.51 V common mode with INP behind 100 kohm and 1 pF, INP rose by 15.6 mV before the latch resolved, while INN on 47 nF stayed put. The rising tail lifts the gate and well charge of the input pair, and because the well is tied to the tail, the whole gate area couples to it.

The tail is now 0.3 um by 2 um, so the tail stops near the integration level until the decision, and a 7 fF cap_cmim from the internal clock_n to INP returns about the same charge as the clock falls. The kick at the decision is now -0.1 fC at typical. Over the corners it ranges from about -1.7 fC at slow to +3.6 fC at fast, 0.44 V, so the DAC output carries 2 pF, which still leaves 1.7 mV at fast. The offset bench prints the kick as kickback_fc and kickback_mv.
