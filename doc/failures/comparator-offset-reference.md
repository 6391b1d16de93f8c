# Offset bench reference behind a plain RC

The offset bench drives the comparator's reference input from an ideal source through
100 kohm and 1 pF, and turns the kickback charge into a voltage on that 1 pF. In the loop
the reference is the DAC output, with its switch tree, its own 2 pF and the 4 pF tap
behind the tree, so the bench's kickback voltage is about twice the loop's and its
recovery follows a different time constant.

A version of the bench that instantiates the dac cell from the sign-off netlist was
built and run at typical (90 runs). It fed the DAC from the board's 0.6 V reference part,
set its code pins through kit buffers to the code nearest the common mode, and took the
reference capacitance from the admittance of the reference node at 100 MHz. The node
held 2.07 to 2.08 pF, and the kick at 0.51 V was -0.02 to -0.17 mV. The offset sigma was
1.26, 1.24 and 1.24 mV at 0.44, 0.51 and 0.58 V, with 1 of the 90 runs stopped on a clock
edge.

That version costs 66 CPU-s a run against 14 s for the RC reference, about 300
CPU-minutes for the 270 runs of the offset row, which CI cannot hold today. The RC
reference therefore stays in the bench, and this failure is open until the comparator
simulates faster. The pending item `offset-dac-reference` holds it.
