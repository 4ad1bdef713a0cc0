# pacel_encoder: the loop path missed the period at ss -40 C

**Seen.** Once the slow corner was ss -40 C 1.60 V, the path from the input register d_q[0]
through the loop's arithmetic to the pointer register pb_q[1] arrived at 16.13 ns against
15.76 ns required after clock-tree synthesis (-0.37 ns). It ran through a chain of half adders
(ha_4) and an or4_1 of 1.23 ns, and repair_timing could not recover it.

**Cause.** ORFS synthesis maps against the typical library only, and the 15.625 ns period left
ABC with nothing to optimise there. The cells are about 2.1 times slower at ss -40 C 1.60 V
(dfrtp_2 into 30 fF: 0.44 ns typical, 0.92 ns slow). The kit's adder cells that the flow
maps y = d + 7, y mod 6 and (y - v1)/6 onto are slow at that corner.

**Fix.** ABC gets a 6 ns period (ABC_CLOCK_PERIOD_IN_PS), about the slow corner's period
scaled to typical with room for wires, and the adder map is left empty, so the arithmetic is
built from plain gates. After clock-tree synthesis the worst path at the slow corner was then
an output (+0.04 ns, +0.11 ns once the outputs were unbuffered), and the loop no longer limits.
