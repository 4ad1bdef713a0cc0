# pacel_drivers: segment A and B lines skewed by their different loads

**Seen.** A segment B switch-gate line carries six unit switch gates, an A line one. With the
unit's switch at nfet_01v8 W=2 L=0.15 (~3 fF a gate) the lines load the latches with ~30 fF and
~13 fF. latch_tran (schematic, tt_27C_1v80, VSWH 1.15 V) with no compensation: A elements switch
53 ps before B elements, skew 57 ps against the 30 ps target.

**Cause.** The delay to the crossing is mostly the output stages charging their line; the same
driver on half the load is faster. Larger output stages only scale it down: in a scratch deck a
12 um pull-up still left ~30 ps, with more VSWH current and more load on the latch's buffers.

**Fix (since superseded).** Four dummy switch gates (one nfet_01v8 W=8 nf=4, source, drain and body on VSSA) on each
A line in pacel_drivers. latch_tran: three dummies leave A 11 ps early, four 3 ps late (skew
6.5 ps), five 16 ps late; a dummy's channel sits at 0 V where a switch's sits near 0.4 V, so four
dummies weigh as five switch gates. Cost: ~7.5 uA more from VSWH with every element toggling
(41 -> 48.6 uA). The dummies follow the unit's switch size and need a new count if it changes.

**Later.** Once the array was drawn and VSWH raised, four dummies left A elements ~20 ps early (the
drawn B lines carry ~7 fF of wire, the A lines ~1 fF); the A lines now carry seven (PACEL notes,
latch skew under mismatch and the buffers).
