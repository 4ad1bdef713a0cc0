# Settle: the effective delay was integrated from the first sample after the edge

**Seen.** The settle deck at tt_27C_1v80 (a copy of the `signoff sim` run folder of 2026-12-23,
schematic leaves, extracted array, only the named option changed, signoff's start-up file) read
on_off_skew_ps = 3.64 as committed (largest step 20 ps, ngspice's default tolerances), 6.29 with
`option reltol=1e-4` at the same step, and 9.01 and 9.85 at 40 and 100 ps with `option trtol=1`.
The single elements' skews moved by up to 5.5 ps from one setting to the next, and the mean
effective delay towards P by up to 12 ps, while t_settle_ns stayed within 2 ps at 20 ps. A row
with a 6 ps limit cannot rest on a figure that moves like that with the simulator's step.

**Cause.** The measurement (benches/pacel_meas.py, step_settling), not the circuit. It integrated
(final - y) over the samples that fall between the clock edge and the next edge, so the integral
started at the first sample after the edge and left out the stretch from the edge to it. In that
stretch the current is still at its old level, so the figure lost the step times that stretch: up
to one time step, 20 ps and more. On the committed fixed 20 ps grid the stretch is nearly the same
at every edge, which moves every delay by about the same ~20 ps and leaves the skew almost alone;
with a varying step (a tighter tolerance, a larger bound) it differs from edge to edge and enters
the skew. The levels before and after a step were means over samples, which a varying step
weights as well.

**Fix.** The integral runs from the edge itself to the next edge, the current interpolated at both
ends, and both levels are averages over time (step_settling). Two tests hold it: a 20 ps grid
whose next sample comes 3 or 15 ps after each edge (the old code read 15 ps short), and a ripple
sampled ten times as densely in one half of its period as in the other, before and after a step.
Run against changed copies of the code, each test fails a copy that goes back to the old
behaviour: the integral from the first sample (one copy for the delay, one for the interpolation
at the ends), the level after as a mean over samples, and the level before as one. A copy that
ends the integral at edge + settle window passes every test, and must: the level after is the
average over the rest of the clock, so (final - y) integrates to zero over it.

**Check.** The settle.txt files of those runs, measured again with the corrected code; the
reference is the finest run (10 ps, reltol 1e-4), whose worst element reads 3.73 ps:

| run (largest step, option) | worst skew (ps) | largest single-element difference from the reference (ps) |
|---|---|---|
| 10 ps, reltol 1e-4 (reference) | 3.73 | 0 |
| 20 ps, reltol 1e-5 | 3.73 | 0.1 |
| 20 ps, as committed | 3.65 | 0.2 |
| 20 ps, reltol 1e-4 | 4.20 | 0.7 |
| 50 ps, reltol 1e-4 | 4.02 | 0.7 |
| 40 ps, trtol 1 | 4.00 | 0.8 |
| 100 ps, reltol 1e-5 | 3.77 | 0.2 |
| 100 ps, reltol 3e-4 | 3.17 | 0.8 |
| 100 ps, as committed otherwise | 2.92 | 0.9 |

A second reading of the same current, the charge integrated by the simulator itself (a copy of
I_P - I_N from two current-controlled sources into a 1 pF capacitor, in copies of the deck only),
gives the same single-element skews as the corrected code to 0.1 ps on the committed 20 ps grid.
The committed deck is kept as it was; with the corrected code `signoff sim signoff/pacel.toml
settle` (2026-12-23, schematic leaves, extracted array) reads on_off_skew_ps 3.65 / 2.79 / 5.07 and
t_settle_ns 4.820 / 4.833 / 2.859 at tt / ss / ff, against 3.64 / 2.78 / 5.07 and 4.821 / 4.834 /
2.859 from the old code in the clean-clone CI run of 2026-12-23 (commit 771d8a0). The model's own
fit of each step (model/pacel_fit.py, element_steps) already starts at the edge and is unchanged.

**The same in the wake-up measurement.** settle_time, which both wake-up benches use, took the
final value as a mean over the samples from 2.5 us on, where the simulator steps densely at every
clock edge and coarsely between them. It now takes the average over time, held by a test whose
ripple is sampled ten times as densely in one half-period as in the other (a copy with the mean
over samples fails it). On the wake.txt files of the `signoff sim signoff/pacel.toml wakeup` run of
2026-12-23 (04:05, the released circuit), t_wake_us reads 0.859 / 0.899 / 1.176 at tt / ss / ff
with the corrected code against 0.869 / 0.884 / 1.182 with the old one (the clean-clone CI run of
2026-12-23 at commit 771d8a0 read 0.869 / 0.884 / 1.182).
