# Search bench run time

The search bench cannot reach lock within its 60-minute limit. A 30 us run of the search
deck at typical (its stop time cut to 30 us, committed circuits, `method=gear reltol=3e-4
chgtol=1e-16`) took 47 CPU minutes, and its first window had opened at 22.0 us and not
yet closed. A search from code 7 to the load's minimum at 500 mV needs several hundred
microseconds.

The time goes into steps. Every accepted step solves the whole circuit, about 1,100
unknowns, in about 20 ms. While a replica ring runs, the step stays near 60 ps (median
of that run), so the run took 6,900 steps per microsecond after 21.5 us. With no ring
running, the same circuit takes about 200 steps per microsecond. You can see this in
3 us runs of the same deck at typical, where the closed loop's own ring had not started
yet and a second ring ran on its own supply:

| 3 us run | Steps | CPU (s) |
|---|---|---|
| no ring running, reltol 3e-4 | 610 | 13 |
| ring and shifter running, reltol 3e-4 | 6,546 | 125 |
| ring, shifter and bench load running, reltol 3e-4 | 7,200 | 164 |
| ring, shifter and bench load running, chgtol 1e-16 added | 18,665 | 316 |

The ring alone shows the same in the load bench at typical: its 1 us run at 580 mV takes
1,255 steps at reltol 3e-4 and 3,406 with chgtol 1e-16, about 110 and 300 steps per ring
period. The charge tolerance that holds the latch nodes therefore costs the search about
2.6 times its steps.

This failure is open. The search can run to lock in CI only once a running ring needs far
fewer steps per period.
