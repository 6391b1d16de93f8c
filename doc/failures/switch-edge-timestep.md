# Closed-loop runs stop with "timestep too small"

Every bench that closes the loop through the comparator, the one-shots and the power
stage on the board coil could stop with "timestep too small". Two causes were found and
both are fixed: the charge tolerance let the step control ignore latch nodes, and the
bench's periodic sources lost the breakpoint at the end of some rising edges.

## How to reproduce a stop

The replay bench `replay_ls` fires the one-shot pair into the power stage and the board
coil once a microsecond, as the loop does, with VOUT held at the code and the tracking
low-side code. It runs 125 pulses at each of the eight codes and prints `stops`. A stop
in the loop has the same sites as a stop in the replay, and the replay costs a fifth of
a loop run. To see the nodes just before a stop, rerun the run folder by hand with
`save all` and a binary `write` after the `tran` line: the same netlist stops at the
same time on every rerun.

## Cause 1: the charge tolerance ignored latch nodes (fixed)

The default charge tolerance (`chgtol`, 10 fC) is larger than the charge that a node of
a few fF carries across a full swing. The error estimate is charge-based, so it did not
hold the step while such a node regenerated. The solver then took 10 ns steps up to the
threshold of the low-side detector and stepped straight into a cascade that takes about
0.5 ns: the detector flips, the arming latch regenerates, the ramp resets and the low side
turns off. A run at 5 ps steps through the same instant shows nothing unusual in the
circuit.

| Run (typical, `replay_ls`) | Setting | Runs that stopped | Where |
|---|---|---|---|
| first-cut netlists | reltol 3e-4, largest step 10 ns | first pulse | 0.56 us, low-side detector threshold |
| first-cut netlists | reltol 3e-4 | 6 of 8 | high-side detector (20.5 ns after the trigger), low-side detector (47 to 59 ns), high-side turn-on (0.4 ns) |
| first-cut netlists | reltol 3e-4, chgtol 1e-16 | 4 of 8 | only at trigger edges (cause 2) |

The fix is `chgtol=1e-16` in the `[spice]` options of `signoff/rovmep.toml`, with reltol
3e-4 and no largest step. The closed-loop decks lost their own workarounds (reltol 1e-4
and a 10 ns largest step). The latch and detector nodes of both one-shots also gained
wire estimates of 1 to 3 fF, and the unselected low-side timing capacitors are now
shorted to the ramp, so their bottom plates have a defined level.

## Cause 2: periodic sources lost the end-of-rise breakpoint (fixed)

With cause 1 fixed, the remaining stops fell on a rising edge of a bench source (CLK_BUCK
or the replay trigger) while the stage was idle. Three things meet there.

1. At some edges ngspice's PULSE source sets no breakpoint at the end of the rise. The
   first step after that edge is then a tenth of the step before it, about 8 ns after
   the 80 ns steps of an idle stretch, and it spans the whole edge. A likely reading of
   the ngspice source is that the source finds its place in the period with a floor of
   (t - TD)/PER, which can round down to the previous period exactly at an edge. A small deck of the replay trigger alone (a kit
   buffer behind 1 kohm, 60 us) reached 5 of its 60 rising edges this way (34.5, 39.5,
   44.5, 51.5 and 56.5 us), with a first step of 0.46 ns where the others took 0.15 ns.
2. Across that step the trigger buffer, the high-side one-shot, HSP and the level-up
   shifter all switch, and the first Newton iterate lands far off: HSP at 75 V and the
   shifter node at -280 V. The kit's PSP model has no voltage limiting in its Verilog-A,
   so nothing pulls such an iterate back.
3. At junction voltages of that size the SRH term of the kit's JUNCAP2 model,
   `1 - sqrt(1 - two_psistar / (vbi - vjsrh))`, takes the square root of a negative
   number and returns NaN (the operands trapped in `xps.XMls1`, the shifter's
   sg13_hv_nmos pull-down, were two_psistar = 0.0681 V, vbi = 0.668 V and
   vjsrh = 0.5999 V). ngspice evaluates OSDI devices at the last iterate, so every retry
   of the time point starts from the NaN, down to the minimum step.

Two diagnostic libraries preloaded into ngspice showed this; neither is part of the
project. One trapped the first invalid floating-point operation. The other logged every
device evaluation in the transient that saw a node beyond 10 V. In the replay at code 5
(typical, final netlists, the committed trigger) it logged such iterates at 10 trigger
edges from 31.5 us on, each on a first step after the edge of 7.9 ns. Nine recovered
once the step was cut. At the tenth, 56.5 us, the iterate went to NaN, which is the stop.

The same first step explains the low-side misfires of the efficiency bench
(`efficiency-low-side-misfire.md`): an iterate that wanders across a whole clock edge can
also converge with a latch in the wrong state.

The fix is in the bench sources. Every long periodic source (CLK_BUCK in `drive.sp`, the
replay trigger, the dac bench's clock) is a repeating PWL whose period starts half-way
through the low phase. Its period boundary is then never at an edge, and every corner
of every edge is a breakpoint. The three-pulse triggers of the stage and epulse benches
keep PULSE (see below).

| Run (typical, `replay_ls`, final netlists) | Trigger | Runs that stopped | Iterates beyond 10 V |
|---|---|---|---|
| codes 4 and 5 | PULSE | 2 of 2 (67.5 and 56.5 us) | at 10 edges before the stop (code 5) |
| codes 4 and 5 | full-length PWL | 0 of 2 | none |
| all 8 codes | repeating PWL (committed) | 0 of 8 | not logged |

The regulation run at typical, code 6, which stopped on a CLK_BUCK edge at 67.5 us in the
CI rehearsal of fa8b61d, ran through with the PWL clock and reads +0.03 mV (`signoff sim`,
typical, the former 90 us deck). In the CI rehearsal of eb6acf8 every regulation,
replay and offset run completed, and so did the efficiency runs at typical and slow.

What was tried before the cause was known: `itl4=40` (same stop), the KLU solver,
`pivrel=1e-2`, ideal resistors in place of every rppd, no 1 uF rail capacitor and
trapezoidal integration. Each of these only moved the stop, because each changes the step
sequence and so which edges lose their breakpoint. `rshunt=1e12` and KLU each let the
code 5 replay run through once, which shows only that the step sequence changed. None of
them is used.

## What is still open

Two stops of another kind remained. The first is cured as described below.

- The efficiency bench at fast stops 1.2 ns into a 2 ns CLK_BUCK source edge
  (5.0012 us with the PULSE clock, 8.5012 us with the PWL clock). No iterate goes beyond
  4 V there, so this is not the NaN of cause 2. A likely reading: Newton fails on one
  step, every retry starts from the failed iterate (OSDI devices are evaluated at the
  last iterate, not at the last accepted solution), and the step shrinks until the
  currents of the bench's voltage sources (named in the message, here `vls2#branch`) can
  no longer meet their absolute tolerance, at steps of 1e-19 s. A rerun that counted the
  Newton iterations of every time point (a diagnostic library, not part of the project)
  shows the last accepted point at 8.5012053 us. An earlier attempt, to 8.5014 us, swung
  the clock buffer and the comparator's clock nodes by up to 2.7 V in its first
  iterations. Every attempt after the last accepted point runs to the limit of 100
  iterations. In the one logged in full, only the rail nodes (1.8 and 1.32 V) were still
  moving after 24 iterations, by about 1e-9 V. Two diagnostic reruns cut at 12 us passed
  the instant: one with `abstol=1e-9`, the other with 10 nF rail capacitors in place of
  1 uF. Each change also changes the step sequence, so this is only consistent with the
  reading above, and neither change is used.
  A third rerun logged every one of the 1,200 unknowns at each Newton iteration from
  8.50119 us on. At the attempt to 8.5012084 us (a 3 ps step), no node moves by more than
  2.4 nV from iteration 5 to 100. The moving nodes are VIN and VDD and the internal bulk
  nodes of the sg13_hv_pmos devices on them, VIN in one iteration and VDD in the next.
  The small branch currents swing with them: one of about 3 nA (the VIN ammeter's,
  between pulses) by 1.2e-10 A, and one of about 1.3 nA (the coil's) by 2e-11 to
  6e-11 A, each iteration. Their convergence tolerance is reltol times the current plus
  `abstol`, about 2 pA, so no iterate can pass. At a 3 ps step a 1 uF rail capacitor
  adds about 5e5 S to its node, so a 2 nV swing of the rail stands for about 1 mA of
  imbalance, while nothing else in the circuit moves. That points to the solution's
  numerical floor on a node that the rail capacitor makes stiff, rather than to a
  device, and the floor is found only where a step shortens while a branch current is a
  few nA. It is not shown which part of the matrix sets the floor.
  Fix: the board rail (`rail` in benches/board.sp) now puts the 1 uF capacitor behind its
  0.5 nH mounting inductance and 10 mohm ESR, with 1 pF of pad capacitance on the pin, so
  no capacitor of more than a pF sits on a pin node. A by-hand rerun of the efficiency run
  folders of the CI rehearsal of eb6acf8 with only this change ran through at fast, at
  78.77 % (code 2), and read 82.21 % at typical as before, in 593 CPU-s against 743 s in
  CI. Any change moves the step sequence, so the run through at fast is consistent with
  the reading above and does not prove it.
  The offset bench had its own supply, 10 ohm and 10 nF at the pin with a 0 V ammeter to
  the comparator. In the CI rehearsal of 6aa47c5 one of its 270 runs (fast, 0.51 V,
  sample 30) stopped 0.9 ns after the first clock edge with steps of 6e-20 s. Its supply
  now goes through the board rail, and a by-hand rerun of that run folder with only this
  change made all 26 decisions.
- A plain PWL trigger in the stage bench stopped the same way at 2.503 us, at the end of
  the third trigger fall, after a time point had landed 0.7 fs before that corner. The
  stage and epulse benches fire only three pulses within 3 us, where no lost breakpoint
  was seen, so they keep their PULSE triggers.

The missing guard in the junction model stays a hazard for any step that crosses a fast
edge from far away. The charge tolerance (cause 1) and exact source breakpoints keep the
steps short where the circuit switches.
