# Bias: VSWH ripple above 5 mV

**Seen.** bias_ripple (tt) with 36 pF of MIM on VSWH reported 9.6 mV peak-to-peak over 8 clocks.

**Cause.** Two things. At each falling edge the latches draw ~0.33 pC from VSWH at mid-scale
(21 uA mean at 64 MHz); 36 pF turns that into ~9 mV, far too fast for the follower to help. And the
figure took the peak-to-peak over 8 clocks, so it also counted the follower settling from its
unloaded start (a drift of ~0.6 mV a clock).

**Fix.** CSW is 44 x 30x30 um cap_mim_m3_1, 79 pF (~0.04 mm2; more than the 0.01 mm2 the area
budget gives the bias). The bench now takes the peak-to-peak inside each clock, worst of the last
8 of 24. The wake-up of so large a capacitor needed the VSWH boost (bias-wakeup note).
