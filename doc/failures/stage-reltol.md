# Pulse energy and the relative tolerance

With reltol=1e-3 from the sign-off configuration, the `epulse` bench gave energies per pulse that scattered by about 1 % from code to code at typical, and its step figure at fast (VIN 1.5 V) read 3.6 %, over the 3 % limit. The energies at fast were also 7 to 10 % below a reltol=1e-4 run. The cause is the high-side turn-on, which the simulator delays by about 0.25 ns when it takes 1 ns steps at reltol=1e-3. The peak coil current is then 5 % low, and the energy goes as its square. One such run also stopped with "timestep too small" at the high-side turn-off.

The fix is `.option reltol=1e-4` in the `epulse` and `stage` decks. At fast the 520 mV energy is then 56.89 pJ, against 56.93 pJ at reltol=1e-5, and the step figure is 2.10 %. The runs take about 60 % more CPU time.
