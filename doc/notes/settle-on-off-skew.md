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
more than 2.6 ps. The latch's floating interlock nodes are not it either: at the operating point
they rest at 32 mV, where a recent switch leaves them. Not yet found; the next suspects are the
unit cell's node X and the cascode node, which recover slowly after a switch, so an element's
charge depends on how long ago it last switched (inter-symbol interference, which data-weighted
averaging turns into distortion as well).

**State.** Open: the row tr_on_off_skew stands on the pending list with its figure. At ss -40 C
the figure (217 ps) is dominated by the op-amp's common-mode trouble at that corner.
