* Core power switch
.subckt rovmep_power_switch OFF VDD VDD_CORE VSS

* Header
* L of 0.2 um leaks a fifth of the minimum length at ff and 70 C for 1.45 times the
* resistance: 40 um gives 109 ohm at ss, 0 C and 1.08 V (switch bench), and 16 nA off at
* ff and 70 C.
XMheader VDD_CORE OFF VDD VDD sg13_lv_pmos w=40u l=0.2u ng=4 ad=6.8p as=10.2p pd=42.72u ps=63.4u m=1 ; four 10 um fingers, drain shared inside
Cw_core VDD_CORE VSS 20f ; wire estimate, strap to the core rows

.ends rovmep_power_switch
