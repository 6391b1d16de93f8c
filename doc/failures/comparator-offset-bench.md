# Offset bench state lost between transients

The first offset bench kept its bisection bracket in vectors made by let. Each tran makes a new current plot, so low, high and middle were no longer found after the first trial and every trial ran at the same input. The ngspice log of the offset bench at typical showed twelve identical trials.

The bracket now lives in the const plot (setplot const before each let), the decisions are copied into shell variables before the transient plot is destroyed, and the Python side replays the bisection from the printed trials and fails if a step is not the expected midpoint.
