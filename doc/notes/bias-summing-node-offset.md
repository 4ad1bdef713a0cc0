# Summing nodes above VOCM at ss -40 C: not the bleed

**Seen.** In the third full run the summing nodes sat at 0.716 V at ss_n40C_1v62 against VOCM at
0.671 V (45 mV, ~29 uA a side through R_f), while the bleed sources (77 mirror units, 192.5 uA each)
are meant to carry the array's mean current so that the summing nodes equal the output common mode.

**Measured.** The bleed and the array agree to well under the ~6 uA a side that 10 mV allows. In
unit_mc, run outside signoff with the summing nodes held at each corner's VOCM instead of 0.65 V, the
virtual grounds absorb (bleed less array, both sides together):

| unit_mc copy, nominal draw | summing nodes | array | bleed | virtual grounds |
|---|---|---|---|---|
| tt_27C_1v80 | 0.639 V | 382.83 uA | 383.04 uA | 0.21 uA |
| ss_n40C_1v62 | 0.632 V | 380.23 uA | 380.50 uA | 0.26 uA |
| ss -40 C 1.62 V, res and cap low | 0.635 V | 379.55 uA | 380.06 uA | 0.50 uA |
| ff_85C_1v98 | 0.642 V | 385.23 uA | 385.41 uA | 0.18 uA |
| ff 85 C 1.98 V, res and cap high | 0.638 V | 384.99 uA | 385.13 uA | 0.14 uA |

At most 0.25 uA a side, 0.4 mV on R_f. In the whole core (core_dc, operating point) the summing
nodes equal the output common mode within 0.2 mV at every corner, and the output common mode differs
from VOCM by -0.8 mV at tt_27C_1v80, +18.3 mV at ss_n40C_1v62 and -9.7 mV at ff_85C_1v98. The
sine bench (`signoff sim`) gives the same with the sine playing: summing nodes 0.638 V against VOCM
0.638 V at tt, 0.650 V against 0.631 V at ss.

**Cause.** What is left is the common-mode loop of pacel_opamp, whose input-pair tail has 0.21 V of
V_SD at ss (core_dc); the bias cannot remove it. It is open there, not in pacel_bias.
