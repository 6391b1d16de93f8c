# Low-side one-shot code step

The first low-side capacitor bank used units of 125 fF, half of the 250 fF high-side timing capacitor. In the one-shot run at typical each code step added 10.4 ns against the 11.8 ns that half of T_HS needs, so T_LS at code 7 was 4.57 T_HS instead of 5.0. The cause is about 45 fF of fixed capacitance on the high-side timing node (detector gate, switch drains, resistor body), which lengthens T_HS but isn't part of the bank's steps.

The fix is a 139 fF unit, set from the simulated T_HS rather than from the drawn capacitors, with the fixed 375 fF left as it was. Against the high-side pulse, T_LS is now 1.5 to 2 % short of T_HS (1.5 + 0.5 n) at typical and fast, and 2 to 4 % short at slow, at every code. Short is the safe side, because the coil current then can't reverse at the tracking code.
