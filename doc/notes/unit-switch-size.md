# Unit cell: the first-cut switch needed a VSWH above the slow-cold rail's reach

**Seen.** With the first-cut switch pair (nfet_01v8 W=0.5 L=0.15) a unit carrying 5 uA with its
common source (node X) at 0.47 V and 0.15 V across the switch needs a gate of 1.40 V at tt 27 C and
1.49 V at ss -40 C (kit models, DC sweep of one device). At ss -40 C the rail is 1.62 V, which leaves
0.13 V for the PMOS follower that makes VSWH: it cannot stay saturated.

**Cause.** The narrow device's threshold (narrow-width effect) plus the body effect of a source at
0.47 V: V_GS is 0.93 V at 5 uA for W=0.5, 0.80 V for W=2.

**Fix.** Switch pair W=2 L=0.15 (final size, written beside MSP/MSN in the schematic): VSWH is 1.29 V
at tt and 1.38 V at ss -40 C 1.62 V (bias_dc, schematic), which leaves the follower's bias device
0.21 V. The gate grows to ~3 fF; one element step settles in 0.5-0.6 ns from the latch's clock edge
(bias_step, schematic, tt_27C_1v80).
