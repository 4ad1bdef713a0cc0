# PACEL

PACEL is a SKY130 hard macro for a microcontroller's analog output: a 64 MS/s segmented
current-steering delta-sigma DAC, 1 V pp differential from 320 uA of steered current, aiming at
66 dB SNDR in 500 kHz over 1.62-1.98 V and -40 to 85 C, with a power-down pin and a defined
wake-up. Its technique is segment-mismatch shaping by a modular quantizer: a first-order loop splits
each 64-level word between a segment of weight 1 and a segment of weight 6 so that a mismatch
between the segments is noise-shaped, and data-weighted averaging shapes the elements inside each.

```
 host 2nd-order ΔΣ    rtl/pacel_encoder.sv                                 spice/pacel_core.spice (transistors, VDDA)
 D[5:0] ──────────▶ y = D+7 ─▶ modular-quantizer loop ─▶ v1 ─▶ DWA(11) ─▶ E1[10:0] ─▶ 22 × pacel_latch ─▶ pacel_array: 11 × 1 unit ─┐ SUMP/SUMN
 CLK ──┬──────────▶ (rising edge)                     └▶ v2 ─▶ DWA(11) ─▶ E2[10:0] ─▶ (falling edge,        11 × 6 units ───────┤ ≈ 0.65 V
 PD ───┼──▶ two-flop synchroniser: E frozen at mid-scale                               VSWH swing)          (drawn, extracted)   │◀─ bleed 2 × 192.5 µA
       └──▶ pacel_clkdrv (PD-gated clock) ──▶ latches                                                                            │
 IREF 10 µA ──▶ pacel_bias (cascode mirror, PD): VBN VBC VSWH VOCM, IBOA, bleed sources ────────────────────────────────────────┤
                                          pacel_opamp + pacel_fbnet (R_f ∥ C_f each side, 2 MHz pole) ◀──────────────────────────┘──▶ OUTP, OUTN
```

## Results

Figures of the clean-clone CI run of 2026-12-22 (`bash .ci/run` with an empty HOME, commit
403049b; 73 minutes on 8 cores): the leaves
from their xschem schematics, the unit-cell array drawn and extracted (capacitance only), simulated
in ngspice with the kit's models at tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98. "Met" and "missed"
are the sign-off's own verdicts. That run ended SIGNOFF FAIL for signoff/pacel.toml only because
its pending list did not yet match (tr_latch_skew missed and unlisted, tr_on_off_skew met and
listed); the list now matches the run's report, and signoff/pacel_array.toml ended SIGNOFF PASS.

| row | limit | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | state |
|---|---|---|---|---|---|
| tr_sine_typical, tr_sine_corners: error against the ideal path | at most 2% FS | 0.895 | 1.144 | 0.767 | met |
| tr_active_current | at most 1.6 mA (tt) | 1.559 | | | met |
| tr_pd_current | at most 2 uA (ff) | | | 1.319 | met |
| tr_wakeup (D = 32) | at most 2 us | 0.769 | 0.666 | 1.219 | met |
| tr_wakeup_d63 (project row) | at most 2 us | 1.120 | 0.962 | 1.510 | met |
| tr_pm_iv: differential margin, worst of codes 0/32/63 | at least 55 deg | 79.6 | 87.5 | 72.7 | met |
| tr_pm_cm: common-mode margin | at least 45 deg | 66.0 | 70.2 | 62.1 | met |
| mc_unit_sigma: 30 fixed-seed samples (tt) | at most 0.5% | 0.375 | | | met |
| array_settle: element within 1% of its step | at most 6 ns | 5.70 | 4.94 | 7.76 | missed at ff |
| array_settle_alone (drawn array alone) | at most 6 ns | 0.880 | 0.961 | 0.687 | met (extracted) |
| tr_on_off_skew (project row) | at most 6 ps | 4.44 | 3.41 | 5.80 | met |
| tr_node_x: lowest node X over the sine (project row) | at least 0.45 V | 0.486 | 0.450 | 0.505 | met |
| tr_vswh_ripple: VSWH's settled excursion (project row) | at most 5 mV | 16.8 | 14.5 | 18.5 | missed |
| tr_tail_headroom (project row) | at least 50 mV | 474 | 132 | 803 | met |
| tr_unit_current (project row) | 4.95-5.05 uA | 4.985 | 4.953 | 5.011 | met |
| tr_full_scale (project row, tt) | within 0.5% | -0.31 | | | met |
| tr_opamp_offset: 30 samples (project row, tt) | at most 3 mV | 2.55 | | | met |
| tr_latch_skew: 30 samples (project row, tt) | at most 30 ps | 29.1-42.1 | | | missed (27 of 30 samples) |
| tr_latch_skew_corners (project row) | at most 30 ps | 22.7 | 19.3 | 21.6 | met |
| tr_powerup_ocm (project row) | at most 50 mV | 0.25 | 2.48 | 1.03 | met |
| tr_powerup_vout (project row) | at most 10 mV | 3.30 | 7.46 | 0.66 | met |
| tr_vocm_window_ss, tr_vocm_window (project rows) | 0.60-0.68 V (ss), 0.60-0.75 V | 0.664 | 0.650 | 0.672 | met |
| model_sndr, model_agreement, logic_* | see the specification | not built | | | pending |

The drawn array passes Magic's and KLayout's DRC and matches its schematic (LVS), and both planted
faults (a drain via placed on the wrong track in the layout script; a VBN diode stack left out of
the bias) are caught by `signoff run`. Every operating point converges: at tt and ss the whole
circuit's dynamic gmin stepping fails and true gmin stepping completes; no bench falls back to a
transient operating point. The run of signoff/pacel.toml took 30,630 s of CPU time and 68 minutes
on 8 cores, far over CI's aim of 30 minutes on 8 cores and 90 on 2 (pending as ci_time).

![sine at typical](doc/sine_tt.png)

The whole circuit playing its sine at tt_27C_1v80 against the ideal path (doc/sine_tt.png, written
by benches/plot_sine.py from the CI run's sine bench; `make sim` writes the same plot to
build/sim/).

![the drawn array](doc/array_layout.png)

The unit-cell array as drawn by layout/pacel_array.tcl (doc/array_layout.png, written by
layout/plot_layout.py): 154 source halves in an 11 x 14 common-centroid matrix with a dummy ring,
each drain on its own track to the channel below, and the 77 tail cells (cascode and switch pair)
grouped by element along the bottom. The crossings of the ranges beyond the three corners are in
the crossings record (doc/crossings.md), and every fault found in the plan and in this circuit in
the design review table (doc/design_review.rst).

## Use

    make sim        # the whole circuit plays its sine at typical (encoder in d_cosim); writes build/sim/sine.png
    make test       # what CI runs: unit tests of the measurement code, then `signoff run` on each
                    # configuration in signoff/ (with each run's CPU time), then the open items
    make crossings  # the blocks' shortest benches at the crossings of the ranges (outside CI)

`make netlist` writes the leaf netlists (xschem), `make layout` draws the unit-cell array (Magic,
batch) and its LVS schematic, `make cosim` builds the encoder's shared library for ngspice's
d_cosim (Verilator), and `make block B=opamp_ol C=tt_27C_1v80` runs one block bench
(benches/blocks.toml: one leaf block with bench stand-ins, a design aid that nothing judges).

Needed on the machine: ngspice (with d_cosim and vlnggen), xschem, Magic, Verilator, the sky130A
kit under PDK_ROOT, Python 3 with the packages in requirements.txt, KLayout's Python module for the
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
| benches/ | the sign-off benches (plain ngspice decks), their measurement code (pacel_meas.py), the block benches (blocks.toml), the crossings (crossings.toml), the cosim top (cosim/) |
| tests/ | tests of the measurement code; tests/cases holds inputs the project wrote, tests/faults the planted faults |
| signoff/ | the two configurations (the macro, kind models; the drawn array, kind analog), the locked limits and the pending list |
| doc/ | design review table, crossings record, design notes (doc/notes), attempts at missed limits (doc/attempts), plots |
