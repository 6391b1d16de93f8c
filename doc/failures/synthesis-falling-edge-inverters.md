# One clock inverter per falling-edge flip-flop

Yosys mapped each of the 138 falling-edge flip-flops of the ungated logic onto
sg13g2_dfrbpq_1 with an inverter of its own on the clock pin, so 138 inverters toggled at
1 MHz. flow/logic_synth.tcl now runs opt -purge after dfflibmap, which merges them. The
gated logic has no falling-edge flip-flop: the CLK_BUCK domain is clocked from one inverter
behind the root clock gate.
