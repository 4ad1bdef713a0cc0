# Attempts: array_settle (each element within 1% of its step, at most 6 ns at every corner)

Start: the clean-clone CI run of 2026-12-22 read 5.70 ns at tt_27C_1v80, 4.94 ns at ss_n40C_1v62 and
7.76 ns at ff_85C_1v98 (missed). Every figure below is from the whole circuit with the leaf
schematics and the drawn array extracted (capacitance only). No circuit file was changed.

## 1. Baseline and probes at ff (diagnosis, no change)

- Run: `signoff sim signoff/pacel.toml settle --corner ff_85C_1v98 -j 1 --out /tmp/settle_runs/base_ff`,
  2026-12-22, commit 984cea0: t_settle_ns 7.7633 (worst step 6, element A3), on_off_skew_ps 5.80,
  tail_headroom_mv 802.9. Reproduces the CI figure.
- Run: a copy of that run's deck (run.sp) with the summing nodes, outputs, VBN, VBC, VSWH at both
  ends, VSSA, the clock driver's output, the X and Y nodes of A0, A3, A5 and B3, and the switch gates
  of A0, A3 and B3 saved; same time step and duration. Same t_settle.
- Finding: 43 of the 44 steps, A and B alike, read 7.76 ns, the time from the falling edge's
  crossing to the corner of the clock source's next rise. I_P - I_N alternates from one 20 ps time
  point to the next by 0.39 uA after an A step and 1.9 uA after a B step (1.6-2% of the step) and stops
  at that breakpoint; every probed node is smooth. The trapezoidal rule rings on the capacitor
  current that the 0 V ammeters read (PACEL notes, settle trap ringing). Apart from the ringing, the
  current in the clock's low phase lies ~0.5% of the step above its final value (the summing nodes'
  recovery through the array's ~0.3 pF of output capacitance), inside the band.
- Verdict: the miss is the bench's integration, not the circuit.

## 2. The same decks with Gear integration (check, no change)

Only `option method=gear` added to copies of the run's deck; transient line, operating point and
seeds as in the sign-off deck. The tt and ss decks were made from the ff deck by swapping the
corner's model files, temperature and supply (the extracted array is the same netlist); their
tail_headroom_mv, 473.3 (tt) and 130.6 (ss), sit within 1.5 mV of the CI run's 474 and 132.

| corner | t_settle_ns, trapezoidal (CI run; ff also base_ff) | t_settle_ns, Gear | on_off_skew_ps, Gear |
|---|---|---|---|
| tt_27C_1v80 | 5.70 | 4.848 | 4.35 |
| ss_n40C_1v62 | 4.94 | 4.817 | 3.42 |
| ff_85C_1v98 | 7.76 | 2.868 | 5.62 |

Runs of 2026-12-22 (ngspice -b, one thread each, in /tmp/settle_runs/gear_{tt,ss,ff}). Verdict:
with an integration that does not ring, the circuit meets 6 ns at all three corners (1.2 ns of
margin at the worst, tt), but not the plan's 4 ns at tt and ss; the sign-off bench was not yet changed at that point and
still read 7.76 ns at ff (it was changed afterwards: the last section).

## Left open

- At the time of these two runs the bench (benches/settle.sp) was not changed; Gear integration went
  into it afterwards (the last section). The measurement was not changed.
- What sets 4.8 ns at tt and ss under Gear was not run apart (the summing nodes' recovery is the
  candidate); not run at ss with probes.

## The bench changed: Gear integration in benches/settle.sp
After the two diagnosis runs above, the settle deck gained `option method=gear` (transient line
unchanged), with the seven-dummy latch drive of PACEL attempts, tr_latch_skew in the tree. Runs
`signoff sim signoff/pacel.toml settle --corner C -j 1` (schematic leaves, extracted array,
2026-12-22): t_settle_ns 4.860 (tt_27C_1v80), 4.832 (ss_n40C_1v62), 2.866 (ff_85C_1v98); on/off
skew 3.92, 2.99, 5.34 ps; tail headroom 473.3, 130.6, 802.9 mV. Verdict: array_settle met at all
three corners; the plan's 4 ns target is not met at tt and ss.
