# Bias: the VSWH follower's bias device had no headroom at ss -40 C

**Seen.** In the third full run the follower's bias device MPT had 0.172 V of V_SD against 0.168 V of
V_dsat at ss_n40C_1v62 (VSWH 1.448 V). At the whole core's operating point with the latches static
(core_dc, the first-cut schematic) it had 0.212 V against 0.166 V.

**Cause.** MPT was 20 units of the PMOS mirror (W=2 L=1 at 2.5 uA), so its V_dsat is the mirror's
overdrive, 0.17 V at ss -40 C, while VSWH must reach 1.36-1.41 V under a 1.62 V rail. The unloaded
follower (clock stopped, or few latches switching near D = 63) adds ~30 mV to VSWH.

**Fix.** MPT runs at a quarter of the mirror's density: 20 x W=8 L=1 with its own gate line VBT from
the diode MPTD (4 x W=8 L=1) fed 10 uA by MNT from NR. Its V_dsat is 0.087 V at ss. Lowering node X
from 0.495 V to 0.48 V at ss (see the note on VOCM and the resistor corner) also lowered VSWH by
~15 mV.

| schematic | VSWH | MPT V_SD | MPT V_dsat |
|---|---|---|---|
| bias_dc, ss_n40C_1v62, 20 uA load | 1.364 V | 0.256 V | 0.087 V |
| core_dc, ss_n40C_1v62, latches static | 1.394 V | 0.226 V | 0.087 V |
| bias_dc, tt_27C_1v80 | 1.312 V | 0.488 V | 0.103 V |
| bias_dc, ff_85C_1v98 | 1.262 V | 0.718 V | 0.115 V |
