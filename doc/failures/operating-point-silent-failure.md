# Regulation run from a failed operating point

A regulation run at slow, code 0, read -431.6 mV (`signoff sim`, slow, a trial deck
whose code and enable pins were held through 1 kohm instead of kit buffers). Its log
shows that gmin and source stepping both failed and ngspice fell back to a transient
operating point. The run then started with VOUT at -2.9 mV instead of the 440 mV that
`.ic` asks for, and VREF06 at 31 mV instead of 0.6 V, so the loop spent the run charging
the output. signoff still took the figure, because the post script measured what it
was given.

The same deck with the kit buffers on the pins found the operating point, with VOUT at
440.0 mV and VREF at 439.97 mV at the first time point. The held pins were dropped for
that reason, although they had saved 7 % of the time in a 7 us run.

The post scripts of the regulation and efficiency benches now check that VOUT starts
within 1 mV of the value that the deck sets, and fail otherwise. You should look for
"Transient op started" in the log of any closed-loop run whose figure looks wrong.

## With the drawn cells extracted

The CI rehearsal of 6aa47c5 hit the same failure at slow, codes 0, 4 and 7, and the
post script stopped each run as it should (VOUT started 443, 519 and 579 mV from the
code). Trial operating points of the slow code 0 run folder showed that the outcome
turns on the numerical path and not on one cell. It failed with every drawn cell
extracted and with the old rail, and also with only the comparator extracted. It
succeeded with all three drawn cells as schematics and the old rail, with the old
schematics and the new rail, and with only the one-shot or only the level shifter
extracted. Coupling capacitors and the rail's inductor do nothing at DC, so the gmin
stepping at 0 C and ss is marginal here, and any change to the matrix can tip it.
A larger iteration limit (`itl1=500`) and more gmin and source steps did not help.

The regulation deck now sets `.option rshunt=1e12`, a 1 Tohm shunt from every node to
ground (1 pA at 1 V). With it, gmin stepping converged at slow, codes 0, 4 and 7, and VOUT
started at the code. This is a workaround for a weak operating point, not a cure, and
the check in the post script stays. The regulation and step decks carry it.

## In the system bench

The system bench starts from an empty output. In the CI rehearsals of 27e3b98 and dda8224
its slow run failed in gmin and source stepping and fell back to a transient operating
point, which left VOUT at 0 V and VREF06 at 0.6 V (27e3b98), and signoff noted that a node
may float. Trial operating points of a copy of the slow run folder of 27e3b98 (a 2 ns
transient) fell back the same way without the shunt and converged in dynamic gmin
stepping with `.option rshunt=1e12`, with the configuration's options of either commit.

With the shunt in the system deck, the CI rehearsal of b757032 found the operating point
at every corner, met the system rows at typical and slow (91.561 us, +0.35 mV, 102 of 102
edges; 135.577 us, -0.02 mV, 18 of 18), and stopped the fast run with "timestep too
small" at 37.0006 us. A rerun of its folder by hand stopped at the same instant: 0.6 ns
into the falling edge of the CLK_BUCK source, after a 38 ns step with every block idle,
VOUT at 448.5 mV on its way up. This is the source-edge kind of stop in "Charge tolerance
of the transient runs". It was not traced further, and the shunt came out of the system
deck again, so its slow run still starts from the transient fallback.
