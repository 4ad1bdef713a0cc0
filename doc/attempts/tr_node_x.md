# Attempts: node X at slow and cold (tr_node_x, at least 0.45 V over the sine)

tr_node_x holds the lowest switch-source node X of four units over the sine bench's window. It was
met at every corner with 5 mV of margin at ss_n40C_1v62 (0.455 V, CI run at d10181e). Two changes
of the bias (PACEL design review, R5-3 and R5-4) took it below its limit at ss:

- the reference now tracks R_f (VREF over R_ref): at ss -40 C with high resistors IREF is 9.06 uA
  instead of 10, and every current of pacel_bias, the VSWH loop's level shift included, follows it;
- the power-down switch MPLS in series with MPL, inside the VSWH loop's level.

`signoff sim signoff/pacel.toml sine --corner ss_n40C_1v62` (2026-12-24, schematic leaves,
extracted array, MPLS at W=16): node_x_min_v 0.4291 V, VSWH 1.376-1.379 V over the sine (1.417 V
at the operating point before both changes).

## Attempt 1: MPLS widened

MPLS at W=128 L=0.25 (four fingers) instead of W=16: across it 1.6 mV instead of 16.6 mV at ss, and
at the whole circuit's operating point VSWH 1.3965 V instead of 1.3796 V and node X of unit a0
0.5116 V instead of 0.4981 V (copies of the sine deck's run folder at ss, `op` only). The dip over
the sine being ~69 mV at ss, node_x_min_v is expected near 0.443 V, still below 0.45: the
remaining ~20 mV of VSWH come from the lower reference current at ss. The CI run's figure is in the
README.

What is left: raise VSWH's level at ss by ~20 mV (the level shift MPL's density, or a level shift
that does not scale with IREF) without moving it at ff, where tr_on_off_skew (5.18 ps against 6 in
the level shifters' runs) follows VSWH the other way (PACEL notes, the flipped follower's level).
Not tried in this attempt; the row stays missed and on the open items.
