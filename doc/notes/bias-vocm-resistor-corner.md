# Bias: VOCM followed the poly resistor corner

**Seen.** VOCM, the replica switch's drain and so the summing-node level, sat at 0.671 V at
ss -40 C 1.62 V in the third full run (sine, clock running) and at 0.713 V at a whole-circuit
operating point with the clock stopped, against a window of 0.60-0.68 V there (PACEL design review,
DR-6). bias_dc (summing nodes at 0.65 V, 20 uA on VSWH) with the first-cut schematic gave 0.672 V at
ss_n40C_1v62 (res high), 0.635 V with typical resistors and 0.595 V with low resistors at the same
transistor corner; 0.711 V at ff 85 C with high resistors. The VSWH follower's bias device had
0.172 V of V_SD against 0.168 V of V_dsat at ss in the full run.

**Cause.** The units' source V_DS reference YB was 15 uA x RY (res_high_po). The benches feed a
fixed 10 uA, so YB moved with the resistor's corner (+-13%) and its temperature coefficient: 0.245 V
to 0.326 V at ss -40 C. VOCM is YB plus two V_GS differences (the replica's cascode and switch), so
it moved by the same 80 mV.

**Fix.** YB no longer comes from a resistor. A narrow nfet_01v8 diode MYD (W=0.5 L=0.5 at 5 uA) sets
YG, and an lvt follower MYF (W=24 L=0.5, ~5.4 uA) puts YB one lvt V_GS below it. The difference of
those two gate voltages is nearly flat over process and temperature, because the narrow device's
threshold rises where the lvt one does. A 20 uA sink MYS on NR carries the 15 uA of MCD and MD and the
follower's bias. MTOP went from W=5 to W=3, which sets the replica switch's V_DS to 0.155 V at ss and
node X at 0.48 V there.

| bias_dc, schematic | VOCM | node X | Y (source V_DS) | VSWH |
|---|---|---|---|---|
| tt_27C_1v80 | 0.639 V | 0.508 V | 0.314 V | 1.312 V |
| ss_n40C_1v62 (res, cap high) | 0.632 V | 0.482 V | 0.294 V | 1.364 V |
| ss -40 C 1.62 V, res and cap low (rescap include swapped, outside signoff) | 0.635 V | 0.486 V | 0.295 V | 1.369 V |
| ff_85C_1v98 (res, cap low) | 0.642 V | 0.523 V | 0.330 V | 1.262 V |
| ff 85 C 1.98 V, res and cap high (swapped, outside signoff) | 0.638 V | 0.519 V | 0.329 V | 1.256 V |
| ff 85 C 1.62 V, res and cap low (crossing, outside signoff) | 0.630 V | 0.507 V | 0.324 V | 1.241 V |

Under the latches' switching load (bias_ripple, ss_n40C_1v62) node X stays at or above 0.463 V and
VSWH ripples 3.7 mV. In the whole circuit playing its sine (sine, ss_n40C_1v62, `signoff sim`) VOCM
is 0.631 V with the clock running and the error 1.18% of full scale (1.83% in the third full run);
the summing nodes sit at 0.650 V there, which the note on the summing-node offset explains. The whole core's operating point (core_dc) converges at all three corners,
which the first cut did not at ss (gmin and source stepping failed there).

Crossings not covered by the window: ss at 85 C gives 0.703 V and ff at -40 C 1.98 V gives 0.568 V
(diag runs of bias_dc outside signoff); the second is below 0.60 V, with node X at 0.454 V. Neither
is a corner of the sign-off, and neither is among the crossings that the specification lists.
