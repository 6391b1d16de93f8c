# Whole search on transistors at typical

`make search` runs the search bench (`benches/search.sp`) once, outside CI, from the start
at code 7 until LOCK rises. Every analog block is on transistors, with the comparator, the
level shifter and the high-side one-shot from their extracted layouts, and the logic runs in
d_cosim in normal mode with 4-pulse windows. The bench load is there twice over, each copy
with its own ring, so its minimum stays at 500 mV while code steps and windows take half
the simulated time. The run is at typical (VIN 1.8 V, VDD 1.2 V, 27 C), starts from VOUT at
580 mV, and has no time cap.

A whole search cannot run in CI, so CI runs the bench's first 20 us, which end inside the
first window at code 7, and the row
search_typical stays in `signoff/pending` with this run as its best figure.

## Result

| Item | Value |
|---|---|
| Commit | e984a7d |
| Locked code | 3 (500 mV), the bench load's minimum (load bench at typical: 2.2393 pJ per cycle at 500 mV, 2.2463 at 520 mV) |
| LOCK rises at | 259.0 us |
| Windows, decisions | 6, 5 |
| CPU time | 11,723 s (195 CPU-minutes, ngspice on one thread, with the 0.1 us netlist run of about 15 s) |
| Wall time | 210.4 minutes, beside other simulations on an 8-core machine |

At e984a7d the ring and shifter ran from the no-fire decision that starts a window's
settling. The logic of later commits starts them at the last settling pulse. That changes
only how long the ring runs before each window, not which edges each window counts.

## Windows

Each count is the ring's rising edges inside the window, read from the waves by the bench's
post script. The logic compares counts scaled by each code's pulse energy, and these raw
counts agree with every step it took.

| Window (us) | Code | mV | Ring edges | Next step |
|---|---|---|---|---|
| 14.0 to 21.0 | 7 | 580 | 76 | down |
| 43.0 to 52.0 | 6 | 560 | 84 | down |
| 77.0 to 88.0 | 5 | 540 | 86 | down |
| 119.0 to 133.0 | 4 | 520 | 90 | down |
| 170.0 to 188.0 | 3 | 500 | 93 | down |
| 234.0 to 255.0 | 2 | 480 | 86 | back up to 3, and lock |

## Running it again

You need about three and a half hours on one core. The target builds the netlist with
`signoff sim` in a 0.1 us run, sets the run length to 1500 us, runs ngspice by hand in
`build/search/netlist/spec/search/typical_search_stop_0.1u`, prints its progress every ten
minutes, and writes the post script's output to `build/search/summary.txt`. ngspice writes
the waves only at the end of the run, so a run that is stopped early leaves none.
