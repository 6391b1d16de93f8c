# d_cosim port order

The first d_cosim wrapper listed its inputs from bit 0 up. In a short run with RST_N high,
every output stayed low, where the reset value of CODE is 7. d_cosim gives the first node
of a bracketed list the most significant bit of the vector, so RST_N landed on a TCODE bit
and the logic never left reset.

The fix is in `rtl/rovmep_cosim.sv`: the vectors are unpacked MSB first, in the order in
which `benches/logic.sp` lists the nodes.
