# PACEL

PACEL is a SKY130 hard macro for a microcontroller's analog output: a 64 MS/s segmented
current-steering delta-sigma DAC, 1 V pp differential from 320 uA of steered current, aiming at
66 dB SNDR in 500 kHz over 1.62-1.98 V and -40 to 85 C, with a power-down pin and a defined
wake-up. Its technique is segment-mismatch shaping by a modular quantizer: a first-order loop splits
each 64-level word between a segment of weight 1 and a segment of weight 6 so that a mismatch
between the segments is noise-shaped, and data-weighted averaging shapes the elements inside each.

```
 host 2nd-order ΔΣ    rtl/pacel_encoder.sv (VDDD)                          spice/pacel_core.spice (transistors; VDDA, level shifters from VDDD)
 D[5:0] ──────────▶ y = D+7 ─▶ modular-quantizer loop ─▶ v1 ─▶ DWA(11) ─▶ E1[10:0] ─▶ 22 × pacel_ls ─▶ 22 × pacel_latch ─▶ pacel_array: 11 × 1 unit ─┐ SUMP/SUMN
 CLK ──┬──────────▶ (rising edge)                     └▶ v2 ─▶ DWA(11) ─▶ E2[10:0] ─▶ (VDDD→VDDA)    (falling edge,        11 × 6 units ───────┤ ≈ 0.65 V
 PD ───┼──▶ two-flop synchroniser: E frozen at mid-scale                                             VSWH swing)          (drawn, extracted)   │◀─ bleed 2 × 192.5 µA
       ├──▶ pacel_clkdrv (clock gated by PD on VDDD, then shifted) ──▶ latches                                                             │
       └──▶ pacel_ls ──▶ PDA (VDDA level) ──▶ pacel_bias, pacel_opamp                                                                      │
 IREF = VREF / R_ref ──▶ pacel_bias (cascode mirror, filtered VBN/VBC lines, PD): VBN VBC VSWH VOCM, IBOA, bleed sources ─────────────────────┤
                                          pacel_opamp + pacel_fbnet (R_f ∥ C_f each side, 2 MHz pole) ◀───────────────────────────────────────┘──▶ OUTP, OUTN
```

## Results

Figures of the clean-clone CI run of 2026-12-23 (`bash .ci/run` with an empty HOME, commit
d10181e, on six of this machine's cores; each figure of this table reads as in the run at cf21c32): the leaves from their xschem schematics, the unit-cell array drawn and extracted
(capacitance only), simulated in ngspice with the kit's models at tt_27C_1v80, ss_n40C_1v62 and
ff_85C_1v98; the model with its parameters fitted from its own block runs at each corner; the
encoder's RTL in cocotb and Icarus and through the stock OpenROAD flow. "Met" and "missed" are the
sign-off's own verdicts. `.ci/run` exited 0; signoff/pacel.toml ended SIGNOFF PASS: 33 of 33 spec items and
3 of 3 faults passed. The datasheet (doc/datasheet.md) has every
figure with its source and the plots.

| row | limit | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | source | state |
|---|---|---|---|---|---|---|
| model_sndr: in-band SNDR, -6 dBFS (stretch 72 dB) | at least 66 dB | 79.14 | 79.65 | 78.26 | model | met (stretch met) |
| model_agreement: model against transistors, 128-clock ramp | at most 0.5% FS | 0.279 | | | model, transistors | met |
| tr_sine_typical, tr_sine_corners: error against the ideal path | at most 2% FS | 0.824 | 0.953 | 0.766 | transistors | met |
| tr_active_current | at most 1.6 mA (tt) | 1.543 | | | transistors | met |
| tr_pd_current | at most 2 uA (ff) | | | 1.904 | transistors | met |
| tr_wakeup (D = 32; stretch 1 us) | at most 2 us | 0.859 | 0.899 | 1.176 | transistors | met (stretch missed at ff) |
| tr_wakeup_d63 (project row) | at most 2 us | 1.056 | 0.924 | 1.259 | transistors | met |
| tr_pm_iv: differential margin, worst of codes 0/32/63 | at least 55 deg | 79.6 | 87.6 | 72.8 | transistors | met |
| tr_pm_cm: common-mode margin | at least 45 deg | 66.0 | 70.3 | 62.0 | transistors | met |
| mc_unit_sigma: 30 fixed-seed samples (tt) | at most 0.5% | 0.321 | | | schematic | met |
| array_settle: element within 1% of its step | at most 6 ns | 4.82 | 4.83 | 2.86 | transistors, extracted array | met |
| array_settle_alone: the drawn array alone (signoff/pacel_array.toml) | at most 6 ns | 0.880 | 0.961 | 0.687 | extracted | met |
| tr_on_off_skew (project row) | at most 6 ps | 3.65 | 2.79 | 5.07 | transistors | met |
| tr_node_x: lowest node X over the sine (project row) | at least 0.45 V | 0.489 | 0.455 | 0.510 | transistors | met |
| tr_vswh_ripple: VSWH's settled excursion (project row) | at most 5 mV | 2.98 | 3.05 | 4.37 | transistors | met |
| tr_pm_vswh: phase margin of the loop that holds VSWH (project row) | at least 60 deg | 68.7 | 77.8 | 72.2 | transistors | met |
| tr_tail_headroom (project row) | at least 50 mV | 474 | 133 | 802 | transistors | met |
| tr_unit_current (project row) | 4.95-5.05 uA | 4.996 | 4.982 | 5.012 | transistors | met |
| tr_full_scale (project row, tt) | within 0.5% | -0.085 | | | transistors | met |
| tr_opamp_offset: 30 samples (project row, tt) | at most 3 mV | 0.004-1.61 | | | schematic | met |
| tr_latch_skew: 30 samples (project row, tt) | at most 30 ps | 9.63-17.08 | | | transistors | met |
| tr_latch_skew_corners (project row) | at most 30 ps | 0.60 | 1.45 | 1.28 | transistors | met |
| tr_powerup_ocm (project row) | at most 50 mV | 0.25 | 2.47 | 1.03 | transistors | met |
| tr_powerup_vout (project row) | at most 10 mV | 2.18 | 4.27 | 0.55 | transistors | met |
| tr_vocm_window_ss, tr_vocm_window (project rows) | 0.60-0.68 V (ss), 0.60-0.75 V | 0.664 | 0.648 | 0.673 | transistors | met |
| logic_bench_failures; logic_seg1_slope, logic_seg2_slope | 0; 17-23 dB/dec | 0; 20.84, 20.84 | | | RTL (cocotb) | met |
| logic_reset_unknowns | 0 bits | 0 | | | RTL (Icarus) | met |
| logic_route_violations; logic_setup_slack, logic_hold_slack (slow and fast, 5% derate) | 0; at least 0 ns | 0; +0.176, +0.153 | | | flow | met |

The drawn array passes Magic's and KLayout's DRC and matches its schematic (LVS) in
signoff/pacel_array.toml, which ended SIGNOFF PASS with array_settle_alone 0.880 / 0.961 / 0.687 ns
at tt / ss / ff (extracted; at most 6 ns). All four planted faults are caught by `signoff run`: a
drain via on the wrong track in the layout script (LVS); a VBN diode stack left out of the bias
(tr_unit_current, 5.69-5.73 uA); a latch pull-down drawn ten times too long (tr_latch_skew_corners,
67.6-113.1 ps against 30, from the latches' short bench; the same slip moves the model's SNDR to
65.8 / 55.6 / 57.8 dB at tt / ss / ff, CI run at cf21c32); segment B's DWA pointer advanced by segment A's count in the encoder
(logic_bench_failures, 294,651 failed checks).

Open items (signoff/pending), neither of them a row of the sign-off: the op-amp's operating point
is found only by ngspice's true gmin stepping. Every deck that holds pacel_opamp logs a failed
dynamic gmin stepping at tt and ss before true gmin stepping completes (no source stepping, no
fall-back to a transient operating point); the points found are the intended ones. The stepping
starts in the op-amp's latched state, a DC solution only while every node has more than about
1.5 uS to ground, and that branch folds; this counts as a design failure and stands as
opamp_op_convergence, with three circuit changes tried and recorded, none adopted (PACEL notes,
the op-amp's operating point; PACEL attempts, the op-amp's operating point without failed gmin
stepping; design review R4-12). And CI's time: in the run at d10181e, started beside a second
clean-clone run held to two cores, signoff/pacel.toml took 14,722 s of user CPU and 42 minutes on
six cores (spec 41 minutes, faults 67 s, where the latch fault's three model runs had taken
~1,500 CPU-s), signoff/pacel_array.toml 895 s and 5 minutes, the whole of `.ci/run` 49 minutes;
the clean clone of the same commit held to two cores (`taskset -c 0,1 bash .ci/run`) ended rc 0
with both configurations SIGNOFF PASS in 132 minutes (signoff/pacel.toml 14,148 s of user CPU in
119 minutes, signoff/pacel_array.toml 1,061 s in 11), past CI's 120. CI's aim of 30 minutes on 8 cores and 90 on 2 is not met: the whole-circuit transients
alone need about 12,000 CPU-s (pending as ci_time; PACEL attempts, CI's time, attempt 7).

![sine at typical](doc/sine_tt.png)

The whole circuit playing its sine at tt_27C_1v80 against the ideal path (doc/sine_tt.png, written
by benches/plot_sine.py from the CI run's sine bench; `make sim` writes the same plot to
build/sim/).

![the drawn array](doc/array_layout.png)

The unit-cell array as drawn by layout/pacel_array.tcl (doc/array_layout.png, written by
layout/plot_layout.py): 154 source halves in an 11 x 14 common-centroid matrix with a dummy ring,
each drain on its own track to the channel below, and the 77 tail cells (cascode and switch pair)
grouped by element along the bottom; VSSA reaches every row through a met3/met4 mesh fed from
met4 straps at both sides and a met4 pin rail below (the sources within 0.045 mV of each other,
PACEL array: the VSSA drop). The crossings of the ranges beyond the three corners are in
the crossings record (doc/crossings.md), and every fault found in the plan and in this circuit in
the design review table (doc/design_review.rst).

## Use

    make sim        # the whole circuit plays its sine at typical (encoder in d_cosim); writes build/sim/sine.png
    make test       # what CI runs: unit tests of the measurement code, then `signoff run` on each
                    # configuration in signoff/ (with each run's CPU time), then the open items
    make crossings  # the blocks' shortest benches at the crossings of the ranges (outside CI)
    make encoder    # the encoder's cocotb bench against its numpy reference, and its Icarus reset test
    make model      # the real-number model bench at one corner (C=tt_27C_1v80 by default)
    make model-records  # the model's long records: linearity, SNDR against amplitude, long spectrum, delay spread

`make netlist` writes the leaf netlists (xschem), `make layout` draws the unit-cell array (Magic,
batch) and its LVS schematic, `make cosim` builds the encoder's shared library for ngspice's
d_cosim (Verilator), and `make block B=opamp_ol C=tt_27C_1v80` runs one block bench
(benches/blocks.toml: one leaf block with bench stand-ins, a design aid that nothing judges).

Needed on the machine: ngspice (with d_cosim and vlnggen), xschem, Magic, Verilator, Icarus Verilog, the sky130A
kit under PDK_ROOT, Python 3 with pip (the targets that run Python, `make sim` and `make test` among
them, install the pinned packages of requirements.txt themselves through `make requirements`), KLayout's Python module for the
layout picture (layout/plot_layout.py), and `signoff`, the project's sign-off command. Only
`SIGNOFF PASS` on the last line of `signoff run` is signed off; `SIGNOFF OPEN` means every failure
stands on the pending list (signoff/pending), which CI prints.

## Tree

| folder | what |
|---|---|
| xschem/ | leaf cells: pacel_unit, pacel_latch, pacel_clkdrv, pacel_bias, pacel_opamp, pacel_fbnet |
| spice/ | hand-written SPICE above them: pacel_array, pacel_drivers, pacel_core |
| layout/ | the array's Magic Tcl script and the script that draws its picture |
| rtl/ | the encoder (SystemVerilog) |
| flow/ | the encoder's stock OpenROAD flow: config.mk, SDC, run.sh, its figure parser and layout picture |
| model/ | the real-number model (SystemVerilog), its bench, its block decks, fit and records (Python) |
| benches/ | the sign-off benches (plain ngspice decks), their measurement code (pacel_meas.py), the block benches (blocks.toml), the crossings (crossings.toml), the cosim top (cosim/) |
| tests/ | tests of the measurement code; tests/encoder the encoder's cocotb bench, numpy reference and reset test; tests/cases holds inputs the project wrote, tests/faults the planted faults |
| signoff/ | the two configurations (the macro, kind models; the drawn array, kind analog), the locked limits and the pending list |
| doc/ | datasheet, model records, design review table, crossings record, design notes (doc/notes), attempts at missed limits (doc/attempts), plots |
