# Closed-loop benches over the CI run limit

In the CI rehearsal of fa8b61d the regulation bench took 142 CPU-minutes over 14 runs,
and the efficiency bench reached its 20-minute run limit at typical and slow without a
figure. Each closed-loop run simulates the whole analog core on the board coil at 5 to
6 CPU-s per simulated microsecond, and both benches simulated far more microseconds than
their measurements use.

## Where the steps go

The regulation run folder at typical, code 4, was rerun by hand over 2 to 7 us and over
9 to 14 us with every node saved. Each accepted step solves 1,196 unknowns. ngspice's
`rusage all` over a 7 us run gave 2,887 accepted and 1,173 rejected time points, and
36 of the 41 s went into loading the devices, so the cost is set by the number of steps.

| Clock cycle | Accepted steps | Where they fall |
|---|---|---|
| idle (9 cycles in 10 at 20 uA) | 290 | 44 on the rising CLK_BUCK edge (kit buffer, comparator clock inverter), 57 in the decision 10 to 20 ns later (hold_out, reset_n and the FIRE mirror), 89 on the falling edge, where clock_n, hold_out, reset_n and the mirror switch one after another at 5 to 10 ps steps |
| with an HS pulse | 1,200 | 163 in the level-up shift, 96 as HSON rises, 290 as the high side turns off and LX falls, 213 as the low side turns off and the damping shifter flips, 161 on the falling clock edge as both one-shots reset |

Idle cycles therefore hold about 70 % of the steps. The steps follow the number of edges
and not their speed: a 50 fF load on CLK_BUCK, which slows its edges, cost 8 % more time
in a 7 us run.

## Fixes

You should run each closed loop only as long as its measurement needs.

- The regulation run ends as HSP falls after its fifth pulse, the least that its
  measurement from the second pulse to the last accepts. It reads +0.65, +0.27 and
  -0.15 mV at codes 0, 4 and 7 against +0.56, +0.21 and -0.06 mV for the former 90 us
  (`signoff sim`, typical), in 213, 185 and 161 s. Run side by side by hand at code 4,
  the former deck took 443 CPU-s for 90 us and the new one 185 CPU-s for 41.5 us.
- The efficiency bench runs its low-side codes one after another in one transient. The
  code pins step between two pulses once a window of 4 periods is complete, so only the
  first code waits through the two lead-in pulses, and each later code starts from the
  loop's own steady state. It runs codes 2 and 3, which bracket the ideal low-side time
  of 2.6 T_HS at 1.8 V in and 0.50 V out. Because the figure is the best of the codes
  run, a shorter list can only read low.
  With windows of 6 periods the run at typical reached the 20-minute run limit one pulse
  short of its end, on a loaded machine. With windows of 4 periods and the PWL clock it
  reads 82.21 % (code 2) and 79.49 % (code 3) at typical, and 81.55 % and 78.17 % at slow
  (`signoff sim`, both runs side by side, 13 minutes each). At fast it still stops 1.2 ns
  into a clock edge at 8.5 us ("Closed-loop runs stop with timestep too small", what is
  still open).

Note that VREF is still settling when these runs start. The operating point is taken
with the clock idle, and the comparator's kickback then pulls the tap down through the
string, about 0.3 mV over the first 5 us and then a few uV per us. At code 0 the
period means fell by 0.056 mV per period over the 90 us run, so a shorter run reads
slightly higher.

The cost per simulated microsecond is unchanged. It can only fall with fewer switching
events per clock cycle in the comparator and the power stage.

## What a step costs

The cost of a step was taken apart on a 6 us rerun of the regulation run folder at
typical, code 4, from the CI rehearsal of eb6acf8, with `rusage all` at its end and
otherwise the committed deck and options.

| Setting | Accepted | Rejected | Newton iterations | Device loading (s) | Factor and solve (s) |
|---|---|---|---|---|---|
| committed (`chgtol=1e-16`, Sparse 1.3) | 2,617 | 1,064 | 11,851 | 31.2 | 2.9 |
| KLU | 2,605 | 1,045 | 11,805 | 29.7 | 2.2 |
| `itl4=20` or `itl4=40` | 2,617 | 1,064 | 11,851 | unchanged | unchanged |
| `chgtol=1e-15` | 1,784 | 750 | 8,930 | | |
| default `chgtol` (10 fC) | 1,072 | 383 | 5,964 | | |

A `perf` profile of a 2 us run of the same folder puts 55 % of the CPU time in the kit's
PSP103 OSDI model (49 % in its evaluation), 15 % in the maths library that it calls and
21 % in ngspice itself. The loading of the devices is therefore the cost, and the matrix
solver is not. A larger iteration limit changes nothing, so every rejected time point is
rejected for its truncation error and none for the iteration limit. Only the charge
tolerance moves the count of steps, by about 2.4 times between 1e-16 and the default,
and "Charge tolerance of the transient runs" shows why 1e-16 must stay.

A switching event costs 40 to 130 steps whatever its speed, because a chain of gates and
drivers switches one after another at 5 to 10 ps steps. A pulse cycle holds six such
events (the decision, the level-up shift, HSON, the high-side turn-off, the low-side
turn-off and the falling clock edge), so a start-up that fires on every clock cycle runs
at about 1,200 steps or 25 CPU-s per simulated microsecond. A by-hand run of the system
deck at typical took 5.5 and 4.5 CPU-minutes for the first two 10 us of its start-up.
