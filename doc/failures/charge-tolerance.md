# Charge tolerance of the transient runs

The `[spice]` options of the sign-off configuration set the charge tolerance
(`chgtol`). ngspice limits each time step by the estimated charge error on every
capacitance, and it accepts an error of reltol times the larger of the node's charge and
`chgtol`. A latch or detector node of a few fF carries only a few fC across a full swing.
At the default of 10 fC its charge never counts, so the step is not held back while it
regenerates. A lower `chgtol` holds the step on these nodes, and on every other small
node as well, so each bench gets slower.

You must keep `chgtol=1e-16`. Both larger values that were tried, 1e-15 and 3e-16, let a
detector or latch node escape the step control again. The nearer one, 3e-16, would have
saved about 17 % of the steps.

## How you tell the two kinds of stop apart

Two faults end a run with "timestep too small", and the node named in the message is
only the first one checked, so the message alone does not tell them apart. To see the
circuit just before a stop, rerun the run folder by hand with `save all` and a
`tran 100n <stop time> <start>` window a few hundred ns before it. Keep the stop time of
the deck, because the largest step follows from it, and the same netlist then stops at
the same instant. To look inside a run that does not stop, add `stop when time > <t>`
before the `tran` line.

| Kind | Instant | What the circuit does |
|---|---|---|
| regeneration (charge tolerance) | inside a pulse or a decision, at a threshold | a detector output slews or a latch is near its balance point, and the steps stay at 1 ns or longer |
| source edge (lost breakpoint, fixed) | exactly on an edge of a bench source | the blocks are idle, and the last steps are 20 to 100 ns long |

The second kind is described in "Closed-loop runs stop with timestep too small", under
"Cause 2". The charge tolerance changes it only through the step sequence, which decides
whether a step lands on the edge in a state that diverges. Note that the comparator
replay stopped this way although it holds no sg13_hv device, so the diverged first step
is not confined to the level-up shifter. Every run in this note used PULSE sources,
which lost the end-of-rise breakpoint at some edges. The committed benches use a
repeating PWL instead.

A regeneration that the step control misses does not always stop the run. In the
comparator it can also leave a decision unresolved, as described in "Comparator
decisions that never resolve in the simulator".

## Replay results

Every run below is a `signoff sim` run at typical of the committed netlists, with
`method=gear reltol=3e-4` and the `chgtol` shown. CPU is the user time of the run on this
machine, with other simulations running on the other cores.

### Low-side one-shot replay

`replay_ls` fires the one-shot pair into the power stage and the board coil once a
microsecond, 125 pulses at each code.

| chgtol | Code | Result | Steps | CPU (s) |
|---|---|---|---|---|
| 1e-15 | 5 | stops at 1.5628 us, low-side detector | 1,041 | 11 |
| 1e-15 | 4 | stops at 35.5627 us, low-side detector | 25,228 | 187 |
| 1e-15 | 7 | 125 pulses | 82,955 | 543 |
| 3e-16 | 0, 2, 3, 4, 6, 7 | 125 pulses | 103,686 to 109,158 | 557 to 697 |
| 3e-16 | 1 | stops at 61.5 us, trigger edge | 52,867 | 338 |
| 3e-16 | 5 | stops at 53.5 us, trigger edge | 44,740 | 268 |
| 1e-16 | 7 | 125 pulses | 127,062 | 712 |

At 1e-15 both stops fall 62.8 ns after the trigger, at the end of the low-side on-time.
The low side is on, the ramp of the low-side one-shot has reached 0.663 V, the
detector's first inverter (`doneb`) has fallen to 0.76 V in the last 1.2 ns step, and
`done` has just started to rise. This is the cascade that the first-cut netlists stopped
in at the default tolerance (the detector flips, the arming latch clears, the ramp
resets and the low side turns off). The wire estimates of 1 to 3 fF on these nodes do
not hold it at 1e-15.

At 3e-16 both stops fall exactly on the rising edge of the trigger source, after idle
steps of 70 to 90 ns, with HSP, HSON and LSP at 0 V. They are source-edge stops. At
1e-16 the CI rehearsal of fa8b61d stopped at codes 4 and 5 on trigger edges instead
(67.5 and 56.5 us).

### Comparator replay

`replay_cmp` makes 125 decisions about the trip point at each code.

| chgtol | Code | Result | Steps | CPU (s) |
|---|---|---|---|---|
| 1e-15 | 0 to 7 | 125 decisions, all resolved, slowest 21.2 ns | 41,487 to 42,890 | 242 to 309 |
| 3e-16 | 0, 1, 2, 4, 6, 7 | 125 decisions, all resolved, slowest 21.8 ns | 52,660 to 53,848 | 246 to 286 |
| 3e-16 | 3 | stops at 56.5 us, clock edge | 19,765 | 116 |
| 3e-16 | 5 | 125 decisions, one unresolved (cycle 49) | 53,711 | 271 |
| 1e-16 | 0 | 125 decisions, all resolved, slowest 18.7 ns | 63,190 | 306 |

The unresolved decision at 3e-16, code 5, had an input about 0.2 uV above the trip
point. Both latch outputs rose to 0.326 V and then stayed within 1.4 mV of each other for
the whole 450 ns, while the steps grew from 3 ns to 100 ns and the sign of their
difference flipped from one step to the next. A latch that regenerates with a time
constant under 1 ns cannot hold 0.4 mV apart for that long, so this is the simulator
damping the growing mode, which is the failure that the charge tolerance is there to
prevent. At 1e-15 every decision resolved. Whether a decision stalls therefore depends
on where the steps fall near the balance point, and a clean run at one setting does not
show that the latch is held there. One stall in 1000 decisions is enough to rule a
setting out.

The stop at code 3 falls exactly on the rising CLK_BUCK edge, with the comparator in
reset and steps of 24 to 100 ns before it, so it is a source-edge stop. The trip points
at 3e-16 agree within 25 uV with those of 1e-16 runs of the same netlists, which is
within the spread of the decisions about the trip point.

## Cost

The replica ring shows how the steps grow as the tolerance falls. These are runs of a
copy of the `ring` run folder at typical with its supply raised to 0.58 V, 2.5 us long,
with the ring, the shifter and the bench load running.

| chgtol | Steps per us | CPU (s) | Ring period (ns) |
|---|---|---|---|
| 1e-14 (default) | 1,248 | 6.7 | 90.58 |
| 1e-15 | 2,153 | 10.3 | 90.47 |
| 3e-16 | 2,767 | 18.5 | 90.44 |
| 1e-16 | 3,363 | 21.1 | 90.43 |

Against 1e-16, a setting of 3e-16 takes about 17 % fewer steps in every bench that was
run at both: `replay_ls` at code 7, `replay_cmp` at code 0, `regulation` at code 0 and
the ring. The CPU time falls by 2 %, 19 %, 20 % and 12 % in the same runs, and it varies
by about 10 % with the load on the other cores. Fewer steps do not always mean less CPU
time. The comparator replay took about 42,000 steps at 1e-15 against 53,000 at 3e-16,
and the same 240 to 310 CPU-s. In the CI rehearsal of fa8b61d the eight runs at 1e-16
took 5,844 s for `replay_ls` (two of them stopped early) and 2,584 s for `replay_cmp`.

Since 3e-16 does not hold the comparator, this saving is not available, and the CI time
must be won elsewhere, for example in the steps that a running ring takes for each
period.

## reltol 1e-3 with chgtol 3e-17

The small-node term is reltol times chgtol, so gear with reltol 1e-3 and chgtol 3e-17
holds a latch node as 3e-4 with 1e-16 does, and loosens the step everywhere else. The
CI rehearsal of dda8224 ran every bench that way (stage and epulse kept their own reltol
1e-4 with chgtol 1e-16). It took 86.0 minutes and ended in SIGNOFF FAIL.

| Bench | CPU at 3e-4, 1e-16 (27e3b98) | CPU at 1e-3, 3e-17 (dda8224) | Result at 1e-3 |
|---|---|---|---|
| system, typical | 3,658 s | 2,379 s | 91.58 us, +0.50 mV, count 95 of 96 edges |
| system, fast | 4,966 s | 3,326 s | 44.59 us, +2.21 mV, count 530 of 531 edges |
| system, slow | 3,866 s | stopped at 2.579 us | |
| replay_ls, eight codes | 819 to 870 s a run | 559 to 569 s a run | codes 2, 5, 6 and 7 stopped at 3.564, 71.564, 103.564 and 92.563 us |
| efficiency, slow | 590 s | stopped at 37.55 us | |
| replay_cmp, eight codes | 3,444 s | 2,466 s | 1000 decisions, none unresolved |
| offset, 270 runs | 8,830 s | 7,592 s | sigma within 0.015 mV |
| regulation, 14 runs | 3,225 s | 3,032 s | within 0.2 mV |

The replay stops fall 63.5 to 64.4 ns after the trigger's rising edge, and the slow
system stop 79 ns after a rising CLK_BUCK edge. Reruns of the code 2 replay folder
(3.564 us, 22 CPU-s) and of the slow system folder stopped at the same instants, and both
in the low-side one-shot's detector: the ramp has crossed the threshold, `doneb` is
falling, `done` has reached 0.46 to 0.50 V, and `armed` and the stack node `aq_x` have
risen 2 to 8 mV above VDD as `done` rises on the gates of `XMaq_p1` and `XMaq_n1`. In the
replay the power stage is quiet, with the low side on and LX near -10 mV, although
ngspice names `vin_pin`. The slow efficiency stop (50 ns after a rising edge, node
`vin_rail`) was not rerun to its instant.

Trials on copies of the code 2 replay folder of dda8224, one change each, several side by side:

| Change | Result |
|---|---|
| `itl4=50` | same stop at 3.564 us |
| `vntol=1e-7` | stop at 54.56 us |
| chgtol 1e-17 | past 3.564 us; ended by hand unfinished after 26 minutes, against 14 for a whole run in CI |
| reltol 6e-4, chgtol 5e-17 | past 3.564 us; ended by hand unfinished after 26 minutes |
| 5 fF more on `done` and `doneb` | stop at 85.56 us |
| 1 fF on the stack nodes `aq_x` and `ab_x` | stop at 85.56 us |
| 5 fF more on `armed` and `armedn` (ideal) | 125 pulses, 584 CPU-s; the other codes were ended by hand unfinished |
| 5 fF cap_cmim on `armed` and `armedn`, as on the comparator's latch, all eight codes | code 6 stopped at 56.56 us; the other seven were ended by hand unfinished |

The stop is therefore not held by a capacitor on one node of the arming latch, and the
configuration keeps gear, reltol 3e-4 and chgtol 1e-16. The saving, a third of the
system, replay and efficiency runs, needs a low-side detector whose firing the simulator
follows at reltol 1e-3.

## Other benches at 3e-16

The regulation, stage and epulse runs used the decks of commit a19c88c. Their figures at
3e-16 agree with those at 1e-16 well within the limits of their rows.

| Figure | 3e-16 | 1e-16 |
|---|---|---|
| `regulation.vout_error_mv`, code 0 | +0.568 mV (374 CPU-s, 27,837 steps) | +0.564 mV (465 CPU-s, 33,826 steps) |
| `regulation.vout_error_mv`, code 4 | stops at 36.5 us, clock edge | +0.21 mV |
| `regulation.vout_error_mv`, code 7 | -0.064 mV (359 CPU-s) | -0.06 mV |
| `stage.ths_eff_ns` | 20.13 ns | 20.1 ns |
| `stage.diode_ns` | 0.211 ns | 0.21 ns |
| `stage.i_restart_ua` | 0.002 uA | under 0.005 uA |
| `stage.runt_lsp_ns` | 0 ns | 0 ns |
| `stage.lx_lson_v` | -0.464 V | -0.46 V |
| `stage.efficiency_pct` | 83.76 % | 83.8 % |
| `epulse.step_pct`, VIN 1.5 V | 1.969 % | 1.97 % |

The 1e-16 figures come from the CI rehearsal of fa8b61d, except the code 0 regulation
run, which was repeated on this machine. The stop of the code 4 regulation run at 3e-16
falls exactly on the rising CLK_BUCK edge, with the loop idle and steps of 20 to 100 ns
before it, so it is a source-edge stop. The stage run took 43 CPU-s and the epulse run at
VIN 1.5 V took 297 CPU-s at 3e-16.
