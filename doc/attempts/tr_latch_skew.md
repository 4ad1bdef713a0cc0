# tr_latch_skew: the latches' skew under mismatch (project row, at most 30 ps a sample, 30 samples, tt)

Figures are from `signoff sim signoff/pacel.toml latch_skew_mc`: the leaves' schematics with the
drawn array extracted (capacitance only), fixed seeds (signoff's default draw).

## Before
CI run of 2026-12-22 (commit 403049b): 29.1-42.1 ps over 30 samples at tt_27C_1v80, 27 over; nominal
draw 22.7 ps at tt, 19.3 at ss_n40C_1v62, 21.6 at ff_85C_1v98. Re-run on this tree before any
change (`--corner tt_27C_1v80 --samples 2 -j 2`, 2026-12-22): 35.84-38.09 ps, nominal 22.67 ps.
The split of that spread is in PACEL notes, latch skew under mismatch and the buffers: A elements
~20 ps early at the nominal draw (dummies tuned before the array was drawn and VSWH raised), and
under mismatch the latches alone carry it, most of all the buffers' pull-downs MNA/MNB.

## Attempt 1: seven dummy gates on each A line, buffers doubled
Change: pacel_drivers, A-line dummies W=8 nf=4 -> W=14 nf=7 (seven unit switch gates); pacel_latch,
MPA/MPB 2 -> 4 um (hvt), MNA/MNB 0.75 -> 1.5 um. Why: the A/B load gap of the drawn array, and the
buffers' threshold spread.
Scratch decks on the way (the bench's deck with every delay echoed, ngspice directly, tt, nominal
draw, old buffers): five dummies 16.2 ps, six 9.4 ps.
Run: `signoff sim signoff/pacel.toml latch_skew_mc --corner tt_27C_1v80 --samples 8 -j 2`
(2026-12-22): 8 samples 10.02-16.69 ps (worst sample 6), nominal 1.88 ps (349.6-351.5 ps, all
44 delays), vcross_rel_min 0.868 and more.
Verdict: met on the 8 samples run, with ~13 ps of margin. Not yet run: the 30-sample check at tt,
the nominal draw at ss_n40C_1v62 and ff_85C_1v98, and the rows that may move with it (settle's
on/off skew, the active and power-down currents, VSWH's load and ripple: three more dummy gates
per A line and the larger buffers add switched charge on VSWH and VDDA).

## Attempt 1, full check
`signoff sim signoff/pacel.toml latch_skew_mc --corner tt_27C_1v80 -j 4` (30 samples, 2026-12-22):
9.88-16.69 ps, all 30 met, worst sample 6; nominal 1.88 ps. Nominal draw at ss_n40C_1v62 2.36 ps
and at ff_85C_1v98 2.71 ps (`--samples 0`). Verdict: tr_latch_skew and tr_latch_skew_corners met.
Not run with the new latch: the sine bench (active current, VSWH ripple) and the wake-up benches.
