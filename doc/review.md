# PACEL review table

Each fault found in the plan (PACEL design review, DR-1 to DR-6, and the second reading of the plan,
R2-1 and R2-2) with the bench or run that shows it fixed, its figure and the run that made it, or
why it is still open. Every figure here is from the transistors of the leaf schematics (xschem
netlists, ngspice, the kit's models); nothing is drawn or extracted yet. "Run 3" is the third full
`signoff run signoff/pacel.toml` of 2026-12-21, on the circuit as committed, before the loops
bench's undecided-margin rule (its report is not committed); "run 1" and "run 2" are the first two
full runs of that day, before the fixes named below; "sim" runs are `signoff sim
signoff/pacel.toml BENCH --corner C` of the same day. CI's own run prints the same figures. What is not met is on the pending list (signoff/pending), which CI prints.

| finding | what shows it | figure (run) | state |
|---|---|---|---|
| DR-1 op-amp stage 2 starves at full-scale codes | pacel_bias bleed sources (2 x 192.5 uA into the summing nodes); pacel_opamp stage 2 at 332 uA a side; loops bench, worst of codes 0, 32 and 63 with the array and the 5 pF + 20 kOhm load | pm_dm_deg 83.9 (tt), 78.5 (ff), 91.0 (ss), run 3 and sim loops; pm_cm_deg 62.5 (tt, sim loops), 75.0 (ff, run 3) | fixed at tt and ff; the common-mode margin at ss is undecided (pending tr_pm_cm) |
| DR-2 power-down draws the reference and toggles the latches | series switch on IREF in pacel_bias; IREF from a PMOS mirror on VDDA in every whole-circuit bench (benches/lib/bench_iref.spice); the encoder's two-flop pd synchroniser freezes E1/E2 at the mid-scale pattern (rtl/pacel_encoder.sv); the latch clock is gated in pacel_clkdrv; wakeup bench, mean VDDA current over 0.2-0.5 us with the clock running | i_pd_ua 1.30 (ff_85C_1v98, limit 2), 0.40 (ss), 0.006 (tt), run 3 | fixed |
| DR-3 switch-gate rail too low at slow and cold, load follows the code | VSWH from a replica of switch, cascode and source with a follower and boost in pacel_bias (PACEL notes, bias VSWH ripple; bias follower load); switch pair W=2 L=0.15 (PACEL notes, unit switch size); settle bench prints node X of unit A0, on | node_x_v 0.522 (tt), 0.503 (ff), 0.526 (ss, printed by the deck; the run's measurement failed), run 3; row tr_node_x at least 0.45 | fixed at tt and ff; the ss value is printed but the row has no value there (pending tr_node_x) |
| DR-4 the sine bench's ideal path would fail a perfect circuit | sine bench: ideal current 5 uA x (D' - 31.5) per side into a second pacel_fbnet on ideal 0.65 V summing nodes, D' through two rising-edge and one falling-edge register inside the cosim (benches/cosim/pacel_cosim.v); 48 clocks at mid-scale; the encoder resets to the mid-scale pattern; errors read at every rising edge from 0.75 us | err_pct_fs 1.008 (tt), 0.873 (ff), 1.827 (ss), run 3 (limit 2) | fixed |
| DR-5 bias line too slow to wake, D = 32 row blind | VBN diode branch at 40 uA with a boost comparator (PACEL notes, bias wake-up); wakeup63 bench (D = 63) as the project row tr_wakeup_d63 | t_wake_us at D = 63: 0.85 (tt), 1.63 (ff), run 3; at D = 32 the row reads 0 at tt and ff (the output never leaves the band, as the finding said) and 0.63 at ss | fixed at tt and ff; at ss the D = 63 output never settles (pending tr_wakeup_d63) |
| DR-6 summing-node window closes at slow and cold | input pair pfet_01v8_lvt with its n-well on its source; VOCM from pacel_bias; sine bench prints the summing node and VOCM, settle bench the tail's V_SD | tail_vsd_v 0.575 (tt), 0.957 (ff), 0.120 (ss); vsum_v 0.651 (tt), 0.606 (ff), 0.716 (ss) against VOCM 0.651, 0.621, 0.671, run 3 | open at ss: VOCM 0.671 V is at the top of its 0.60-0.68 V window and the summing nodes sit 45 mV above it, so the tail has 0.12 V (pending array_settle, tr_pm_cm, tr_wakeup_d63, tr_node_x) |
| R2-1 the op-amp can latch with both outputs high after power-up (second reading, case 1) | powerup bench: VDDA ramps over 1 us with PD low, the reference current late (1.2 us), D = 63, output common mode against VOCM at 4-4.5 us; project row tr_powerup_ocm (at most 50 mV); start-up detector MSD/MTS/MAL/MPSD in pacel_opamp (PACEL notes, op-amp latched after power-up) | before the fix 542 mV (ss, sim, 5 us version); after: 0.59 (tt), 14.8 (ff), 44.0 (ss) mV, run 3 | fixed: no latch at any corner; the ss figure is the starved tail's steady offset, close to the row |
| R2-2 switch-on against switch-off timing unmeasured (second reading, case 2) | settle bench: each element's effective delay (charge lost against an ideal step at the edge) switching to P and to N, elements held two clocks each way; project row tr_on_off_skew (at most 6 ps, 30 of the 40 uV settling and ISI budget); the model must take both (pending model) | on_off_skew_ps 19.1 (tt), 12.8 (ff), run 3; after the latch fixes 2.18 (tt), 4.70 (ff), sim settle of 2026-12-22; no value at ss | fixed at tt and ff: a floating interlock node and a shared data inverter in pacel_latch (PACEL notes, settle on/off skew; latch interlock float); ss has no value (pending tr_on_off_skew) |

## Notes on the evidence

- The figures of run 3 come from the schematic netlists that `make netlist` writes; the block-level
  figures in the notes come from the block benches (benches/blocks.toml), each named in its note.
- Before run 3 the slow-cold corner was latched outright: run 1 found the operating point with the
  summing nodes at 1.51 V and the tail at VDDA (tail_vsd_v 9e-9, sine error 43% of full scale). The
  start-up detector (R2-1) removed that state; what is left at ss is the starved tail of DR-6.
- The second reading's cases were read from the plan and the specification; both held for this
  design and are entered above (R2-1, R2-2) in this table's words.
- Not run: the crossings of the specification's ranges, mismatch beyond unit_mc's 30 samples, any
  layout, the model, the encoder's cocotb bench and reset test, the flow, the planted faults.
