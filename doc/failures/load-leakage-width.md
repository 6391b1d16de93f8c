# Bench-load leakage of one very wide device

The leakage block was first sized as a single 30 mm wide NMOS from the leakage of a 1 um wide device (0.19 nA per um). An operating point showed 152 uA instead of the expected 5.7 uA, because the lv model's leakage per um rises steeply with finger width (0.51 nA per um at 10 um, 2.4 nA per um at 100 um).

The block is now 10 um wide fingers with a multiplier, whose leakage scales linearly with the count. With 2200 fingers (11 uA at 0.50 V typical) the load bench puts the minimum energy point at 500 mV.
