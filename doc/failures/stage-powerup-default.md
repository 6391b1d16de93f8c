# Power stage off state without VDD

The first level-up shifter held the high side off without VDD through a weak long-channel nmos (gate at VIN) on `shift_b` only. That sets the DC solution, but it can't flip the latch once `shift_a` is low, because the cross-coupled load that holds `shift_b` high is far stronger. With the shifter started in its high-side-on state, the `powerup` bench at fast (VIN 2.5 V) showed V_OUT rising to 2509 mV.

The fix is a second default, a long-channel hv pmos from VIN to `shift_a` with its gate on VDD. With VDD down it turns fully on and flips the latch to high side off within about 15 ns, and V_OUT then stays below 4 mV at every corner. With VDD up it only draws a few uA while the high side conducts. The `powerup` bench now starts the shifter in the high-side-on state, so it catches this failure.
