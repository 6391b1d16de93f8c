# Offset bench reference behind a plain RC

The offset bench drives the comparator's reference input from an ideal source through
100 kohm and 1 pF, and turns the kickback charge into a voltage on that 1 pF. In the
loop the reference is the DAC output, with its switch tree, its own 2 pF and the 4 pF
tap behind the tree, so the bench's kickback voltage is about twice the loop's and its
recovery follows a different time constant.

A version of the bench with the real reference was built and run outside the sign-off
configuration. It instantiates the dac cell from the sign-off netlist, fed from the board's 0.6 V
reference part, with its code pins through kit buffers at the code nearest the common
mode (code 0 for 0.44 V, code 4 for 0.51 V, code 7 for 0.58 V). The bisection steps
VOUT, on 47 nF behind 1 ohm, against the DAC level read from the operating point. The
reference capacitance comes from the deck itself, as the admittance of the reference
node at 100 MHz, and the kickback in mV is the kicked charge over that capacitance. In
its run at typical, code 4, mismatch sample 1, the node holds 2.08 pF, and a kick of
-0.15 fC is -0.07 mV.

With the final comparator at typical and 0.51 V, its first 18 mismatch runs give a mean
offset of +1.57 mV, and 23 runs of the RC bench give +1.43 mV. The version costs about
65 CPU-s a run against 14 for the RC bench (40 CPU-s with the default charge
tolerance), so the sign-off bench still uses the RC reference, and this item stays
open.
