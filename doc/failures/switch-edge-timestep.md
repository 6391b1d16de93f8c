# Closed-loop runs stop with "timestep too small"

Every bench that closes the loop through the comparator, the one-shots and the power
stage on the board coil could stop with "timestep too small". Two causes were found. The
first is fixed. The second is a numerical fault of the kit's PSP model and is still open.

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

## Cause 2: a NaN inside the PSP model (open)

With cause 1 fixed, the remaining stops fall exactly on an edge of a bench source
(a breakpoint), while the stage is idle. Newton then fails at every step size down to the
minimum, and the node named in the message is simply the first one checked. A run with
invalid floating-point operations trapped (a diagnostic library preloaded into ngspice,
not part of the project) showed that the first invalid operation after minutes of clean
stepping is a square root of a negative number (1 - x with x = 1 + 7e-10) inside the
kit's compiled PSP 103 model. It was evaluated for `xps.XMls1`, the sg13_hv_nmos pull-down
of the level-up shifter, which is off with VIN on its drain and HSP near 0 V on its gate.
Once one iterate is NaN, every retry of that time point starts from it.

The square root is in the SRH term of the kit's JUNCAP2 junction model,
`1 - sqrt(1 - two_psistar / (vbi - vjsrh))`, where `vjsrh` is a smooth minimum of the
junction voltage and its limit `vbi - two_psistar`. The trapped operands were
two_psistar = 0.0681 V, vbi = 0.668 V and vjsrh = 0.5999 V. The smooth minimum loses the
small difference to rounding only when the junction voltage is of the order of 1e5 V, so
the first Newton iterate after the breakpoint put an absurd voltage on a junction of
that device, and the model returned NaN where a large finite current would have let
Newton cut the step and recover. A lone sg13_hv_nmos of the same size, swept in DC and
in transient across zero gate voltage at 1.8 V drain, gave no invalid operation.

| Run (typical, `replay_ls`, final netlists) | Setting | Runs that stopped |
|---|---|---|
| one-shots without the power stage (gate loads only) | reltol 3e-4, chgtol 1e-16 | 0 of 4 |
| whole replay | reltol 3e-4, chgtol 1e-16 | 2 of 8, at trigger edges (56.5 and 67.5 us) |

What was tried on the deterministic stop at 51.5 us of the first-cut stage: `itl4=40`
(same stop), the KLU solver (stops at 56.5 us), `pivrel=1e-2` (runs through there, but
the netlist with the new one-shots still stops at 34.5 us), ideal resistors in place of
every rppd (still stops), no 1 uF rail capacitor (stops at 31.5 us), and trapezoidal
integration (stops at the end of the low side instead). Each of these only moves the
stop, so none is used.

The efficiency bench on the same netlists shows the same instant from another side. In
its closed loop at typical, the low-side one-shot fired twice at a rising CLK_BUCK edge
with HSP and HSON below 10 mV, each time right after steps of 80 to 100 ns, and pulled the
coil to about -5 mA. The second of these is the stop at 46.5 us. The comparator's SR
latch showed a flip on the first step after a clock edge too (see
`comparator-stalled-decision.md`). All three point at the first iterate after a source
edge, not at the circuit.

The next steps are to find why the first iterate after a breakpoint diverges on that
node (the matrix at a first-order step from a breakpoint, with the 1 uF rails and the
47 nF output against fF nodes), and to report the missing guard in the junction model
against the kit. The `replay_ls_stops` row stays in
`signoff/pending` until then.
