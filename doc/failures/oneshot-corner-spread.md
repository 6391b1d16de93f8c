# One-shot on-time spread over corners

With a balanced threshold detector (0.3/0.13 um nmos against a 2/0.13 um pmos), the high-side pulse followed the RC product of rppd and cap_cmim closely. In the `stage` bench the effective on-time was 22.8, 25.8 and 20.3 ns at typical, slow and fast. Scaled to 20 ns at typical, slow would have been 22.6 ns. That leaves little margin under the 24 ns limit once mismatch and layout are added.

The fix is a longer detector nmos (0.3/0.5 um). The threshold then sits near VDD - |Vtp|, which falls at slow (high |Vtp|, 1.08 V) and rises at fast, against the RC spread. The `stage` bench now gives 20.06, 21.02 and 19.34 ns at typical, slow and fast. Both one-shots use the same detector, so T_LS / T_HS still tracks over the corners.
