# Comparator drain imbalance after layout

## What you saw

The drawn comparator first routed every net, INP and INN included, on Metal2 tracks in
one channel between the PMOS and NMOS rows. On that extraction the comparator_cell bench
(`signoff sim signoff/comparator.toml comparator_cell`) found no decision at 3 mV at any
corner, while the schematic decided in 28 ns at slow. INP carried 10.6 fF of wiring, with
4.59 fF to `latch_q`, 1.73 fF to `mirror` and 0.98 fF to `fire_drain`. Thirty mismatch
samples of the offset bench at typical and 0.51 V gave a mean of +1.50 mV and a sigma of
1.54 mV, against +0.41 and 1.73 to 1.78 mV on the schematic, with a kick of 4.2 to 4.7 fC.

## Cause

The kick on INP was not what moved the trip point. The charge that each coupling
capacitance brought to INP was split by window in the comparator_cell deck at typical
(`signoff sim` of that bench, rerun by hand with the inner nets saved), for the hold
decision at 2.5 us:

| Window | Charge into INP | Largest parts |
|---|---|---|
| clock edge (5 ns before to 2 ns after) | -0.33 fC | `clock_n` wire -0.51 fC |
| integration (2 ns to the decision at 16.5 ns) | +1.13 fC | `fire_drain` +0.91, `hold_drain` +0.14, `tail` +0.08 |
| after the decision (to 300 ns) | +2.55 fC | `mirror` +2.07 |

`latch_q` adds 5.5 fC more after each decision that changes DEC. Everything after the
decision has decayed through the reference's 200 ns before the next edge.

The trip point was found with a variant of the same deck that steps VOUT by 0.25 mV at
each clock cycle. With the reference behind 100 kohm and 2 pF, the extracted cell held
from -3.25 mV (VOUT minus the common mode). Moving INP's couplings to `fire_drain`, `hold_drain`,
`tail` and `clock_n` over to ground, while the other nets kept them as load, moved the
trip point by no more than 0.25 mV. Removing the 0.98 fF from `fire_drain` altogether moved
it by 3.75 mV. The cause was therefore the drain load. `fire_drain` carried 6.98 fF of
wiring against 6.61 fF on `hold_drain`, and each fF of difference between the drains
moves the offset by 3 to 4 mV. With a stiff reference the same cell held from -1.75 mV,
where the schematic holds from +0.5 mV.

## Fix

INP and INN left the channel. The four inner devices of the input pair take their gate
contacts above the row. INP joins its two gates in Metal1 and rises at the pair's axis to
the kick cap, which is placed above the VDD rail with its top plate on INP. The bottom
plate (`clock_n`) is led in Metal5 to the clock buffer, so no `clock_n` line crosses
the drains. INN joins its gates in Metal2 above INP. INP now carries 2.65 fF of wiring,
most of it to VSS (0.96 fF), `tail` (0.84 fF) and `clock_n` (0.34 fF).

The drains were rebuilt so that each sees the same load:

- Both drains use the top two tracks of the channel and change tracks at the axis. `fire_drain`
  changes in Metal3, and `hold_drain` crosses over it in Metal4.
- The input pair keeps its ABBA order with a dummy at each end, but every drain strip now
  faces a strip of the other drain, and the two inner tail strips face each other. These
  tail strips join the outer ones through a Metal2 strap, so that no tail line crosses
  only `fire_drain` at the axis.
- The tail switch's gate and drain lines cross the drains on the fire side only, so stubs of
  `clock_n` and `tail` cross them at the mirror position.
- Both `fire_drain` tracks reach the axis, so `hold_drain`'s lower track runs on 0.9 um
  outward. The extracted drains then carry 5.66 and 5.65 fF.

The staircase then holds from -2.0 mV behind 100 kohm and 2 pF, and from -0.25 mV with a
stiff reference, within 0.5 mV of the schematic (-1.5 and +0.5 mV).

The kick cap was resized against the offset to the DAC at typical, as before. Without
mismatch (`signoff sim` of the offset bench with `--samples 0`, the cap edited in the run's
netlist), the offset at 0.51 V was +1.40 mV with the old 1.86 um cap, +0.64 mV at 1.6 um,
+0.33 mV at 1.45 um and 0.00 mV at 1.3 um. The cap is now 1.45 um square (3.4 fF), which
gives +0.33 mV at 0.51 V and +0.39 mV at 0.44 V, as the schematic's 5.5 fF did. The
charge that reaches the reference before FIRE rises is 3.3 to 4.1 fC at this size.

## Results

`signoff run signoff/comparator.toml -j 2` passes DRC, LVS and comparator_decision:
25.2 ns at typical, 57.6 ns at slow and 18.0 ns at fast, with 93.6 fF of wiring on
1421 um2.

With the extracted comparator in the rovmep configuration (a private copy of it with the
comparator's `layout` entry), these runs compare with the schematic figures of the CI
rehearsal of eb6acf8:

| Run | Extracted | Schematic |
|---|---|---|
| offset, typical, 0.51 V, 30 samples | mean +0.43 mV, sigma 2.00 mV | +0.41 mV, 1.73 to 1.78 mV |
| offset, fast, 0.44 V, 30 samples | mean +0.43 mV, sigma 2.47 mV | -0.13 mV, 2.12 to 2.36 mV |
| offset bench power, typical / fast | 250 to 276 nW / 439 to 476 nW | 178 nW / 322 to 330 nW |
| offset bench decision time, typical | 20.4 to 21.6 ns | 13 ns |
| replay_cmp, typical, code 4 | 125 decisions, 0 stops, 0 unresolved, -0.12 to +0.19 mV, slowest 29.2 ns | 0 stops, 0 unresolved, -0.13 to +0.19 mV, slowest 22.5 ns |
| regulation, typical, code 4 | +0.72 mV | +0.27 mV |

The sigma rises by about 0.25 mV at both corners and the power by about 80 and 130 nW,
because the wiring loads the latch nodes (15.9 fF each) and the drains. The sigma stays
within its 4 mV row. The quiescent row was not rerun with the extracted comparator, so you
must check the extra power against its 350 nW there. The kick at fast reaches 6.5 to 6.9 fC.
