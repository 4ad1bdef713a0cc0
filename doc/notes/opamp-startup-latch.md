# Op-amp: latched with both outputs high after power-up at slow and cold

**Seen.** powerup (schematic, ss_n40C_1v62, `signoff sim`, before the fix): VDDA ramps over 1 us
with PD low, the reference current arrives at 2 us; the outputs came up, ran towards VDDA and stayed
there, ocm_err_mv = 542 (output common mode against VOCM). The same state was the operating point
that ngspice found for the settle and loops benches at that corner in the first full sign-off run
(summing nodes 1.51 V, outputs 1.60 V, the input tail at VDDA, tail_vsd_v = 9e-9), so the loops
bench printed no margins there and the sine missed by 43% of full scale.

**Cause.** The anti-latch path of the first cut (PACEL notes, op-amp latched operating point)
compares 3/16 of the CMFB's reference half (MCM) with one 5 uA unit (MTH). At ss -40 C 1.62 V the
sense half's tail runs out of V_SD once VCMS is near VDDA, only ~5 uA crosses the degeneration
resistor, and the reference half reaches 25 uA, not the 40 uA the threshold assumed: MCM carried
3.8 uA against MTH's 3.8 uA (MTH in triode), PCI stayed at 1.47 V and MIP/MIN stayed off. With the
pair off and the loads off, nothing lifted the driver gates (X at 0.63 V).

**Fix.** A second detector on the sense half, where the latched state is unambiguous: MSD mirrors
1/4 of MDS (5 uA in operation) against MTS (2.5 uA); when the sense half carries less than 10 uA
(the outputs far above VOCM), PCS rises and MAL pulls PCI down, so MIP/MIN lift X and the drivers
pull the outputs down. In operation PCS sits at 0.16 V (tt) and MAL is off; MPSD holds PCS low in
power-down. Cost 7.5 uA.

**Run.** Third full sign-off run (4.5 us version of powerup): ocm_err_mv 0.59 (tt), 14.8 (ff),
44.0 (ss); the op-amp latch bench (opamp_latch, `make block`) recovers in 408 ns at tt and 283 ns
at ss. Earlier: operating point of the settle deck, ss_n40C_1v62, with the fix: not latched (summing nodes
0.75 V, tail carrying 58 of its 80 uA). powerup at ss_n40C_1v62 after the fix: ocm_err_mv = 65.5,
output differential 0.53 V at D = 63 (`signoff sim`, 5 us version of the bench). Still open at that
corner: the output common mode sits 40-80 mV above VOCM and wanders by ~35 mV, because the tail
has only ~0.12 V of V_SD with the summing nodes at 0.75 V and the CMFB (25 kOhm of degeneration) has
too little gain against it. One operating-point trial with 10 kOhm of degeneration cut the offset
to 17 mV (tail V_SD 0.18 V); not adopted yet, since it moves the common-mode loop's margin, which was
not rerun. This belongs to the corner work and stands on the pending list.
