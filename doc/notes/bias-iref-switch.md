# Bias: the IREF series switch did not conduct at ss -40 C 1.62 V

**Seen.** bias_dc at ss_n40C_1v62 (summing nodes at 0.60 V): every output current was half its value
(bleed 98 uA instead of 188 uA, IBOA 5.2 uA) and node X of the units fell to 0.32 V. The IREF pin
sat at 1.55 V, so the SoC mirror of the bench had run out of headroom.

**Cause.** The power-down switch in the IREF path was an nfet_01v8 W=2 L=0.5 with its gate on PDB
(= VDDA, 1.62 V) and its source on the reference diode (NR, 0.71 V at ss -40 C): 0.91 V of V_GS is
below that device's threshold there, with 0.71 V of body effect.

**Fix.** MSW is an nfet_01v8_lvt W=8 L=0.5. At ss -40 C 1.62 V the same bench gives 9.9 uA through
IREF, bleed 187 uA, node X 0.49 V. Its leakage when open is part of the power-down figure (bias_pd:
0.001 uA at tt; one look at ff_85C_1v98 gave 0.17 uA for bias and bleed).
