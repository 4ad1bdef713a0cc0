# Bias: VSWH sagged under the latches' load

**Seen.** bias_ripple (22 pacel_latch on VSWH, mid-scale data-weighted averaging, tt): the latches
draw 20-21 uA from VSWH on average, and VSWH sat 38 mV below its unloaded value; node X of the units
fell from 0.48 V to 0.44 V, under the 0.45 V that the slow-cold case needs.

**Cause.** The PMOS follower (then 8 x W=4 L=0.5 lvt) was matched to the level shift at its full
50 uA; with 20 uA taken by the load it ran at 30 uA in moderate inversion, and its V_SG fell with it.

**Fix.** Level shift MPL W=8 L=0.5 at 5 uA and follower MPF 6 x W=8 L=0.5: the follower has the level
shift's current density at 30 uA, so VSWH equals the replica's gate voltage A with a 20 uA load and
sits ~30 mV above it unloaded (weak-to-moderate inversion keeps the slope low). bias_dc with a 20 uA
mean load: node X 0.494 V against the replica's 0.489 V (tt), 0.490 V at ss -40 C 1.62 V.
