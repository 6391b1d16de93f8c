# DAC level error from tree gate leakage

With 1 um by 1 um transmission gates in the switch tree, the dac bench at fast (70 C) read VREF 4.0 mV high at code 0. The on NMOS switches have VDD on the gate over a 0.44 V channel, and their gate tunnelling current flows into the selected tap, whose source resistance in the string is about 3.5 Mohm. An operating point of the DAC alone showed the same error (5.1 mV), and the error scaled with NMOS gate area.

The tree NMOS devices are now 0.4 um square and the PMOS devices 3 um by 1 um, which carry most of the current at the upper taps. The code 0 error at fast fell to about 1.0 mV in a plain operating point, and the slow tree resistance at code 7 is about 76 kohm.
