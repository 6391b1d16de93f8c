# OpenSTA clock pins ignore the VCD

With CLK_BUCK and CLK_DIG defined as clocks, report_power charges every ungated pin of a
clock network at its clock's rate and ignores the VCD there. CLK_DIG then toggled at
50 MHz in every state, and the locked logic read 6.45 uW instead of 279 nW.

flow/logic_power.tcl creates both clocks for read_vcd, which checks the simulated period
against them, and deletes them before report_power. Every pin then takes its activity from
the VCD, and the bench fails if any pin is left without it or if CLK_BUCK does not toggle
at 1 MHz.
