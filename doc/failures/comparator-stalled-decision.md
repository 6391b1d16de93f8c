# Comparator decisions that never resolve in the simulator

In the comparator replay at typical, code 0, with the options `method=gear reltol=3e-4`
and the default charge tolerance, 10 of the 150 decisions never resolved. The latch
outputs rose to about 0.33 V, stayed 0.6 mV apart for the whole clock-high phase, and
were cleared by the next reset. DEC kept the previous decision and FIRE did not rise.
Every run still completed, so only the decisions show it: the trip point read from the
replay smeared over 0.1 to 0.5 mV at every code.

The circuit is not at fault. At that balance point the latch regenerates with a time
constant under 1 ns, but the simulator took steps of 20 to 45 ns, because the few fC
that the outputs move are below the default 10 fC charge tolerance. Gear integration
with steps that long damps a growing mode instead of following it, so the latch rang
about its balance point and never left it.

You must run the comparator with `chgtol=1e-16`. The replay then resolved each of its
1000 decisions within 22 ns. The former closed-loop workaround (`reltol=1e-4` and a
10 ns largest step) also resolved every decision at code 7, but it only bounds the step.
