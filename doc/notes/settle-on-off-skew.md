# Settle: an element switches later to P than to N, and its first switch after a long hold is late

**Seen.** settle with the on/off measure (schematic, tt_27C_1v80, `signoff sim`, elements flipped
for two clocks and back): on_off_skew_ps = 19.1 against the 6 ps row (worst element B6). Every
element that starts off (first step to P, then back to N) reads +17.8 to +19.1 ps; every element
that starts on (first step to N, then back to P) reads -8.9 to -11.2 ps. The first (one-clock flip)
version of the bench gave the same split (+18.3 / -9.2 to -11.6 ps).

**Reading.** Split into a part that follows the direction and a part that follows the order: the
step towards P is ~4 ps later than the step towards N, and an element's first step after a long
hold is ~14 ps later than its step two clocks after. The second part is not the bench's window:
removing the trend before each edge (a linear fit over the 10-15 ns before it) moved no element by
more than 2.6 ps.

**Cause.** Two faults in pacel_latch, found with the cut-down bench settle_probe (PACEL notes,
latch interlock float, which lists the run per suspect). (1) The middle node of each output
stage's pull-down stack floats while the element holds; a switch leaves it at -0.23 V and it
relaxes towards +32 mV over microseconds, so the next switch's delay depends on the hold: the
~14 ps part. The earlier check of these nodes read them at the operating point only, where they
are relaxed. (2) The DT inverter was driven from DB, so the write of QB slowed the write of Q:
3.3 ps later towards P, the direction part. The unit's X and cascode nodes carry no history
(X follows VSWH within 0.2 mV before every edge), and the bench and its measure are not the cause:
an element's second pair of steps, measured the same way, was on time.

**Fix.** Hold-down devices MNH1/MNH2 on the stacks' middle nodes, and an input inverter of its own
for the DT inverter (PACEL notes, latch interlock float).

**After.** settle (schematic, `signoff sim`, 2026-12-22), on the latch with both fixes and the
longer keeper pull-downs of PACEL notes, latch keeper mismatch: tt_27C_1v80 on_off_skew_ps 2.18
(worst element B6), t_settle_ns 2.40, node_x_v 0.522; ff_85C_1v98 on_off_skew_ps 4.70 (B6),
t_settle_ns 2.68, node_x_v 0.503. On the way: hold-down alone 5.95 ps at tt; both fixes before
the keeper change 2.38 ps at tt and 4.53 ps at ff.

**What is left** follows the code and the step before, not the direction or the hold, and it
comes from the blocks around the latches: start-off elements read +1.0 to +2.2 ps at tt (+2.0 to
+4.7 at ff), start-on elements -0.2 to -1.9 ps (-0.0 to -3.3 at ff), and the largest are B6 and
B0, the two elements whose first step goes the same way as the step before it (another
element's return). settle_probe_fixed (stand-ins for pacel_bias and the I-V stage, fixed VBN, VBC,
VSWH and summing nodes) reads every pair within 0.33 ps at tt and 0.23 ps at ff, where
settle_probe with the real blocks reads +3.2/+2.4 (B6), -4.2/-2.5 (B0) and +2.0/+1.6 ps (A3) at
ff. So a tail of the previous step in the bias (VSWH, VBN, VBC) or the I-V stage's summing
nodes carries into the next step; which of the two has not been run. At ss -40 C the bench has no
value (the op-amp's common-mode trouble at that corner).
