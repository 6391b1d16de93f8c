# Logic power in the locked state

The own row logic_idle_power asks for 100 nW or less from the logic in the locked idle
state, at the kit's typical Liberty. It is not met, and the leakage of the present
register set is over the limit on its own. Each attempt below was measured by the
logic_power bench (OpenSTA report_power on the Yosys netlist at the activity of an Icarus
run with a pulse on one decision in ten), except the first, which was read by hand.

| Attempt | Design | Idle power | Leakage |
|---|---|---|---|
| 0 | committed logic before clock gating, 161 flip-flops clocked every cycle | 10.9 uW | 151 nW |
| 1 | clock gates, search counts weighted by a combinational 18 x 5 bit multiply | not measured | 132 nW (Yosys and OpenSTA by hand, 789 cells) |
| 2 | weight moved into the counter as dropped ring edges, 16-bit repeat timer clocked on pulse cycles | 279 nW | 125 nW |
| 3 | repeat timer split into 4 + 12 bits with the upper part gated, root gate on CLK_BUCK ahead of its inverter | 200.0 nW | 123.4 nW |
| 4 | core power-gated behind a header switch, 27 flip-flops on VDD; leakage from an operating point on the kit's transistors at typical | 102.4 nW | 26.2 nW |

In attempt 3 the root gate's clock pin takes 23 nW at 1 MHz and the four low timer bits
29 nW, and 121 flip-flops with 530 other cells leak 123 nW.

Attempt 4 came with the fix for the efficiency at fast (`efficiency-logic-power.md`). Its
leakage is no longer the Liberty's, because the switched core draws almost nothing while
it is off. The 76.2 nW of dynamic power is now most of the figure: the root gate's clock
pin and the repeat timer, which must run on every pulse.

## Why the limit is out of reach here

A sg13g2_dfrbpq_1 leaks 0.51 nW and a clock-gate cell takes about 16 fJ from its clock pin
in every cycle. The logic must keep an 18-bit cycle counter with its handshake (21
flip-flops), an 18-bit capture and shift register, a repeat timer, two-stage
synchronisers for six pins, the codes and the state machines: about 110 flip-flops, or
56 nW. One gate must see CLK_BUCK in every cycle to pass the pulses that the repeat timer
counts and a TEST edge, which adds about 23 nW, and the adders, comparators and the energy
table leak about 0.1 nW a cell. The floor was near 100 nW before any activity. Power
gating took most of the leakage away, and the row stays pending with its best figure,
102.4 nW.
