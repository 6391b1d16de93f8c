# Offset bench state and run time

## Bracket lost between transients

The first offset bench kept its bisection bracket in vectors made by let. Each tran makes a new current plot, so low, high and middle were no longer found after the first trial and every trial ran at the same input. The ngspice log of the offset bench at typical showed twelve identical trials.

The bracket then moved to the const plot, and the Python side replays the bisection from the printed decisions and fails if a step is not the expected midpoint. The present bench runs a single transient, so its bracket lives in that transient's plot, and the replay check stays.

## One transient per trial

The next version gave every trial a fresh operating point and a 1.4 us transient with two decisions, one to set the approach (a fire or a hold at 32 mV) and one at the trial level. With a plain RC as the reference it took 30.9 CPU-s a run (samples 1 and 2 at typical and 0.51 V, two runs at a time, run hAold). The operating points and the idle part of each clock period cost little. Nearly every time point falls in a clock edge or a latch regeneration, about 440 a decision with rejected steps included, so the cost follows the number of decisions, 42 a run.

The steps of one decision, averaged over the 24 decisions of a hand run of an early form of the present deck (typical, 0.51 V, sample 1):

| Part of the clock period | Accepted steps |
|---|---|
| rising edge, 0 to 2.5 ns | 65 |
| integration and regeneration, 2.5 to 50 ns | 117 |
| rest of the high phase | 16 |
| falling edge and latch reset, 500 to 520 ns | 125 |
| rest of the low phase | 15 |

Every such step moves a logic node by a full swing, so you cannot save them without loosening the tolerances that hold the latch.

## One transient per run

The bench now runs one transient per run. The control lines stop it 300 ns after each rising edge, read DEC, set the VOUT source for the next decision and resume. The decision before a trial sets its approach, so a fire leads into the next trial of the bisection approached after a fire and a hold into the other one. A forced decision at the edge of the bracket is added only where the needed polarity is missing, mostly after one bisection has finished. The bracket runs from -40 to +24 mV. A threshold near the middle of a bracket makes every later step of its bisection decide the same way. A model of the schedule, over 2,000 thresholds drawn about +1.4 mV with a sigma of 1.5 mV, needs 25.5 decisions a run on average with a bracket centred on zero and 24.2 with this one. A run now takes 22 to 29 decisions, including the first forced fire and the decision for decision time, power and kickback.

## Cost of the DAC reference

The reference is now the dac cell (see "Offset bench reference"), and it doubles the cost of every step: the cell adds 30 MOS devices and 30 rhigh resistors, each resistor with two internal nodes and a thermal node. With the string made of ideal resistors, a profiling run of the deck was 18 % faster. Kit buffers on the static code pins cost another sixth of the run time, so those pins are now held through 1 kohm.

These are CPU seconds of single-thread runs, two at a time on a shared machine, each timed from its start to its log or taken from the user time of its batch:

| Bench | Reference | CPU-s a run |
|---|---|---|
| trial per transient, 42 decisions (run hAold, typical, 0.51 V, samples 1 and 2) | RC | 30.9 |
| one transient, about 24 decisions (run hA, same samples, beside the previous row) | dac | 42.5 |
| one transient (run hA, 90 runs at typical, mean) | dac | 35.7 |
| one transient (run hA, 30 runs each at slow 0.58 V and fast 0.44 V, means) | dac | 32.3, 33.2 |
| one transient, dac replaced by 100 kohm and 1 pF (typical, 0.51 V, samples 1 to 4, by hand) | RC | 15.1 to 18.7 |

The single transient halves the cost of the bench, and the dac cell takes that gain back. The CI rehearsal of fa8b61d ran the earlier bench at 25 to 29 CPU-s a run on average, eight runs at a time.

## Mismatch follows the netlist order

The kit draws each device's mismatch in netlist order. Removing the three kit buffers on the code pins, which came before the comparator, moved sample 1 at typical and 0.51 V from a threshold of about +3 mV to about +1 mV. The comparator now comes first in the deck, so its draw does not change with the bench parts. Adding two buffers after it left every sampled input and DEC level of a short run unchanged. A given sample number therefore names a different comparator here than in the earlier benches, and only their statistics can be compared.
