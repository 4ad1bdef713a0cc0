PACEL design review
===================

This table keeps every fault found in the plan and in what landed, with the case that fails, its
severity, the fix (or why there is none) and the bench or run that covers it. DR-1 to DR-6 come
from the review of the plan before any circuit existed, R2-1 and R2-2 from its second reading, and
R3-1 to R3-12 from the review of the first landing. R3-13 to R3-19 were found by that round's own
runs, and R4-1 onwards by the runs of the model, the encoder's logic checks and its flow. R5-1 onwards come from the review of the landing at ef3d20a, R6-1 from power-up runs of the circuit of 7e9d366. Severity: *high* breaks a binding row or the function, *medium* hides or misreads a figure,
*low* costs margin or time.

Figures name the run that made them. "CI run" is the clean-clone ``bash .ci/run`` of 2026-12-22
recorded in the README's results table; "sim" runs are ``signoff sim CONFIG BENCH --corner C`` of
the same day. Every whole-circuit figure is from the transistors of the leaf schematics with the
drawn array extracted (capacitance only); the extracted array is judged alone in
``signoff/pacel_array.toml``. What is not met stands on the pending list (``signoff/pending``), which
CI prints.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - DR-1
     - Class-A stage 2 starves at codes 0 and 63: one output sources 350 uA into R_f, the driver
       keeps 75 uA and the mid-code margin of 60 deg falls to 27-44 deg.
     - high
     - Bleed sources of 192.5 uA into each summing node carry the array's mean current; stage 2
       at ~330 uA a side.
     - loops bench, worst of codes 0, 32 and 63 with the array and the 5 pF + 20 kOhm load
       (rows tr_pm_iv, tr_pm_cm): 79.6/66.0 deg at tt, 87.5/70.2 at ss, 72.7/62.1 at ff (CI run)
   * - DR-2
     - Power-down keeps the reference flowing and the latches toggling: 5x the 2 uA row.
     - high
     - Series switch on IREF, IREF from a PMOS mirror on VDDA in every whole-circuit bench, the
       encoder's synchronised pd freezes E1/E2 at mid-scale, the latch clock is gated.
     - wakeup bench, VDDA current over 0.2-0.5 us with the clock running (row tr_pd_current):
       1.32 uA at ff_85C_1v98 (CI run)
   * - DR-3
     - VSWH too low at ss -40 C, node X falls to 0.33-0.40 V and the cascode leaves saturation;
       the rail's load follows the code.
     - high
     - VSWH from a replica of switch, cascode and source through a follower; switch pair W=2.
     - sine bench: lowest node X of four units and VSWH's excursion over the sine (rows tr_node_x,
       tr_vswh_ripple)
   * - DR-4
     - The sine bench's ideal path would fail a perfect circuit (wrong code mapping, latency,
       too few settling clocks, all-zero reset).
     - high
     - Ideal current I_u (2D' - 63) with D' through the same registers, 48 clocks at mid-scale,
       mid-scale reset, errors read at rising edges.
     - sine bench (rows tr_sine_typical, tr_sine_corners): 0.895% FS at tt, 1.144% at ss
       (CI run)
   * - DR-5
     - The bias line cannot settle in the wake-up budget, and the D = 32 row cannot see it.
     - high
     - VBN diode branch at 40 uA with a boost comparator; wake-up also at D = 63.
     - wakeup and wakeup63 benches (rows tr_wakeup, tr_wakeup_stretch, tr_wakeup_d63): at D = 32 0.769 us at tt,
       0.666 at ss, 1.219 at ff (CI run)
   * - DR-6
     - The summing-node window closes at ss -40 C: the input pair's tail runs out of V_SD.
     - high
     - Input pair's n-well on its source; VOCM held in its window; tail V_SD printed.
     - powerup bench, VOCM at every corner (rows tr_vocm_window_ss, tr_vocm_window); settle bench,
       the tail's V_SD less V_dsat (row tr_tail_headroom)
   * - R2-1
     - The op-amp can latch with both outputs high after power-up (542 mV of common-mode error at
       ss).
     - high
     - Start-up detector on the CMFB's sense half (PACEL notes, op-amp latched after power-up).
     - powerup bench (rows tr_powerup_ocm, tr_powerup_vout)
   * - R2-2
     - Switching to P against switching to N is not measured, though DWA turns the difference
       into error that follows the signal.
     - medium
     - Each element's effective delay both ways, project row at most 6 ps.
     - settle bench (row tr_on_off_skew), array_step bench on the extracted array
   * - R3-1
     - tr_wakeup read 0 at tt and ff whether the macro woke or not: only OUTP - OUTN was recorded,
       and it never leaves its band at D = 32; ``settle`` returned 0.0 for a signal that never
       left its band.
     - high
     - t_wake_us is the latest of OUTP, OUTN and OUTP - OUTN, each against its own final value;
       the measurement fails when no signal left its band after the edge.
     - tests/test_meas.py (latest of three signals in both orders, dead outputs fail, a flat
       signal fails); wakeup and wakeup63 benches
   * - R3-2
     - Five changed copies of the measurement code passed all 23 tests, and a window beyond the
       record gave a figure from two edges.
     - high
     - Cases for an error at the first, middle and last edge of either sign, a ringing step and a
       ringing settle, ripple in the final window; windows must lie in the record, and the sine
       and steps measurements must find exactly the edges and steps the bench expects.
     - tests/test_meas.py, 44 tests; 13 changed copies of benches/pacel_meas.py (the five above,
       the earliest instead of the latest signal, a zero for a still signal, no window check, no
       edge count, no step count, the last edge dropped, the worst element read at one place),
       every one failed by the tests (run of 2026-12-22)
   * - R3-3
     - tr_powerup_ocm passes a dead or latched macro: only the common mode was judged.
     - high
     - OUTP - OUTN after power-up against 63/128 V within 10 mV; VOCM in its window at every
       corner.
     - powerup bench (rows tr_powerup_vout, tr_vocm_window_ss, tr_vocm_window)
   * - R3-4
     - tr_node_x read the DC operating point, where the switching load is absent.
     - high
     - The row reads the lowest node X of units A0, A10, B0 and B10 over the sine; VSWH at the
       latch row is a row of its own. Node X was then too low (0.409 V at tt): the replica's X
       level is ~35 mV higher and the follower carries the latches' real load (PACEL notes, bias
       node X switching dip).
     - sine bench (rows tr_node_x, tr_vswh_ripple): node X 0.486 V at tt, 0.450 V at ss (CI run)
   * - R3-5
     - No DC operating point at ss -40 C: the op-amp's input tail starved, the DC common-mode
       feedback turned positive, loops ran 29 minutes there.
     - high
     - Regular-Vt tail and CMFB tails on their own gate at a third of IBOA's density (V_dsat
       0.08 V at ss), CMFB pair at the input pair's density, cascoded CMFB diodes (PACEL notes,
       op-amp starved input tail).
     - every bench's log at every corner: no bench falls back to a transient operating point,
       though at tt and ss dynamic gmin stepping fails before true gmin stepping completes; loops
       at ss in 84 s (sim); settle bench, the tail's V_SD less V_dsat (row tr_tail_headroom):
       474 mV at tt, 132 at ss, 803 at ff (CI run)
   * - R3-6
     - VOCM followed the poly resistor (0.671-0.713 V at ss against a 0.68 V top), the VSWH
       follower had 4 mV of headroom, and the size reasons quoted tt as if it bound.
     - high
     - Resistor-free Y reference, follower bias at low density, reasons at the binding corners
       (PACEL notes, bias VOCM and the resistor corner; bias follower headroom).
     - powerup bench (rows tr_vocm_window_ss, tr_vocm_window); bias_dc at the crossings
   * - R3-7
     - Full scale 2.2% low and nothing saw it.
     - medium
     - R_f simulates 1562.4 Ohm at tt with the kit models signoff uses (one-line operating point,
       W 2.85 L 12.46), so it was kept; the 1528.7 Ohm figure came from another model set. The
       unit current was low: cascoded reference mirror in pacel_bias, the unit's source drawn and
       simulated as the same two halves as its replicas, a cascoded bench reference.
     - loops bench, full scale at DC (row tr_full_scale); unit_mc (row tr_unit_current)
   * - R3-8
     - The unit source was sized at tt, where gm/I is lowest.
     - medium
     - unit_mc with 30 samples at the other corners: sigma 0.307% at ss_n40C_1v62 and 0.230% at
       ff_85C_1v98 (0.257% at tt), inside the 0.35% target where it binds, so 90 um^2 stays.
     - unit_mc, sim runs with --samples 30 at each corner (row mc_unit_sigma at tt in CI)
   * - R3-9
     - No wire load on VSWH, VOCM, IBOA, the outputs and the bleed lines, no resistance on VSSA or
       VBN.
     - medium
     - Labelled estimates in pacel_core and the settle bench; the VSWH strap's estimate showed a
       140 mV dip at the latch row, so the rail got 3.6 pF of MIM beside the latches (R3-15).
     - sine bench (row tr_vswh_ripple)
   * - R3-10
     - settle drove PD with no source impedance; unit_mc held the summing nodes at 0.65 V.
     - low
     - PD through 1 kOhm as elsewhere; unit_mc's virtual grounds follow VOCM.
     - settle and unit_mc benches
   * - R3-11
     - The on/off skew (19.1 ps at tt against 6 ps) had no cause.
     - high
     - Two faults in pacel_latch (PACEL notes, latch interlock float): the interlock nodes floated
       between switches, and the DT inverter was driven from DB, which the write disturbs. Both are
       mended, and the keepers' pull-downs are longer for their mismatch (PACEL notes, latch keeper
       mismatch). The drawn array's own part is R3-13.
     - settle bench (row tr_on_off_skew): 4.44 ps at tt, 3.41 at ss, 5.80 at ff (CI run)
   * - R3-12
     - CI's verdict depended on the machine's speed: settle and loops ran past their minutes.
     - high
     - Time steps checked once against the fine ones (sine 100 ps against 50 ps gave the same
       err_pct_fs, 1.1142% FS, and wakeup63 the same t_wake_us, 0.869 us, at tt; settle 50 ps
       against 20 ps moved t_settle by 3%, so settle keeps 20 ps), settle steps every clock and
       runs half as long, the slow-cold operating point repaired, .ci/run prints each sign-off
       run's CPU time. The planted latch fault is caught by the latches' short skew bench, not by
       three more model runs. Still open: the whole-circuit benches on the extracted array take
       7-15 CPU-minutes each at each corner (about 2.4 CPU-s a clock), and CI does not fit 90
       minutes on 2 cores (pending ci_time; PACEL attempts, CI's time, attempts 1-7).
     - the CI run's time, printed by .ci/run
   * - R3-13
     - The first drawn array switched to N 36 ps later than to P (array_step, extracted, tt);
       the schematic array gave 0.15 ps.
     - high
     - Tail cell mirror-symmetric about node X, so X couples equally to both gates (PACEL notes,
       array gate coupling skew).
     - array_step bench, on_off_skew_ps 1.0 ps after the fix (sim, tt)
   * - R3-14
     - The extracted array ran every unit 4.4% low: the layout's W=4.75 halves fall in another
       model bin than the schematic's W=9.5 source.
     - high
     - The unit cell's schematic holds the same two halves; every replica in the bias and the
       benches does too.
     - unit_mc (row tr_unit_current); LVS of the array
   * - R3-15
     - With the VSWH strap's resistance estimated, the latch row's rail dipped 140 mV at every
       switching edge and node X fell to 0.37 V.
     - high
     - 3.6 pF of MIM on VSWH beside the latches, a 4 um strap.
     - sine bench (rows tr_node_x, tr_vswh_ripple): VSWH's settled excursion 16.8 mV at tt and
       14.5 mV at ss (CI run), still over 5 mV (pending; PACEL attempts, tr_vswh_ripple)
   * - R3-16
     - The crossings' first pass ran the latch's block bench, whose VSWH is a fixed 1.15 V
       stand-in, and read 104 ps of skew at ss -40 C.
     - medium
     - The crossings run the latches' skew bench on pacel_bias's VSWH (29.97 ps at ss -40 C
       1.98 V, the highest, in the pass of 2026-12-22; 1.4-2.7 ps in the pass of 2026-12-23 on the
       released circuit); the skew is a row at every corner at the nominal draw.
     - crossings record; latch_skew_mc (rows tr_latch_skew, tr_latch_skew_corners)
   * - R3-17
     - Settle at ff_85C_1v98: the slowest segment-A step takes 7.76 ns to stay within 1%
       (CI run), against 6 ns.
     - medium
     - The cause was the bench's integration, not the circuit: with the default trapezoidal rule the
       ammeters' current (the array's ~0.3 pF on IP/IN) flips by ~2% of an A step from one 20 ps point
       to the next until the clock's next breakpoint, 7.76 ns after the edge. The settle deck now
       integrates with Gear (PACEL notes, settle: trapezoidal ringing); the summing nodes' recovery
       (~0.5% of a step in the clock's low phase) stays inside the band.
     - settle bench (row array_settle); figures in PACEL attempts, array_settle
   * - R3-18
     - The latches' skew under mismatch (30 samples, tt) read 29.1-42.1 ps in the CI run, 27 of 30
       over 30 ps, where the nominal draw reads 22.7 ps; the latch's own run before the array was
       drawn and VSWH raised read 14.7-26.1 ps.
     - high
     - Split by switching mismatch off block by block: the latches carry it (sigma 3.95/4.78 ps of
       4.07/4.92), most of all the buffers' pull-downs MNA/MNB; the nominal 20 ps A/B gap came from
       the drawn array's B-line wire. Fixed: seven dummy gates on each A line, buffers doubled; 30
       samples at tt then read 9.88-16.69 ps, nominal 1.88 ps (signoff sim, 2026-12-22).
     - latch_skew_mc (rows tr_latch_skew, tr_latch_skew_corners); PACEL attempts, tr_latch_skew
   * - R3-19
     - The settle bench's VSWH strap (50 Ohm, 40 fF) was older than pacel_core's (12.5 Ohm, 80 fF and
       3.6 pF of MIM at the latch row).
     - medium
     - The settle deck now carries pacel_core's strap and MIM. At ff_85C_1v98 the on/off skew read
       5.540 ps with it against 5.34 ps before (signoff sim, MPL W=11).
     - settle bench (rows array_settle, tr_on_off_skew)
   * - R4-1
     - The CI run after the latch buffers were doubled read node X 0.4463 V at ss_n40C_1v62
       (tr_node_x, at least 0.45 V): the buffers draw more charge from VSWH at each edge.
     - high
     - Level shift MPL W=11 -> 13 in pacel_bias: 0.4525 V at ss; W=16 gave 0.460 V but 6.52 ps of
       on/off skew at ff against 6 ps; W=13 gives 5.90 ps (PACEL notes, bias: node X after the latch
       buffers were doubled). Both margins are thin.
     - sine bench (row tr_node_x); settle bench (row tr_on_off_skew)
   * - R4-2
     - With D undriven (X) from the clock edge on which PD rises, the encoder plays two more words
       through its power-down synchroniser: 44 unknown output bits for two samples.
     - low
     - No change to the logic: the interface holds D a valid word for two clock edges after PD
       rises (PACEL notes, encoder: the word at power-down entry); in silicon the two words are
       valid patterns.
     - encoder_reset (row logic_reset_unknowns): D held three clocks after PD, then floated
   * - R4-3
     - The encoder bench's first no-negative-count check read v2 after the 4-bit division: with the
       offset 5 in place of 7, v2 = (5 - 11)/6 wrapped to 4, inside 0..11, and the check counted 0.
     - medium
     - The check reads v1 <= y before the division; on that changed copy it counts 84.
     - encoder_tb (row logic_bench_failures)
   * - R4-4
     - The modular quantizer's comparison as <= in place of <: number is conserved, S stays in
       [6, 17], the slopes hold (20.89 dB/dec); only the comparison with the reference shows it.
     - low
     - None needed in the design; the bench compares every output with the numpy reference
       (66,521 failed checks on that copy).
     - encoder_tb (row logic_bench_failures)
   * - R4-5
     - The flow's first pass at ss 100 C: the outputs missed setup against the latches' falling
       edge by 0.14 ns after the clock tree (tree 0.54 + dfstp_1 1.17 + buf_6 0.24 ns).
     - high
     - Set flops not used, outputs not buffered (PACEL notes, encoder flow: output setup).
     - flow (row logic_setup_slack)
   * - R4-6
     - The kit's slow Liberty corner is cold, not hot: ss 100 C was not the slowest; at ss -40 C
       1.60 V the loop path d_q -> pb_q missed by 0.37 ns.
     - high
     - Slow corner ss -40 C 1.60 V; ABC given a 6 ns period and no adder cells (PACEL notes,
       encoder flow: loop path at the slow corner).
     - flow (row logic_setup_slack)
   * - R4-7
     - The architecture's 6 ns hold against the falling edge holds by construction (the latches
       are transparent while their clock is low); the hazard is at the next rising edge, where they
       close: at the fast corner the outputs move 0.45 ns after CLK and the latches close 0.19 ns
       after it (latch_tran, ff_85C_1v98).
     - medium
     - The SDC also holds the outputs 0.3 ns past the rising edge (hold slack 0.153 ns at fast). The
       whole-circuit benches' cosim moves the encoder's outputs 0.3 ns after CLK with a 150 ps edge;
       the latch's block bench moves its data ~1 ns after CLK and was not rerun with 0.45 ns.
     - flow (row logic_hold_slack)
   * - R4-8
     - The flow's library corners stop short of the range: slow 1.60 V (pessimistic), fast 1.95 V
       against 1.98 V, so hold at 1.98 V is not timed exactly.
     - low
     - None: the kit's sky130_fd_sc_hd Liberty has no 1.98 V corner. Hold slack at fast is +0.153 ns.
     - flow (row logic_hold_slack)
   * - R4-9
     - A one-pole op-amp around R_f || C_f in the model misses the whole circuit's kick after a
       large step: D from 32 to 0 lifts OUTP - OUTN by ~50 mV within 2 ns before it falls; worked
       by hand the one-pole form reads ~5% of full scale off at the next edge (not run).
     - high
     - The model's op-amp is a slew-limited integrator behind an output resistance, fitted to the
       closed stage's step in the same bench run (PACEL notes, model: the I-V stage's kick).
     - model_vs_tr (row model_agreement): 0.2796% FS at tt (signoff sim, 2026-12-22)
   * - R4-10
     - A planted slip in a unit current (one unit left out of a segment B element) does not move
       the model's SNDR far enough: segment shaping absorbs it (86.7 dB in a run of the model alone
       with stand-in parameters).
     - low
     - None in the design (it is the technique working). The planted circuit fault is a latch slip
       (MNO2 at L = 1.5 um), whose P/N step asymmetry the shaping does not remove: 64.81 dB at tt.
       The sign-off caught it through model_sndr until the CI run at ef3d20a (three model runs,
       ~1,500 CPU-s); it is now aimed at the latches' own short bench on the extracted array, which
       sees the same slip as a late crossing towards P.
     - latch_skew_mc at the nominal draw (row tr_latch_skew_corners) under
       tests/faults/latch_swn_pulldown_length.patch: 67.6-113.1 ps against 30 at the three corners
       (``signoff run --only faults``, 2026-12-23, 75 s); model_sndr under the same patch read
       65.8 / 55.6 / 57.8 dB at tt / ss / ff in the CI run at cf21c32
   * - R4-11
     - The model takes each element's delays from the settle deck at the nominal draw: their spread
       under mismatch (sigma ~4.5 ps an element, latch_skew_mc) is not in its SNDR.
     - low
     - Open in the model bench. Run as a model record instead: each element's delays to P and to N
       spread by sigma 4.5 ps, eight fixed-seed draws at tt, SNDR 75.4-79.2 dB against 79.17
       nominal (PACEL model and its records, delays spread as by mismatch).
     - model record (make model-records) at tt; not in CI, ss and ff not run
   * - R4-12
     - The op-amp's operating point is found only by ngspice's true gmin stepping: dynamic gmin
       stepping fails in every deck that holds pacel_opamp at tt and ss (opamp_dc 3 of 3 points),
       not at ff. The points found are the intended ones, but a transient that starts from a point
       reached that way may still be moving, and a second DC solution has not been ruled out.
     - medium
     - Open (PACEL notes, the op-amp's operating point). Cause found: the gmin path starts in the
       op-amp's latched state, a DC solution only while every node has more than 1.55 uS (tt) or
       1.01 uS (ss) to ground, and that branch ends in a fold that dynamic stepping cannot pass;
       with 333 kOhm or more from each node both starts reach the intended point. A stronger
       anti-latch moved the fold without removing it; a fix must remove the bistability (a
       common-mode path proportional to the output common mode, or an input pair that cannot
       starve). A bypass from the tail into X, tried in a copy, cleared the op-amp's block decks
       at every corner but not the whole-circuit loops deck at tt and ss, where the stepping's own
       conductance on the body nodes of the devices on TAIL makes a second such path; it cost
       13 dB of open-loop gain at ss and was not adopted. A third attempt (the bypass into the
       cascodes' sources, no device body on TAIL) cleared the block decks but not loops and
       settle at tt and ss, where a second fold sits in the bias (the VSWH follower's n-well
       switch), and moved GBW by -7% to +28%; not adopted (PACEL attempts, the op-amp's
       operating point without failed gmin stepping).
     - opamp_dc block bench at tt, ss and ff (signoff sim, 2026-12-22 and 2026-12-23); hand-run
       copies of its deck with ngspice's step trace and with the stepping stopped at a fixed
       conductance (2026-12-23); the whole-circuit logs show the same warning; listed on the open
       items
   * - R4-13
     - VSWH's settled level moved 14.6-19.5 mV with the code over the sine (limit 5 mV): the
       latch row's mean load moves by 60-70 uA and the follower alone has ~0.25 kOhm.
     - medium
     - The follower flipped (PACEL attempts, tr_vswh_ripple, attempt 3): its current held by a
       sink on its drain, a PMOS shunt from VDDA onto VSWH driven from that drain, RZ-CZ on the
       drain for the loop's margin; the old bias, sense and boost removed (the shunt is the
       boost). The new loop has its own loop-gain bench and row; the node pair's return ratio that
       it reads sits about 10 deg above a break at the shunt's gate (one hand-run deck, tt).
     - sine bench (row tr_vswh_ripple) and vswh_loop (row tr_pm_vswh) at every corner; wakeup
       at ff (row tr_pd_current, 1.904 uA against 2); vswh_loop at the four crossings (67.8-77.0
       deg, crossings record)
   * - R4-14
     - The settle bench's effective delay was integrated from the first sample after each clock
       edge, so the stretch from the edge to that sample counted as lost charge; with a varying
       time step tr_on_off_skew at tt read 3.6-9.9 ps for one circuit (6.3 ps with a tighter
       tolerance alone), and elements moved by up to 5.5 ps.
     - high
     - The integral runs from edge to edge with the current interpolated at both, and the levels
       are averages over time (PACEL notes, settle: the effective delay integrated from the first
       sample after the edge). Every time-step setting tried now agrees within 0.9 ps, the fine
       ones within 0.2 ps; the committed 20 ps deck reads 3.65 / 2.79 / 5.07 ps at tt / ss / ff.
       The wake-up benches' final value (a mean over samples) is an average over time as well:
       t_wake_us moved by 6-15 ns.
     - tests of the measurement (an edge between samples, a ripple sampled unevenly, each run
       against changed copies of the code); settle bench at every corner (rows tr_on_off_skew,
       array_settle); wakeup and wakeup63 (rows tr_wakeup, tr_wakeup_stretch, tr_wakeup_d63)
   * - R5-1
     - The bias noise that follows the code was not in model_sndr: the model injected the I-V
       stage's .noise at code 32 only, where the units' shared current noise (VBN, VBC, the
       reference chain) cancels between OUTP and OUTN. .noise at code 63, tt: 166.8 uV in-band
       (10 Hz-500 kHz) against 23.9 uV at code 32; with a noiseless IREF still 152.7 uV, so
       pacel_bias itself made it. As a gain noise it cost the model about 10 dB.
     - high
     - Model: the noise deck runs at codes 0, 32 and 63 at the corner, split per frequency into
       the noise that does not follow the code and a relative noise shared by every element's
       current (PACEL notes, model: the bias noise that follows the code); fixed-seed samples of
       both go into the model. Circuit: the array's VBN and VBC lines behind GOhm pseudo-resistors
       (lvt PMOS strings on the diode side), with a timed bypass closed in power-down and for
       about 3.8 us after the release so that the wake-up keeps its rows (PACEL notes, bias: the
       lines' filter and the wake-up). Left open: the bypass's opening steps the array current by
       -0.15% (ss) to +0.45% (ff) for the filter's time constant (block transient; no bench's
       window reaches it), and the filter lets VBN lag its diode under a fast temperature ramp.
       The first filter (two V_SG = 0 channels in series) left VBN's only DC path near the
       simulator's gmin: in the clean-clone CI run at babe1c1 unit_mc's nominal run and
       model_vs_tr's DC block run at tt found no operating point (every gmin and source stepping
       failed; i_unit_ua 16.78). VBN's filter is now one lvt channel whose V_SG is set by a
       0.1 uA replica: 0.31 / 0.18 / 1.73 nS at tt / ss / ff, unit_mc's nominal runs converge
       with no failed stepping at any corner, i_unit_ua 4.995 / 4.986 / 5.008 (``signoff sim``
       2026-12-24; PACEL notes, unit_mc: no operating point at tt with the filtered bias lines).
     - project row tr_noise_d63 (noise63 at every corner, a .noise estimate; at most 75 uV from
       the noise budget); model bench at every corner (model_sndr with the gain noise in:
       69.89 / 69.88 / 69.74 dB before the circuit's fix, ``signoff sim`` 2026-12-24; the CI
       run's figures in the README); bias_noise block bench: 166.7 / 189.7 / 144.6 uV at code 63
       before, 34.2 / 34.3 / 44.4 uV after at tt / ss / ff (2026-12-24)
   * - R5-2
     - Power-down drew 9.4 uA when VDDD was below VDDA. Every corner set VDDD equal to VDDA, while
       the datasheet gives VDDD its own range. At ff_85C_1v98 in power-down with PD, CLK and E at
       VDDD = 1.62 V: 9.409 uA from VDDA against 1.904 uA with VDDD at 1.98 V (pd_current on the
       tree before the fix); crowbar current in the inverters on VDDA driven from VDDD levels
       (pacel_bias MPI 3.27 uA, pacel_opamp MI1P 2.47 uA, pacel_clkdrv MPP 0.11 uA, 66 nA in each
       latch's data inverter holding a high).
     - high
     - Every VDDD-level input reaches VDDA through a level shifter (pacel_ls: the complement from
       an inverter on VDDD, true and complement into the NMOS of a cross-coupled hvt PMOS pair on
       VDDA, two inverters on VDDA), one per data bit in pacel_drivers and one for PD in
       pacel_core; pacel_clkdrv gates CLK with PD on VDDD ahead of its own shifter. pacel_core has
       a VDDD pin, which the benches feed from {vddd} through 0.5 Ohm and 1 nF. The data shifter
       copies the clock's closing-edge path so that data cannot overtake the latch's closing
       (PACEL notes, inverters on VDDA driven from VDDD levels).
     - pd_current at ff_85C_1v98 with VDDD at 1.62 and 1.98 V (project row tr_pd_current_vddd):
       0.870 uA at both (VDDD itself 0.005 uA); sine at tt with VDDA 1.98 V and VDDD 1.62 V, and
       the reverse (project rows tr_sine_vddd_low, tr_sine_vddd_high): 0.724 and 0.956% FS;
       latch_skew_mc nominal 0.52 / 1.05 / 1.06 ps, 30 samples at tt 9.60-16.67 ps (``signoff
       sim``, 2026-12-24; the CI run's figures are in the README)
   * - R5-3
     - 92% of the power-down budget went to leaks the design made itself (ff_85C_1v98, equal
       supplies, 1.904 of 2 uA): MPL in pacel_bias passed 0.748 uA (in power-down MUG pulled its
       gate side to VDDA while MAP pulled its source to VSSA); MS2P and MS2N (lvt) in pacel_opamp
       0.50 uA each into the output clamps; MPUT and MNT over TBG 29 nA.
     - medium
     - A regular-Vt series switch (MPLS) between A and MPL's source, open in power-down; the
       op-amp's stage-2 sources in regular Vt on their own regular-Vt diode (the ratio stays
       within one device type), its PD inverter's pull-up hvt. Not done: holding NRB in power-down
       (MPUT, MNT and NRB sit in pacel_opamp; their 29 nA stays).
     - pd_current at ff_85C_1v98 with VDDD at 1.62 and 1.98 V (tr_pd_current_vddd) and wakeup at
       ff (tr_pd_current): aim at most 1.0 uA in both supply orders; 0.870 uA at both with the
       op-amp's fix alone (0.748 of it MPL), 1.163 uA with MPL's alone (``signoff sim``,
       2026-12-24, each on its own branch); the merged circuit's figure is the CI run's (README)
   * - R5-4
     - Full scale moved +10.3% (ss, -40 C, 1.98 V), -11.8% (ff, 85 C, 1.62 V), -17.6% and +17.9%
       with the resistor corners, since IREF was a fixed 10 uA while R_f follows the poly corner;
       tr_full_scale ran at tt alone. Under mismatch the mean unit current spread with sigma
       2.76% (the reference chain's mismatch); the model's tone sat at -5.5 dBFS.
     - high
     - The datasheet's prescribed reference: VREF = 0.5 V forced across R_ref, 32 segments of
       res_high_po in R_f's geometry (50.0 kOhm at tt), in the SoC beside the macro; the benches
       model it in benches/lib/bench_iref.spice. The model plays its tone at -6 dBFS of its own
       run's full scale. The reference chain sized for mismatch: the array's PMOS step on its own
       line VBPA (MNPA, 2 x 5 uA in the NR copies' geometry; diode MPDA and MPN in W=8 L=4 units),
       with every feed of a replica the array's levels follow (VBC, P1, A, YG) on it too and only
       the bleeds left on VBP; the prescription bounds the SoC's mirror at 512 um2 a device (PACEL
       attempts, full scale's spread under mismatch, attempt 2). It costs 10 uA from VDDA. MR0/MR1
       at the unit's area gave 0.78% but moved every NR copy by -14% at ss, so they keep the
       copies' geometry.
       The feeds on VBPA slowed the wake-up (1.196-1.869 us in the CI run at 7e9d366, rows met,
       the 1 us stretch missed at every corner): open item wakeup_vbpa (PACEL notes, bias: the
       array's own PMOS line).
     - project rows tr_full_scale_corners (fs_mc at every corner, within 2%: -0.125 / -0.229 /
       -0.025% at tt / ss / ff) and tr_full_scale_sigma (30 samples at tt, at most 1%: 2.27%
       before, 0.91% after), both from the clean-clone CI run at 7e9d366
   * - R5-5
     - The measurement tests let three of five changed copies of the measurement pass (53 tests):
       the latest of OUTP, OUTN and OUTP - OUTN taken from the first two only (wakeup63 would read
       1.0101 instead of 1.0562 us at tt), the step's window cut to the first 10 ns after the
       edge, the level before the edge from the one sample at the edge (tr_on_off_skew at ff 4.72
       instead of 5.07 ps). And the model printed noise_inband_uv = 24.686 while its SNDR's bins
       held 20.56 uV: the noise below the record's first bins (1/f below ~2.9 kHz) was dropped.
     - medium
     - Cases where OUTP - OUTN settles last (the difference in each of three columns), a step that
       leaves its band 24-28 ns after the edge (both signs), ripple that runs through the edge
       (directly and through the command line). The model prints the band's lower edge
       (band_low_hz, 2441.4 Hz: bin 3's lower side of its 65,536-sample record), the noise the
       SNDR counted over its own bins (noise_counted_uv, gain_noise_counted_uv) and the .noise
       estimate over the same band (noise_band_estimate_uv) beside the one from 10 Hz
       (noise_inband_uv); the flicker noise below 2.4 kHz, about 11 uV at tt, is outside the
       SNDR's band and said so (PACEL notes, model: the band its SNDR counts).
     - tests/test_meas.py, 60 tests, each of eight changed copies (these three and the five of
       R3-2) run against them on 2026-12-24: every copy fails at least one (the table in the
       file's docstring); model bench at tt: 22.68 uV counted against 21.93 estimated over the
       band and 24.54 from 10 Hz (``signoff sim``, 2026-12-24)
   * - R5-6
     - Every deck holding pacel_opamp logs "Dynamic gmin stepping failed" before true gmin stepping
       finds the intended point (opamp_dc, opamp_ol, opamp_loops at tt and ss; loops and noise63 at
       every corner): the common-mode latched state exists while each node has ~1-4 uS to ground,
       and the guard rests on ratio detectors.
     - high
     - Not fixed. Attempt 4 (common-mode feedback on stage 2, a complementary common-mode loop,
       a stiffer VNC bias, a tail bypass with the cascodes' wells on their sources, a regular-Vt
       bypass on VOCM) cleared the block decks at tt and ff at best, never at ss; under the
       stepping the body nodes on TAIL, DP/DN, CTR/CTS and every bias node under ~10 uA sag, and
       in the whole circuit the bias's VOCM sags to 0.25-0.38 V (PACEL attempts, the op-amp's
       operating point without failed gmin stepping, attempt 4). The power-up cases at three ramp
       times, the PD pulse with the outputs held high and IREF's drop-out were not run.
     - open item opamp_op_convergence (hand-run copies and ``signoff sim`` of the block decks,
       2026-12-24)
   * - R5-7
     - Headroom where a bias does not track the corner. The input pair at ff_85C_1v98 sat 38 mV
       over V_dsat (loops deck), costing ~3 dB of gain and 8-11% of GBW against the best cascode
       gate. The VSWH shunt MSH (regular-Vt W=20 L=0.25) sat in triode at ss_n40C_1v62: V_SD
       0.23 V under V_dsat 0.26 V with 120 uA of latch load (vswh_loop); its comment named ff as
       binding. tr_pm_vswh read the node pair's return ratio, not a loop break. Stale reasons in
       pacel_unit (VSWH 1.29 V, X 0.49 V at tt; VSWH 1.38 V at ss) and pacel_latch (VSWH about
       1.15 V, four dummy gates).
     - medium
     - The op-amp's PMOS cascodes MKP, MKN with their n-wells on their own sources (DP, DN), gate
       still at VSSA: a gate that tracks TAIL needs lvt cascodes, which lost 5-13 dB of gain in
       copies (PACEL notes, op-amp input pair headroom). MSH hvt W=60 L=0.25, saturated at ss; MNS
       21 reference units on NR, so MPF's current follows IREF; RZ 8 kOhm, CZ 7.2 pF for the margin
       (PACEL notes, bias shunt headroom). vswh_loop breaks the wire from DF to MSH's gate
       (pacel_bias_brk, made by ``make netlist``) and reads Tian's double injection there: the
       break reads 1-5 deg under the node pair (PACEL notes, VSWH loop at a true break). The
       comments corrected from settle's and vswh_loop's operating points.
     - project rows tr_pair_headroom (loops, at least 45 mV: 143.6 mV at tt, ``signoff sim``
       2026-12-24, this tree; 148.6 / 207.6 / 89.2 mV at tt / ss / ff on the op-amp's branch) and
       tr_msh_headroom (vswh_loop, at least 50 mV: 270.2 / 69.6 / 458.5 mV); tr_pm_vswh at the
       break 71.6 / 70.2 / 73.7 deg (``signoff sim`` 2026-12-24, this tree); the CI run's figures
       in the README
   * - R5-8
     - Each matrix row's VSSA bus was 0.70 um of metal1 fed from its left end into one 0.8 um
       metal1 strap; each row carries 35 uA, the array 385 uA. The drop curved across the matrix
       (common centroid cancels its linear part only) and left fixed element errors larger than
       the random budget of a six-unit element (0.14%); the B elements' mean squared distances
       from the centre differed by a factor of three. Capacitance-only extraction and
       pacel_core's lumped 1 Ohm see none of it.
     - high
     - A VSSA mesh: a 3.6 um met3 strap over every row's bus, joined to it by a via1-via2 stack in
       every slot's middle and at the left strap; 12 um met4 verticals over every slot's middle;
       an 8 um met4 strap at each side down to a 10 um met4 rail below the tail row that carries
       the pin, so the matrix is fed from both sides. Each B element takes one inner, one middle
       and one outer slot pair (layout/place_b.py): mean squared distances 2,386-2,568 um^2
       against 1,184-3,931 before. The model scales each element's current by its wiring error
       from the record (model/vssa_element_errors.txt).
     - layout/vssa_drop.py (Magic's resistance extraction at DC, metal only, tt; record PACEL
       array: the VSSA drop, 2026-12-24): before, sources 5.18-7.66 mV above the pin, a 2.48 mV
       spread, element errors -0.273 to +0.300% (A) and -0.104 to +0.141% (B); now 0.322-0.367
       mV, a 0.045 mV spread, -0.0052 to +0.0079% (A) and -0.0013 to +0.0014% (B). DRC and LVS of
       the array pass (``signoff run signoff/pacel_array.toml``); the model bench at every corner
       (model_sndr) holds the term
   * - R5-9
     - The encoder's checks were not independent. With two segments, number conservation makes
       segment B's error the negative of segment A's, so logic_seg2_slope repeats
       logic_seg1_slope (20.84 and 20.84) and neither sees data-weighted averaging: with DWA
       removed, or under the planted pointer fault, both stay at 18.6-20.3 dB/dec. The numpy
       reference transcribed the RTL (the doubled loop state, threshold, reset value and pointer
       rule), so a misreading both shared passed. The reset test looked only at E1 and E2: Icarus
       takes the else branch of ``if (x)``, so with s_q left out of the reset and power-down
       branches the split came out wrong and unknown_outputs read 0.
     - medium
     - Three independent checks. (1) Each segment's element-mismatch error, sum_i delta_i e_i -
       mean(delta) n over four fixed-seed draws, whose mean spectrum's in-band slope is about 20
       dB/dec only while DWA rotates the elements (project rows logic_seg1_element_slope and
       logic_seg2_element_slope, 17-23 dB/dec). (2) The algorithm's properties, written without
       its registers (tests/encoder/encoder_props.py): n1 + 6 n2 = y, n1 = y mod 6, both counts in
       0..11, the running sum of n1 - 5.5 within +/-3 since each restart, and every element of a
       segment used equally often to within one over every window of up to 64 clocks in a run;
       the bit-for-bit comparison with the reference stays as a second check. (3) The reset test
       also counts unknown bits of the loop state, both pointers, the synchroniser's flops and the
       input register while the word is driven (project row logic_reset_state_unknowns).
     - encoder_tb (rows logic_bench_failures, logic_seg1_element_slope 21.11,
       logic_seg2_element_slope 19.71 dB/dec, ``signoff sim`` 2026-12-24) and encoder_reset
       (unknown_state_bits 0). Changed copies run by hand on 2026-12-24: the planted pointer fault
       reads 10,403,244 failures (dwa_balance 10,108,593) and segment B's element slope -1.29
       dB/dec; DWA removed (every run from element 0): element slopes -5.16 and -15.86, dwa_balance
       20,744,952; the loop's threshold misread alike in the RTL and the reference (2r + 2 for
       2r + 6): bit for bit 0, loop_bound 54,992; s_q left out of reset and power-down:
       unknown_outputs 0, unknown_state_bits 6,115. Tests of the property code
       (tests/test_encoder_props.py), each run against changed copies (windows of one clock only,
       the bound read at a run's last clock only, the mean's part left in the element error, the
       mean spectrum taken from the first draw only): every copy fails a test.
   * - R6-1
     - PD low through a slow supply ramp: the bypass timer ends early, leaving full scale several
       percent low until PD cycles.
     - high
     - Datasheet: hold PD high until VDDA, VDDD and IREF are final.
     - Not in CI (powerup ramps VDDA in 1 us).
