# Offset bench reference

The offset bench used to drive the comparator's reference input from an ideal source
through 100 kohm and 1 pF. In the loop the reference is the DAC output, with its switch
tree, its own 2 pF and the 4 pF tap behind the tree, so the bench's kickback voltage was
about twice the loop's and recovered with a different time constant.

The bench now instantiates the dac cell from the sign-off netlist at the code nearest the
common mode (code 0 at 0.44 V, code 4 at 0.51 V, code 7 at 0.58 V). VREF06 comes from the
board's 0.6 V reference part and the code pins are held static through 1 kohm. The
bisection moves VOUT, which sits on 47 nF behind 1 ohm, against the DAC output. The
node's capacitance is read from its admittance at 100 MHz (1.88 pF at fast to 2.28 pF at
slow), and
kickback_mv is the kicked charge over that capacitance.

## Reference droop while clocked

Once the clock runs, the comparator pulls the DAC output below its operating point. The
kick at each edge returns most of its charge, and what remains can leave the 2 pF output
and the tap only through the string. In the runs below the output, sampled 5 ns before
each edge, fell over a run of 22 to 29 cycles by 0.64 to 0.78 mV at typical, 0.06 to 0.09
mV at slow and 1.35 to 1.40 mV at fast, and at typical it was still falling by about 0.02
mV a cycle at the end.

A bench that sets VOUT against the reference of the operating point reads this droop as
offset. The first version of this bench did so, and by its last trials the input sampled
at the pins was 0.65 mV below the input it had set. The bench now sets VOUT against the
reference as sampled before the previous edge, and takes each threshold from the sampled
input of the two trials that bound it. The remaining difference between the sampled and
the set input at those trials is printed as input_error_mv (0.005 to 0.055 mV), and the
droop over the run as reference_droop_mv.

In the loop the droop lowers the trip point together with the offset. Count it with the
kickback in the regulation budget, not in the comparator offset.

## Results

These come from `signoff sim` of the offset bench, 30 mismatch samples at each point
(run hA): typical at the three common modes, slow at 0.58 V and fast at 0.44 V. All 150
runs finished, including sample 27 at typical and 0.58 V, which had stopped on a clock
edge in the earlier bench. Kick and droop are means over the samples.

| Corner and common mode | Mean offset | Sigma | Kick at the decision | Droop over the run |
|---|---|---|---|---|
| typical, 0.44 V | +0.34 mV | 1.78 mV | +1.24 mV | -0.75 mV |
| typical, 0.51 V | +0.41 mV | 1.74 mV | +0.77 mV | -0.67 mV |
| typical, 0.58 V | +0.50 mV | 1.73 mV | +0.43 mV | -0.65 mV |
| slow, 0.58 V | +0.98 mV | 1.59 mV | -0.62 mV | -0.07 mV |
| fast, 0.44 V | -0.13 mV | 2.36 mV | +2.78 mV | -1.37 mV |

The reference itself moves the offset and not its spread. The same deck with the dac
replaced by 100 kohm and 1 pF, run by hand on the same draws (typical, 0.51 V, samples 1 to
4), read 0.86 to 0.92 mV higher on every sample.

The earlier bench, with the RC reference, gave at the same points means of +1.29, +1.42,
+1.71, +2.58 and +0.41 mV and sigmas of 1.58, 1.54, 1.50, 1.49 and 1.86 mV (CI rehearsal
of fa8b61d). Note that a sample number names a different comparator in the two benches,
because the kit draws mismatch in netlist order (see "Offset bench state and run time").
The sigma row's slow points at 0.44 and 0.51 V and fast points at 0.51 and 0.58 V have not
been run with this bench.
