* rovmep board parts

* Coil, output capacitor and LX pad
* Probe the coil current as i(v.XNAME.vcoil), positive from LX into VOUT.
.subckt board LX VOUT
* pad and ESD diode capacitance of LX, with the board trace
Cpad LX 0 0.8p
* 4.7 uH, 0.98 ohm series gives Q of 30 at 1 MHz
vcoil LX coil_a 0
Lcoil coil_a coil_b 4.7u
Rcoil coil_b VOUT 0.98
* winding capacitance, self-resonance near 70 MHz
Cwind LX VOUT 1.1p
* 47 nF X7R with its ESR
* Its 0.4 nH mounting inductance is left out: with 47 nF it rings at 37 MHz on every
* kick of VOUT, which multiplied the timepoints of the whole-circuit benches by four.
Cout VOUT cout_a 47n
Rcout cout_a 0 15m
.ends board

* Supply rail from the board
* Source resistance of the storage element, the pad capacitance, and a 1 uF board
* capacitor behind its mounting inductance and ESR.
* Keep the capacitor off the pin node. At ps steps a 1 uF capacitor on the pin made the node
* so stiff that Newton stalled on the nA branch currents of the probes, and its ESR as a
* node of its own was named in an earlier stop.
.subckt rail SRC PIN rsrc=0.5
Rsrc SRC PIN {rsrc}
Cpad PIN 0 1p
Lesl PIN cdec_a 0.5n
Resr cdec_a cdec_b 10m
Cdec cdec_b 0 1u
.ends rail

* Quiet reference from the platform
* 0.6 V reference with 2 kohm output resistance and 100 nF at the pin.
.subckt refsrc SRC PIN
Rref SRC PIN 2k
Cref PIN 0 100n
.ends refsrc
