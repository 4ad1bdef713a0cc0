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

## Attempt 4: each transient's largest time step against a much finer one

Every whole-circuit and latch deck was run again at tt_27C_1v80 with its largest step changed and
nothing else, under signoff's header and start-up file (copies of `signoff sim` run folders,
2026-12-22; an earlier round run without the start-up file compared another circuit and was
discarded: PACEL notes, step checks outside signoff's start-up file). Kept:

- latch_skew_mc at 20 ps instead of 10 ps: mismatch sample 6 read 16.62 ps at 2 ps, 16.63 at 10 ps,
  16.75 at 20 ps; the bench's 30 samples and nominal run took 1,304 instead of 1,921 CPU-s.
- model_vs_tr's transistor ramp at 250 ps instead of 100 ps: every compared edge within 0.04 mV of a
  50 ps run; err_pct_fs 0.2768 (0.2767 at 100 ps). The bench took 1,156 CPU-s with seven other runs
  on the machine, so its saving is not told apart from the load.

Tried and withdrawn:

- sine at 500 ps instead of 100 ps: err_pct_fs 0.8178 / 0.8187 / 0.8184 and VDDA current
  1.57135 / 1.57138 / 1.5713 mA at 500 / 100 / 50 ps, but node_x_min_v 0.48653 against 0.48597 at
  both finer steps: the lowest dip of node X, a row with 2.5 mV of margin at ss, reads 0.56 mV high.
  It saved ~6% (585 against 624 CPU-s).
- the model's settle deck at a coarser step: not adopted; its comparison had been run without the
  start-up file and was not repeated.

Result: the clean-clone `.ci/run` of 2026-12-22 at commit b779b99 (empty HOME, 8 cores) took 50
minutes: signoff/pacel.toml 13,619 s of user CPU and 42 minutes (spec 29, faults 13),
signoff/pacel_array.toml 722 s and 4 minutes, the build and the unit tests about 1 minute. Every
figure equals the run at commit ac33d87 to its printed digits but the latch rows (16.75 against
16.63 ps at most over the 30 samples). That earlier run had taken 33,784 s and 94 minutes; attempt 4
accounts for ~600 s of the difference, and what else the machine ran during the earlier run was not
recorded, so the two CPU figures are not compared further. A second clean-clone run at commit
8f26138 (the same circuits and benches; documents, a model record and its tests added) gave the
same figures in 45 minutes: 12,906 s and 40 minutes for signoff/pacel.toml, 627 s for
signoff/pacel_array.toml.

Where the time goes (wall time of each run folder in the b779b99 run, eight at a time): sine ~730 s
a corner, powerup ~590, model ~560 (two thirds its settle deck), settle ~500, wakeup ~440,
wakeup63 ~400, model_vs_tr 977, loops 76-233, flow 225, latch_skew_mc ~40 a sample; the planted
latch fault runs the model bench again at all three corners. On 2 cores the sum needs about two
hours; on 8 the spec part is bound by its total CPU time (~27 minutes at full load), so both aims
need about 40% less simulation, which no time step or window found so far gives without moving a
figure.

## Attempt 5: integration method, device bypass, the settle deck's step, and the two configurations side by side

Each trial is one deck at tt_27C_1v80, a copy of a `signoff sim` run folder with only the named
change, run under signoff's start-up file on this machine (2026-12-23, up to six other runs beside
it), against the run folder's own result:

- Gear integration (`option method=gear`) in the whole-circuit decks: wakeup 411 CPU-s against 325
  with the trapezoidal rule, sine 581 against 585. Not adopted: nothing saved.
- Device bypass (`option bypass=1`) in the settle deck, cut to 150 ns: 72 CPU-s against 66 without.
  Not adopted.
- The settle deck's largest step: at 20 ps (as committed) 7,452 of its first 7,666 time points sit
  at the largest step, so the step bounds its time. At 40 ps it took 186 CPU-s and at 60 ps 139,
  against 307 at 20 ps, but on_off_skew_ps read 26.31 and 16.59 against 4.39 (the element current
  settles with a time constant near 20 ps, which a coarser grid of points cannot resolve). At 10 ps
  (597 CPU-s) it read 4.48 ps and t_settle_ns 4.8822 against 4.8839: 20 ps stays. The model bench
  is that deck for 84% of its time (tt, signoff sim: settle 321 s of 381 s), so the model's part
  of CI, its planted fault and model_vs_tr cannot be shortened this way either.
- Where the whole-circuit decks spend their steps (wakeup, tt): 20,810 time points in 3 us, 13,330
  of them under 50 ps, most around the clock edges: data-weighted averaging moves elements at every
  clock even at a held code, so the latches and the array switch at every edge. The time step
  (0.5 ns at most) binds only between edges.

- powerup's length (4.5 us, figures the means over 4-4.5 us): a copy at ff_85C_1v98 that wrote its
  output shows OUTP - OUTN last more than 10 mV from its final value at 3.12 us and more than 1 mV
  at 3.65 us (the reference arrives at 1.4 us, then the wake-up); over 3-3.5 us vout_err_mv reads
  5.32 against 0.54 over 4-4.5 us. At ss_n40C_1v62 the means over 3.5-4 and 4-4.5 us agree within
  0.01 mV. Not shortened: the last half microsecond is the margin that the fast corner uses.

- The two configurations side by side (`make test` started signoff/pacel_array.toml beside
  signoff/pacel.toml). The clean-clone `.ci/run` of 2026-12-23 at commit 9bd5eb3 (empty HOME, 8
  cores; the circuits of this tree, with the flipped VSWH follower and its loop bench) took 3,226 s
  (54 minutes): signoff/pacel.toml 17,529 s of user CPU and 3,154 s elapsed (spec 2,228 s, faults
  925 s), signoff/pacel_array.toml 994 s of user CPU in 467 s beside it. Every whole-circuit run
  folder took about a quarter longer than in the run at b779b99 (sine 895-918 s against ~730,
  settle 610-660 against ~500, model 692-727 against ~560, model_vs_tr 1,187 against 977); the
  array's runs on top of eight made the machine slower for all of them, and the new loop bench
  (vswh_loop, 26-39 s a corner) does not account for it. Withdrawn: the configurations run one
  after the other again. The clean-clone run of that tree (commit 771d8a0, the same circuits and
  benches, identical values.csv) took 3,148 s (52 minutes): signoff/pacel.toml 15,091 s of user CPU
  in 2,806 s (spec 1,876 s, faults 930 s), signoff/pacel_array.toml 795 s in 279 s after it. Side
  by side saved no wall time (54 against 52 minutes) and cost 2,400 s more user CPU.

Result: no change of this attempt is kept. The final tree's clean-clone run took 52 minutes on 8
cores against 45-50 for the tree of b779b99 and 8f26138: the new loop bench adds ~100 s, and every
whole-circuit run folder took longer on this day's machine than in those runs (sine 650-920 s a
corner). At about 16,000 CPU-seconds a 2-core machine would need over two hours. What is left to cut
is the simulation itself: the settle deck's 38,000 points at 20 ps, run ten times (settle, the model
at three corners and again under its planted fault, model_vs_tr), and the whole-circuit decks'
steps at every clock edge. Neither the step nor the method nor the tolerances offered a saving that
kept the figures; CI's aim stays missed.

## Attempt 6: the settle deck's step again, after the effective delay's integral was corrected

Attempt 5 rejected 40 and 60 ps because on_off_skew_ps read 26.31 and 16.59 against 4.39. Part
of that, at least, was the measurement: its integral started at the first sample after each clock
edge, which a varying time step moves from edge to edge (PACEL notes, settle: the effective delay
integrated from the first sample after the edge); today's 40 ps copy (trtol 1) read 9.01 ps with
the old code and 4.00 with the corrected one. Attempt 5's copies were not kept, so they were not
measured again. With the integral corrected, copies of the
settle deck at tt_27C_1v80 (2026-12-23, signoff's start-up file, up to seven other runs on the
machine) against the committed 20 ps; the three runs at the default tolerances also wrote the
simulator's own charge as a second reading:

| largest step, tolerances | CPU-s | on_off_skew_ps | t_settle_ns | largest single-element skew difference from a 10 ps run (ps) |
|---|---|---|---|---|
| 20 ps, default (committed) | 413-465 | 3.65 | 4.820 | 0.2 |
| 50 ps, default | 201 | 3.12 | 4.828 | 0.6 |
| 100 ps, default | 146 | 2.92 | 4.848 | 0.9 |
| 100 ps, reltol 1e-5 | 285 | 3.77 | 4.845 | 0.2 |

At 50 or 100 ps with the default tolerances the segment-B elements' skews read 0.5-0.9 ps low
(the binding figure 3.12 or 2.92 against 3.65-3.73), which is not on the safe side of a 6 ps
limit; the simulator's own charge reads them 0.4 ps low as well, so the coarse step itself
loses accuracy there, not just the measurement. At 100 ps with reltol 1e-5 the skews agree, but
the settling time, read at the last exit from a band between 100 ps samples, reads 27 ps above the
10 ps run's 4.819 ns, and a single step's up to 33 ps away (2 ps at 20 ps). Not adopted: the settle deck stays at 20 ps with the default tolerances. It would
have saved about 2,600 CPU-s of the run's ~15,000 (ten settle decks at ~260 s each), which
alone would not have brought CI within 30 minutes.

Result of attempt 6's tree: the clean-clone `.ci/run` of 2026-12-23 at commit cf21c32 (empty HOME,
8 cores; no other simulation was started on the machine during it) took 2,541 s (42 minutes):
signoff/pacel.toml 11,784 s of user CPU in 2,270 s (spec 1,435 s, faults 835 s),
signoff/pacel_array.toml 625 s in 213 s. Its benches and circuits are those of commit 771d8a0
(only the settle and wake-up measurements changed), which took 52 minutes and 15,091 s; the
decks being the same, the difference lies in what else ran on the machine then, which was not
recorded. About 12,400 CPU-seconds would take over 100
minutes on 2 cores. CI's aim stays missed.
A second clean-clone run of the same decks and circuits (commit 1458ab5: the tests and documents
changed; values.csv identical to cf21c32's), with no other simulation started on the machine,
took 2,862 s (48 minutes): signoff/pacel.toml 15,007 s of user CPU in 2,591 s (spec 1,890 s, faults
701 s), signoff/pacel_array.toml 613 s in 210 s. Runs of the same decks on this machine thus spread
by about a quarter in CPU time and wall time.

## Attempt 7: fewer long runs

Each trial below is one deck at one corner, a `signoff sim` run or a copy of its run folder run
again under the run's own start-up file, on this machine on 2026-12-23 with up to eight other
simulations beside it, so CPU-seconds are good to about a fifth. Figures are the transistors' with
the drawn array extracted, or the model's where the row is the model's.

Where the CPU goes, `signoff sim` at tt_27C_1v80 (user CPU-seconds of the whole bench): sine 877,
powerup 727, model 547 (its copy of the settle deck 480 of it), settle 533, wakeup63 450, wakeup
394, loops 229, vswh_loop 30; latch_skew_mc 1,293 for its 30 mismatch samples and the nominal run
(~43 s a run), opamp_offset 203 and unit_mc 147 for theirs, encoder_tb 37. wakeup and wakeup63 at
ss_n40C_1v62 and ff_85C_1v98 together took 949 and 946. A whole-circuit deck in steady operation
takes 121 time points a clock (50 around the rising edge, where the clock, the cosim's bridges and
the latches' inputs switch; 55 around the falling edge, where the latches and the array switch;
the rest at the 500 ps largest step), 3.5 Newton iterations a point and 16% of its points
rejected (rusage of a 1.2 us copy of wakeup63 at tt: 8,741 points, 30,283 iterations, 1,389
rejected, 77 of 117 s in the device load), about 2.4 CPU-seconds a clock.

Kept:

- The latch fault (a pull-down drawn ten times too long) is aimed at the latches' skew row at
  the nominal draw (tr_latch_skew_corners, latch_skew_mc on the extracted array) instead of
  model_sndr: `signoff run signoff/pacel.toml --only faults` caught it at 67.6-113.1 ps against
  30 at the three corners in 75 s of wall time, where the model bench under it had cost ~1,500
  CPU-s. Its effect on the model is recorded (PACEL model and its records, planted fault).
- latch_skew_mc runs to 41 ns instead of 45 (its last crossing is at 39.8 ns): the nominal run
  and mismatch sample 6 at tt read the same figures to every printed digit (latch_skew_ps 0.6 and
  10.86), 35 CPU-s a run against ~39, about 110 CPU-s over the row's 33 runs.

Tried and not kept:

- The model's element steps from a block run without the transistor op-amp (the extracted array,
  latches, clock driver and bias, with a behavioural single-pole stand-in of the fitted I-V stage
  around the kit's R_f || C_f): 70-140 CPU-s less a model run, since the 20 ps step binds at
  nearly every point and the op-amp's ~50 transistors are not where a point's cost lies; and
  every element's effective delay came out 5-10 ps later at all three corners, the worst skew
  0.5-1.6 ps higher, because the charge each step loses over the clock follows the I-V stage's
  input impedance at 10-100 MHz, which one pole does not match (detail below; PACEL notes,
  model: the element steps' block run).
- A step pacer (a dummy node, tied to nothing, whose curvature holds the steps near 20 ps from
  0.5 ns before each falling edge to 6 ns after it, 200 ps largest step elsewhere). On the settle
  deck at tt: 235 CPU-s against 533, t_settle_ns 4.8195 against 4.8200, on_off_skew_ps 3.618
  against 3.650; with an 8 ns window and finer steps 3.847, and with a 200 ps step and no pacer
  5.098. The effective delay depends on the settled level at the nA level, which the coarse
  stretch between the windows does not hold. In the model's copy of the settle deck at tt: 381
  CPU-s against 545 for the whole model bench, but sndr_db 79.200 against 79.139,
  sndr_noiseless_db 93.205 against 91.359 and tau_max_ps 20.44 against 25.79. Not kept in
  either: figures move by more than their last printed digit.
- Solver tolerances on wakeup63 at tt (450 CPU-s, t_wake_us 1.0562, i_pd_ua 0.008037): vntol
  1e-5 with abstol 1e-11, 468 s and t_wake_us 1.0565; trtol 14, 430 s and the same figures (a void trial, found in attempt 8: with the cosim's XSPICE
  devices in the deck ngspice sets trtol to 1 whatever `option trtol` says, so that run was the
  committed deck again, and its 430 against 450 s the machine's load);
  reltol 2e-3, 355 s, t_wake_us 1.0562 and i_pd_ua 0.007999 (-0.5%). The one that saves (reltol)
  moves the power-down current, a row read to three decimals at ff; not kept.
- The wake-up decks cut from 3 us to 2.5 or 2.7 us, the final value taken over the last 0.5 us
  (checked on the full records of this day's runs cut short): tt and ss unchanged, but at ff
  t_wake_us 1.1724 (2.5 us) and 1.1752 (2.7 us) against 1.1759 at D = 32, and 1.2451 against
  1.2587 at D = 63: the outputs still move by about 0.5 mV at 2.2-2.6 us there. Not kept.
- The power-up rows from the start of the D = 63 wake-up deck (VDDA ramps, the macro runs, PD,
  release) was worked out and not built: the power-up needs its 4.5 us to settle (the fast
  corner's last half microsecond, attempt 5) and the wake-up its 2.5 us after the release, and
  the 0.5 us of power-down between them costs what the wake-up deck's own first 0.5 us costs
  (1,939 of its 21,151 points), so one deck of 7.5 us would save one parse and one operating
  point, about 2 CPU-s a corner.
- loops spends ~190 of its 205 CPU-s in seven operating points (one `op`, then one before each of
  its six `ac` analyses), each of them through the failed dynamic gmin stepping of the op-amp's
  open item; nothing was changed, since a simulator option that skips the stepping would only hide
  that item. Its fix would save most of loops' ~690 CPU-s over the three corners.

Result: see the clean-clone runs below. What remains is the simulated time that the rows need
(per corner: sine 3 us, wakeup and wakeup63 3 us each, powerup 4.5 us, settle 0.77 us at 20 ps
and the model's copy of it) at about 2.4 CPU-seconds a clock, which no change of this attempt
shortened without moving a figure.

### Attempt 7 in detail: the model's element steps from a block run

The model bench and model_vs_tr each ran the whole settle deck (bias, clock driver and 22 latches,
the extracted array, pacel_opamp and pacel_fbnet, 765 ns at a 20 ps largest step) only to fit each
element's delay and time constant both ways. Tried: a block run of the same circuit and data in
which the summing nodes are held by pacel_fbnet around a behavioural stand-in of the fitted I-V
stage instead of pacel_opamp (one pole: the open-loop DC gain, the GBW, slew and output resistance
fitted to the closed stage's step, output common mode at the bias's VOCM; IBOA loaded by a
diode-connected pfet_01v8_lvt; pacel_core's wire loads and VSWH decoupling; Gear, 20 ps). The stage
decks ran first and the bench filled the block deck with their figures; everything else of the
bench stayed. Runs of 2026-12-23 on this machine (8 cores, two or three other simulations beside
each run), `signoff sim signoff/pacel.toml BENCH --corner C -j 1`, schematic leaves and the
extracted array; "before" is the committed bench (settle deck), "after" the block run (commit
058e916, its deck model/decks/steps.sp; withdrawn in the commit after it):

| figure (model unless named) | before | after | run: command, corner |
|---|---|---|---|
| sndr_db | 79.139 | 79.191 | model, tt_27C_1v80 |
| sndr_plain_split_db | 78.833 | 78.896 | model, tt_27C_1v80 |
| sndr_noiseless_db | 91.359 | 92.869 | model, tt_27C_1v80 |
| on_off_skew_fit_ps | 3.644 | 4.588 | model, tt_27C_1v80 |
| tau_max_ps | 25.79 | 26.39 | model, tt_27C_1v80 |
| fit_rms_max_pct | 5.235 | 5.114 | model, tt_27C_1v80 |
| each element's delay + tau, to P and to N (ps) | | 5.6-8.0 later | model, tt_27C_1v80 |
| bench cpu_s | 600.3 | 485.3 | model, tt_27C_1v80 |
| err_pct_fs (row model_agreement) | 0.2768-0.2796 (earlier runs, not run again) | 0.2814 | model_vs_tr, tt_27C_1v80 |
| err_rms_mv | 1.04 (2026-12-22) | 1.057 | model_vs_tr, tt_27C_1v80 |
| sndr_db | 79.654 | 79.743 | model, ss_n40C_1v62 |
| sndr_noiseless_db | 88.756 | 89.779 | model, ss_n40C_1v62 |
| on_off_skew_fit_ps | 2.779 | 3.284 | model, ss_n40C_1v62 |
| each element's delay + tau (ps) | | 5.0-6.9 later | model, ss_n40C_1v62 |
| bench cpu_s | 582.4 | 447.0 | model, ss_n40C_1v62 |
| sndr_db | 78.264 | 78.293 | model, ff_85C_1v98 |
| sndr_noiseless_db | 93.244 | 95.468 | model, ff_85C_1v98 |
| on_off_skew_fit_ps | 5.082 | 6.706 | model, ff_85C_1v98 |
| each element's delay + tau (ps) | | 7.0-10.0 later | model, ff_85C_1v98 |
| bench cpu_s | 597.2 | 452.2 | model, ff_85C_1v98 |

The step decks' own times in those bench runs (the deck's log written less the deck written, one
simulation at a time in each bench): settle deck 515 s at ss and 542 s at ff, block run 386 s at
ss, 399 s at ff, 409 s at tt and 393 s in model_vs_tr at tt. Run by hand on the same header and
netlist at tt under signoff's start-up file, the two decks wrote the same 39,105 time points, and
took 495 CPU-s (settle deck) and 428 (block run) side by side with nothing else of this work
running; an earlier pair, run at different times beside other runs, took 429 and 438. The 20 ps
step binds at nearly every point in both, and most of a point's cost lies in the latches, the clock
driver and the extracted array, not in the op-amp's ~50 transistors.

What the stand-in moved (PACEL notes, model: the element steps' block run): every element's
effective delay, both ways, 5-10 ps later at all three corners, and the segment B elements' two
directions by different amounts, so the worst on-off skew read 0.5-1.6 ps higher. The operating
point is not the cause (summing nodes 0.13 mV apart, element currents within 1 nA of the settle
deck's at tt); most likely the summing node's movement over the clock after each step is, which
follows the I-V stage's input impedance at 10-100 MHz where one pole does not match pacel_opamp.
With the open-loop GBW (36.3 MHz) in place of the fitted one (29.6 MHz) the effective delays came
out 1.6-5.3 ps early instead, and the worst skew 5.01 ps. The step pacer (a node connected to
nothing else whose curvature makes ngspice step finely only near the falling clock edges, 200 ps
largest step elsewhere) on the block run took 318 CPU-s (fitted GBW) and 300 (open-loop GBW) by
hand at tt, 18,970 points, but moved the effective delays by a further 2.2-3.4 ps and the fitted
delays and taus singly by up to 7.2 ps against the block run at 20 ps.

Not adopted: the model's steps come from the settle deck with pacel_opamp, as before. The block run
would save about 70-140 CPU-seconds a model run; it would replace seven of the settle deck's ten
runs a CI pass as it stood before the latch fault was re-aimed (the model and its planted fault at
three corners, model_vs_tr; four since), about 500-1,000 of
the pass's 12,000-15,000 CPU-seconds, not enough to bring CI within 30 minutes, at the cost of
skews 0.5-1.6 ps high, and its pacer a further ~120 s at the cost of delays and taus that no longer
follow the 20 ps run. Not run: the planted fault with the block run, model-records, the settle deck
itself with the pacer.

## Result of attempt 7's tree

Two clean clones of commit d10181e with empty HOMEs were started together on this machine
(2026-12-23, 21:40). Held to six cores (`taskset -c 2-7 bash .ci/run`): rc 0, pytest 117 passed,
signoff/pacel.toml SIGNOFF PASS (spec 33 of 33 in 2,477 s, faults 3 of 3 in 67 s against 701-835 s
in the earlier runs; 14,722 s of user CPU in 2,545 s), signoff/pacel_array.toml SIGNOFF PASS
(895 s of user CPU in 299 s), 2,914 s (49 minutes) in all; every figure of the README's table
reads as in the run at cf21c32. The bench folders' wall seconds (one thread each, so about their
CPU): sine 2,530 for three corners, powerup 2,425, model 1,623, settle 1,500, latch_skew_mc 1,463
(33 runs), wakeup 1,411, wakeup63 1,329, model_vs_tr 1,153, loops 492, flow 261, opamp_offset 213
(30 runs), unit_mc 177 (33 runs), vswh_loop 72, encoder_tb 41. The six-core run shared the machine
with the two-core one. Held to two cores (`taskset -c 0,1 bash .ci/run`): rc 0, both configurations
SIGNOFF PASS, 7,912 s (132 minutes) in all: signoff/pacel.toml 14,148 s of user CPU in 7,165 s
(spec 7,034 s, faults 130 s), signoff/pacel_array.toml 1,061 s in 680 s. That is past CI's 120
minutes; CI's aim stays missed.

## Attempt 8: the linear solver of the DC and small-signal decks, and the cosim decks' truncation tolerance

Copies of `signoff sim` run folders of the present tree, run again under their own start-up file
(`SPICE_USERINIT_DIR=<folder>/spice ngspice -b run.sp`) with one change each, on this machine on
2026-12-24 with up to seven other simulations beside them (CPU-seconds good to about a fifth);
"before" is the same folder run unchanged beside it, or the run folder's own result.

Kept: KLU (`option klu`) in the decks that still used ngspice's default sparse solver, each of which
printed every figure alike to its last digit:

| deck, corner | CPU-s before | CPU-s with KLU | figures compared |
|---|---|---|---|
| loops, tt_27C_1v80 | ~229 (attempt 7) | 110 | fs_err_pct -0.084726, the six margins (pm_dm_deg 79.6355, pm_cm_deg 66.009) |
| unit_mc, tt_27C_1v80, mismatch sample 5 | 10.2 | 5.2 | every printed current (i_unit_ua 5.13142, unit_err_pct -0.0453897) |
| opamp_offset, tt_27C_1v80, mismatch sample 5 | 9.0 | 5.2 | vos_mv -0.127001 and the rest |
| vswh_loop, tt_27C_1v80 | 39.5 | 23.3 | pm_deg 68.7431 at the three loads; `signoff sim` of the committed deck read the same |

Over a CI pass that is about 360 CPU-s in loops (three corners), 165 in unit_mc's 33 runs, 125 in
opamp_offset's 31 and 50 in vswh_loop: about 700 of ~15,000. (loops keeps its seven operating
points through the failed dynamic gmin stepping of the op-amp's open item; KLU makes each cheaper.)

Tried and not kept: the truncation-error tolerance of the decks that hold the encoder in d_cosim
(sine, powerup, wakeup, wakeup63 and model_vs_tr's ramp). With any XSPICE device in a circuit,
ngspice lowers trtol from its default 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in
every such log) unless `set xtrtol` gives another value, so these decks have run at a seven times
tighter local-error bound than the project's decks without the cosim (settle, latch_skew_mc). With
`set xtrtol=7`:

| deck, corner | CPU-s trtol 1 | CPU-s xtrtol 7 | figures, trtol 1 against xtrtol 7 |
|---|---|---|---|
| wakeup63, ff_85C_1v98 | 521 | 347 | t_wake_us 1.2587 / 1.2586; i_pd_ua 1.90436 / 1.90573; vout_final 0.4344713 / 0.4344712 V |
| wakeup63, ss_n40C_1v62 | (CI run) | 394 | t_wake_us 0.9244 / 0.9246; i_pd_ua 0.395613 / 0.395699 |
| powerup, tt_27C_1v80 | 727 (attempt 7) | 599 | ocm_err_mv 0.246819 / 0.246822; vout_err_mv 2.182 / 2.1815; vocm_v 0.6635715 / 0.6635714 |
| sine, tt_27C_1v80 | 1,042 | 754 | err_pct_fs 0.8243 / 0.8255; node_x_min_v 0.489175 / 0.492468; i_vdda_ma 1.54337 / 1.54386; vswh_pp_mv 2.9766 / 2.9700 |

The power-down phase alone (the wake-up deck to 0.55 us, ff_85C_1v98) read i_pd_ua 1.90436
(trtol 1, 500 ps largest step, the committed deck), 1.90476 (trtol 1, 20 ps), 1.90573 (xtrtol 7,
500 ps) and 1.90592 (xtrtol 7, 20 ps): the tolerance, not the step, moves it, and the committed
setting sits nearest the finest run. In the sine, node X's lowest dip read 3.3 mV high at xtrtol 7
(the row tr_node_x has 5 mV of margin at ss), the kind of under-resolved dip that attempt 4
rejected at 500 ps. Saved 17-33% a deck, but moved figures by more than their last printed digit
(t_wake_us by 2 at ss, vout_err_mv by 5 in the fourth decimal, i_pd_ua by 0.07%); not kept.

Result: the clean-clone `.ci/run` at babe1c1 (2026-12-24, empty HOME, `taskset -c 2-7`) carried
this tree's new benches too (noise63, fs_mc with 30 samples, pd_current at two VDDD levels, the sine
at two split supplies, the model's noise at three codes): signoff/pacel.toml's spec part ran from
03:53 to past 05:30, the split-supply sines alone about 25 minutes each at the end, so the six-core
run took over 100 minutes (its spec part 6,048 s, 38 of 42 items passed); the two-core run was not started, since it could not end within the
session. CI's aim stays missed, further than before.
