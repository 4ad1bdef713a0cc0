# Attempts: CI within 30 minutes on 8 cores and 90 on 2

The specification's sign-off paragraph: "CI aims at 30 minutes". Each attempt below cut CPU time
without moving a figure that a row reads; what each saved was measured with `signoff sim` on this
machine (8 cores shared with other runs, so seconds are approximate).

1. **The bench reference's VCVS** (PACEL notes, bench reference's VCVS). Its supply was a VCVS
   referred to a second source, which cost ~12x the Newton iterations a time point. Referred to
   ground: a latch_skew_mc sample ~75 CPU-s instead of ~450; its 30 samples 2,490 CPU-s instead of
   15,134. Every whole-circuit bench uses the same reference.
2. **Power-up time step** at most 0.5 ns instead of 0.1 ns: ss_n40C_1v62 771 instead of 1,185
   CPU-s, the output common mode and the output error the same to 0.01 mV.
3. **Wake-up time step** at most 0.5 ns instead of 0.1 ns (both wake-up benches): wakeup63 at
   ff_85C_1v98 743 instead of 1,288 CPU-s, t_wake_us 1.5871 in both, i_pd_ua 1.3476 against 1.3492.

What stays: the whole-circuit benches (sine, wakeup, wakeup63, powerup) at three corners, about
12-14 CPU-minutes each, the model bench (~15 CPU-minutes a corner, two thirds of it the settle
deck on the extracted array, and again at every corner under its planted fault), model_vs_tr
(~37 CPU-minutes at typical) and the stock flow (~8 CPU-minutes). The whole run's CPU time is the
sum of `.ci/run`'s CPU-time lines; the figures of the last clean-clone run are in the pending row.
