# Search and system bench run time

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

This failure is open.

## Out of reach at the 20-minute run limit (until eb6acf8)

Neither the search nor the system bench can finish within the 20-minute limit of a
single run, whatever the ring costs, because the closed loop alone costs 6 to 8 CPU-s
per simulated us at typical (regulation bench, about 20 ms for each of its 300 to 400
steps per us). The estimates below use the bench load near 10 uW, where a 100 pJ pulse
comes about every 9 us.

| Bench | Simulated time it needs | CPU time without the ring | With a running ring |
|---|---|---|---|
| search, lock at 560 mV at the earliest (codes 7, 6 and 5) | about 345 us | about 2,100 s | 10,000 s or more |
| search, lock at the load's minimum (codes 7 down to 2) | about 735 us | about 4,400 s | 22,000 s or more |
| system, start-up from 0 V, one 4-pulse window and the shift-out | about 200 us | 1,200 s or more | 2,700 s or more |

A code change costs about 130 us: VOUT falls 20 mV on 47 nF at about 20 uA (47 us),
four pulses follow (36 us), and the window holds one pulse and four more (45 us). The
ring adds 1,525 to 3,460 steps per us (load bench deck at 580 mV, chgtol from the
default to 1e-16), so each us that it runs costs another 30 to 70 CPU-s.

The system bench was then run to its end once, by hand and with no time limit, from the
typical run folder of the CI rehearsal of eb6acf8. It took 7,230 CPU-s (120 minutes).
VOUT came within 12 mV of the code at 96.5 us, the window ran from 116.0 to 130.0 us,
LOCK rose after it, and the tester's read ended at 157.5 us. The post script read a
start-up of 96.5 us, a mean VOUT 0.12 mV below the code and a count of 88 against 89 ring
edges, so all three rows hold at typical when the run is allowed to finish. The first
10 us of start-up took 5.5 CPU-minutes, and each 10 us with the ring running in test mode
about 10 minutes.

The three recorded attempts at the search are its 60-minute limit in the 88-minute CI
run that preceded fa8b61d, the 30 us run above (47 CPU-minutes) and the 20-minute limit
of the CI rehearsal of fa8b61d. The system bench reached the 20-minute limit at every corner in that rehearsal
as well. Both rows stay in `signoff/pending` as unmet, with this analysis as their reason.

## Where it stands

The system bench now runs through at every corner in CI. The ring runs only from the last
settling pulse before a window to its capture, and the deck keeps trtol at 7, which
ngspice otherwise lowers to 1 for the whole circuit once a d_cosim device is present
(design review N15). Its runs start after about 250 CPU-minutes of earlier rows (32.5 minutes into the CI rehearsal of 27e3b98), because
signoff starts the runs in the order of the rows, and the locked limits list the system
rows after the regulation, efficiency, epulse and offset rows.

The search bench drops its second bench load, whose sweep took about 2,000 CPU-s before
the first window, and carries the bench load twice over: two copies, each with its own
ring, so every code step and window takes half the simulated time while the minimum stays
at 500 mV (2.2394 against 2.2463 pJ per cycle and copy at 500 and 520 mV, load bench with
two copies at typical). With the two load rings running for the whole run it still costs
about 30 CPU-s per simulated microsecond (a 5 us run at typical took 153 s), so a whole
search takes hours. CI runs its first 20 us, and `make search` runs it once to its lock.
Its run at e984a7d locked at code 3 (500 mV, the load's minimum) at 259.0 us after six
windows, in 11,723 CPU-s (`doc/search_typical.md`). The row stays in `signoff/pending`,
because CI cannot run it.
