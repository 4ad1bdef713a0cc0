# Settle: the array's current rings from step to step of the trapezoidal rule until the next breakpoint

**Seen.** settle (extracted array, ff_85C_1v98, `signoff sim signoff/pacel.toml settle --corner
ff_85C_1v98 -j 1`, 2026-12-22): t_settle_ns = 7.7633, every one of the 44 steps between 7.76 and
7.77 ns except one (5.64 ns), segment A and segment B alike; on_off_skew_ps = 5.80. The CI run read
the same 7.76 ns.

**Reading.** A copy of that run's deck with more nodes saved (same time step, same duration; probes
only) shows I_P - I_N jumping between two values at every 20 ps time point after each step:
14.892 and 15.277 uA around a 15.00 uA final value for a segment-A step (0.39 uA from point to point,
about 2% of the 10 uA step either way), 1.9 uA for a segment-B step (about 1.6% of 60 uA). The swing
decays by less than 0.1% a time point and stops at once when ngspice meets a source breakpoint and
restarts its integration: for most steps that is the corner of the clock source's next rise, which
lies 7.7625 ns after the falling edge's crossing, the figure the bench prints. The summing nodes, the
bias lines and the unit nodes are smooth through it. This is the trapezoidal rule's undamped error
in a capacitor current: the array's IP/IN nodes carry some 0.3 pF of drain and wire capacitance, and
their current reaches the bench's 0 V ammeters straight, with nothing to damp an alternating error.
It is not the circuit.

**Check.** The same deck with only `option method=gear` added (same 10p/765n/20p transient line,
same operating point) reads t_settle_ns = 2.868 at ff_85C_1v98, every step 2.82-2.87 ns, A and B
alike, and on_off_skew_ps = 5.62 (element B6, as before). The current over the step has the same mean
in both decks; what is left after ~3 ns is the summing nodes' recovery through the array's output
capacitance, about 0.5% of each step in the clock's low phase, inside the 1% band.

**Cause.** The bench's integration method (ngspice's default, trapezoidal) applied to a current read
straight off a capacitive node. Nothing in the circuit sets the 7.76 ns.

**Fix.** None in the circuit: benches/settle.sp integrates with Gear (`option method=gear`, its
transient line unchanged). With it the sign-off bench reads 4.860 / 4.832 / 2.866 ns at tt / ss / ff
(signoff sim, 2026-12-22; PACEL attempts, array_settle).
