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

## Attempt 2: MPF's current follows IREF, and the shunt saturated at ss

Change (pacel_bias, with the shunt's headroom: PACEL notes, bias shunt headroom): the sink MNS that
sets MPF's current is 21 units of the reference device (W=4.75 L=4.75 on NR) instead of 8 x W=4 L=1,
so the current follows IREF (97, 109, 125 uA at ss, tt, ff) rather than the short device's corner
(85, 106, 131 uA). MPF's V_SG, and VSWH with it, moves ~72 mV per e-fold of current at ss and
~116 mV at ff (MNS 8 -> 10 units: +16 mV at ss, +26 mV at ff, copies of vswh_loop's run folders):
the ss/ff ratio of the current, 1.54 -> 1.28, lifts ss and lowers ff. The shunt MSH, now hvt W=60
(saturated at ss), moves VSWH by +0.1 to +2.3 mV at ss and +3.4 to +5 mV at ff on its own; together
the two give, at vswh_loop's operating points, +10.3 to +12.9 mV at ss and -0.7 to -2.4 mV at ff
(1.4029-1.4051 V and 1.3535-1.3584 V over the three loads).

Runs (schematic leaves, extracted array, 2026-12-24):
- sine at ss_n40C_1v62, a copy of the run folder that `signoff sim signoff/pacel.toml sine --corner
  ss_n40C_1v62` wrote for this change, run by hand with ngspice (the tool starts that corner's two
  supply-split variants beside it, one process too many for the machine's share), measures by
  benches/pacel_meas.py as the bench's post: node_x_min_v 0.4506 V (0.442 V in the CI run at
  babe1c1), VSWH 1.4034-1.4057 V over the sine, vswh_pp_mv 2.29, err_pct_fs 0.885, i_vdda_ma 1.382.
- settle at ff_85C_1v98 (`signoff sim`): on_off_skew_ps 5.705 (5.76 in the CI run), t_settle_ns
  2.70, node_x_v 0.598, tail_headroom_mv 773.7.
- wakeup63 at ss_n40C_1v62 (`signoff sim`): t_wake_us 1.143 (1.112 in the CI run; the 21 MNS units
  add ~440 um2 of gate to NR).

Result: tr_node_x is met at ss by 0.6 mV on this run, which is not a margin: the row stays on the open
items until a full CI run reads it, and a further lift at ss that does not reach ff is still wanted.
Not run with this change: the sine at tt and ff, settle at tt and ss, wakeup and powerup, unit_mc,
loops and the model.
