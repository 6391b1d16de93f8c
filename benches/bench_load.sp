* Bench load with its own ring
.subckt bench_load LOGIC VOUT VSS csc=1 lsc=1

* Run the core clock
* The enable is tied straight to the logic supply, whose steady 1.2 V holds the NAND's enable PMOS off above VOUT and needs no buffer.
* A ring enabled at the operating point rests at its balance point in the simulator, so the bench must raise the logic supply after it.
Xclock LOGIC clock VOUT VSS ring

* Add the replica's loads
* The clock also carries what the replica drives, the level shifter input (9.5 fF charge over swing, extracted, 0.50 V typical) and the 25 fF RING_OUT pin estimate.
Creplica_loads clock VSS 35f

* Switched capacitance
* 5 pF MIM capacitor, charged once per ring cycle
XMP_sw switched clock VOUT VOUT sg13_lv_pmos w={20u*csc} l=0.13u ng=1 ad={20u*csc*0.34e-6} as={20u*csc*0.34e-6} pd={2*(20u*csc+0.34e-6)} ps={2*(20u*csc+0.34e-6)} m=1 ; full swing within a quarter period at 0.50 V
XMN_sw switched clock VSS VSS sg13_lv_nmos w={10u*csc} l=0.13u ng=1 ad={10u*csc*0.34e-6} as={10u*csc*0.34e-6} pd={2*(10u*csc+0.34e-6)} ps={2*(10u*csc+0.34e-6)} m=1 ; matches the PMOS current
XC_sw switched VSS cap_cmim w={58u*csc} l=58u

* Leakage block
* Leakage per um grows with finger width in the lv model, so the block is scaled by the count of 10 um fingers.
XMN_leak VOUT VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m={2200*lsc} ; 11 uA at 0.50 V typical, minimum energy at 500 mV
.ends bench_load
