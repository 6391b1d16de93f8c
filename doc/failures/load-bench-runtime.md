# Load bench run time

The first load bench ran for more than 8 CPU minutes at typical and lost the 540 and 560 mV codes to a timestep too small on the logic rail. Its transient step of 0.5 ns capped every internal step, each code ran 12 us whatever its period, and the logic rail used the board's 1 uF decoupling.

Each code now runs for about eight ring periods, sized from the period at the code above, with a step of a 300th of the run, and the logic supply is a plain source behind 2 ohm. The bench takes about 32 CPU seconds at typical and gives the same periods within 0.1 %.
