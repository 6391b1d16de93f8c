# Efficiency at fast once the logic's power is counted

rovmep_ctrl draws from VDD all the time the converter regulates, so the efficiency row
must count it. The efficiency bench metered only the supplies of the analog top, and the
logic's share was added by hand from OpenSTA on the typical Liberty (25 C) at every
corner, because the kit has no Liberty at ff and 70 C. That figure was about 16 times
too low at fast.

## Cause

At ff, 1.32 V and 70 C the standard cells leak some 34 times their typical leakage. On
the kit's transistor netlists, in the locked state, the 644 cells of the Yosys netlist
drew 4.33 uW (121 sg13g2_dfrbpq_1 flip-flops alone about 2.4 uW). The analog top alone
reaches 78.08 % at fast, so it leaves the logic about 1.4 uW before the 70 % row fails.
With the logic counted the efficiency at fast was 57.9 %.

## Measurement

The efficiency post script now adds the logic's power at the corner of each run, over the
same window as the pins' energy. You find each part's run in the run folder's `logic/`:

| Part | How it is obtained |
|---|---|
| leakage | ngspice operating points of the Yosys netlist on the kit's cell SPICE and the core switch, with the run's models and temperature, in the states of an Icarus run of that netlist (locked, CLK_BUCK high and low; late in a search) |
| dynamic | OpenSTA report_power at the activity of that Icarus run, on the kit Liberty at the corner's supply (1.08, 1.2 or 1.32 V), leakage column left out |
| search | the search's energy spread over the repeat interval of 2^16 pulses that follows it |

Each cell is first written into its state in a short transient of the cell alone, and the
whole netlist's operating point starts from those node voltages. With nodesets on the
outputs alone the flip-flops' latches settled in the wrong state, and the operating point
took 6 minutes of gmin and source stepping. Every node of a powered cell is then checked
against its level in the VCD.

## Fix

The logic is power-gated. Only an always-on part stays on VDD: the reset release, the TEST
synchroniser, the repeat timer, the sequencer, the held code and lock, four clock gates
and the isolation gates (27 flip-flops, 123 cells). The search, the counters, the window,
the tester and their synchronisers (102 flip-flops, 558 cells) sit in the core behind a
header switch (`circuits/rovmep_power_switch.sp`, sg13_lv_pmos 40 um by 0.2 um, 86 ohm at
typical). Locked and idle, the core is off and VDD_CORE sits at 3 mV.

| Attempt | Design | Logic at fast | Efficiency at fast |
|---|---|---|---|
| 1 | every cell on VDD | 4.48 uW | 57.9 %, from the analog top's 78.08 % |
| 2 | core behind the switch | 1.08 uW (922 nW leakage) | 71.99 % |

Attempt 2 was first measured by `signoff sim signoff/rovmep.toml efficiency --corner fast`,
and the CI rehearsal of c3b62a7 read the same figures: 80.94 % at typical (145 nW of
logic), 80.80 % at slow (87 nW) and 71.99 % at fast (1.08 uW). The margin at fast is two
points, and the always-on part's 27 flip-flops take about 520 nW of its 922 nW of leakage.

The switch bench (`benches/power_switch.sp`) turns the header on into 6.2 pF, the supply
capacitance of the whole synthesised logic, and loads it with 1 mA: 2.0 to 3.3 ns to
wake and 71 to 109 ohm over the corners. The core's own cells were not simulated on
transistors behind the switch while they count, so the supply droop at a CLK_DIG edge is
an estimate (about 0.8 pC an edge into the core's capacitance, recovered within 1 ns),
not a run.
