# pacel_latch: the keeper's minimum-size pull-downs set the skew under mismatch

**Seen.** latch_skew_mc (schematic, tt_27C_1v80, 30 fixed-seed mismatch samples, `signoff sim`;
the 22 latches and the clock driver into the array's switch gates, VSWH, VBN and VBC from
pacel_bias): latch_skew_ps 21.6 to 50.1 ps against the 30 ps row, 24 of 30 samples over. Without
mismatch the same latches spread by 3.0 ps (latch_tran). Within one sample an element's two
directions differed by up to 23 ps (sample 1, A0: 323 ps towards P, 346 ps towards N), so the
separate P and N paths, not a common part, carried the mismatch.

**Cause.** The one-latch deck of benches/latch_one_mc.sp (one latch into a segment-B load, tt),
run as a scratch copy with a 10 mV source in series with one device's gate at a time (not kept:
it edits the cell), gave the delay's sensitivity to each device's threshold: MPO1/MPO2 2.3 ps,
MNA/MNB 1.1, MNK1/MNK2 1.1, MPS1/MPS2 0.9-1.1, MNI1/MNI2 0.8 ps per 10 mV, the rest less. The same
deck with the kit's mismatch over seeds 1-30 (ngspice run directly with signoff's header) gave
sigma 7.6 ps a transition (P minus N 9.7 ps); doubling MNA/MNB (7.5 ps) or taking MPO1/MPO2 to
9 um (7.6 ps) changed nothing, while MNK1/MNK2 at L=0.3 gave 4.4 ps. The keeper's
pull-down on Q (MNK1, gate QB) fights the pass gate while Q is written high, until QB has
fallen; at 0.42/0.15 it is the smallest device in the path, so its threshold spread set how long Q
took to rise.

**Fix.** MNK1 and MNK2 at W=0.42 L=0.5: weaker, so the write fights it less, with 3.3 times the
area. latch_one_mc (schematic, tt_27C_1v80, `signoff sim --samples 30`): tp_ps sigma 3.49,
tn_ps sigma 2.75, tpn_ps sigma 4.48 (was 9.7), delays 325-343 ps (mean unchanged at ~333 ps). A longer keeper PMOS as well (L=1) gained 0.3 ps more for 15 ps of delay, and was left.

**After.** latch_skew_mc (schematic, tt_27C_1v80, 30 samples): 14.7 to 26.1 ps (worst sample 12),
all 30 within 30 ps. latch_tran (schematic, tt_27C_1v80): skew_ps 3.05, tck_sw_ps 393.9, crossing
at least 0.873 of VSWH, hold glitch 1.44 mV.
