# PACEL

PACEL is a SKY130 hard macro for a microcontroller's analog output: a 64 MS/s segmented
current-steering delta-sigma DAC, 1 V pp differential from 320 uA of steered current, aiming at
66 dB SNDR in 500 kHz over 1.62-1.98 V and -40 to 85 C, with a power-down pin and a defined
wake-up. Its technique is segment-mismatch shaping by a modular quantizer: a first-order loop splits
each 64-level word between a segment of weight 1 and a segment of weight 6 so that a mismatch
between the segments is noise-shaped, and data-weighted averaging shapes the elements inside each.

PD must be held high while VDDA, VDDD and IREF come up, and released only once all three are final.
The wake-up then runs as specified. If PD stays low through a supply ramp slower than the power-up
rows' (VDDA in 1 us), the bias's bypass timer can end before the supplies are final, and full scale
then stays several percent low until PD is cycled (PACEL datasheet, Operating conditions).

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

Figures of the clean-clone CI run of 2026-12-24 (`bash .ci/run` with an empty HOME, commit 7e9d366, on this machine's eight cores: 5,369 s, exit 0), read from its run folders: the leaves from their xschem schematics, the unit-cell array drawn and extracted (capacitance only), simulated in ngspice with the kit's models at tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98; the model with its parameters fitted from its own block runs at each corner; the encoder's RTL in cocotb and Icarus and through the stock OpenROAD flow. signoff/pacel.toml ends SIGNOFF OPEN: its spec part passed 43 of 44 items in 4,854 s, the one miss being tr_node_x at ss_n40C_1v62 (0.4496 V against 0.45), which stands on the open items; the faults part caught all three planted faults; signoff/pacel_array.toml ends SIGNOFF PASS. The wake-up in that run is slower than before the bias's replica feeds moved to VBPA (tr_wakeup 1.196-1.698 us, tr_wakeup_d63 up to 1.869 us at ff, against 0.665-1.112 us in the run at babe1c1): both rows are met (at most 2 us), the 1 us stretch is missed at every corner (PACEL notes, bias: the array's own PMOS line, its wake-up). The encoder's rows: logic_bench_failures 0, logic_seg1_slope and logic_seg2_slope 20.84, logic_seg1_element_slope 21.11 and logic_seg2_element_slope 19.71 dB/dec, logic_reset_unknowns and logic_reset_state_unknowns 0, route violations 0, setup and hold slack +0.176 and +0.153 ns. The datasheet (doc/datasheet.md) has every figure with its source and the plots.

| row | limit | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | source |
|---|---|---|---|---|---|
| model_sndr: in-band SNDR, -6 dBFS, gain noise in (stretch 72 dB) | at least 66 dB | 77.13 | 77.11 | 77.26 | model |
| model_agreement: model against transistors, 128-clock ramp | at most 0.5% FS | 0.203 |  |  | model, transistors |
| tr_sine_typical, tr_sine_corners: error against the ideal path, read at each rising clock edge (half a clock after the latches switch) | at most 2% FS | 0.802 | 0.871 | 0.759 | transistors |
| tr_sine_vddd_low: the same, VDDA 1.98 V, VDDD 1.62 V (project row, tt) | at most 2% FS | 0.718 |  |  | transistors |
| tr_sine_vddd_high: the same, VDDA 1.62 V, VDDD 1.98 V (project row, tt) | at most 2% FS | 0.926 |  |  | transistors |
| tr_active_current: VDDA's mean current over the sine (the analog blocks, the level shifters' VDDA side and IREF, which the benches' reference mirror draws from VDDA); the encoder's VDDD current is not included and was not measured | at most 1.6 mA (tt) | 1.584 |  |  | transistors |
| tr_pd_current | at most 2 uA (ff) |  |  | 0.127 | transistors |
| tr_pd_current_vddd: VDDD 1.62 / 1.98 V (project row, ff) | at most 2 uA |  |  | 0.128 / 0.127 | transistors |
| tr_wakeup (D = 32; stretch 1 us) | at most 2 us | 1.392 | 1.196 | 1.698 | transistors |
| tr_wakeup_d63 (project row) | at most 2 us | 1.618 | 1.196 | 1.869 | transistors |
| tr_pm_iv: differential margin, worst of codes 0/32/63 | at least 55 deg | 79.0 | 85.2 | 72.6 | transistors |
| tr_pm_cm: common-mode margin | at least 45 deg | 70.1 | 73.3 | 66.9 | transistors |
| mc_unit_sigma: 30 fixed-seed samples (tt) | at most 0.5% | 0.364 |  |  | schematic |
| array_settle: element within 1% of its step | at most 6 ns | 4.74 | 5.04 | 2.66 | transistors, extracted array |
| tr_on_off_skew (project row) | at most 6 ps | 4.02 | 3.14 | 5.52 | transistors |
| tr_node_x: lowest node X over the sine (project row) | at least 0.45 V | 0.4835 | 0.4496 (missed, open item) | 0.5123 | transistors |
| tr_vswh_ripple: VSWH's settled excursion (project row) | at most 5 mV | 2.64 | 2.33 | 3.73 | transistors |
| tr_pm_vswh: phase margin of the loop that holds VSWH (project row) | at least 60 deg | 71.6 | 70.2 | 73.7 | transistors |
| tr_tail_headroom (project row) | at least 50 mV | 481 | 154 | 785 | transistors |
| tr_pair_headroom: op-amp input pair's V_SD less V_dsat (project row) | at least 45 mV | 143.6 | 206.0 | 81.1 | transistors |
| tr_msh_headroom: VSWH shunt's V_SD less V_dsat, worst load (project row) | at least 50 mV | 270.2 | 69.6 | 458.5 | transistors |
| tr_unit_current: from IREF = 10 uA (project row) | 4.95-5.05 uA | 4.994 | 4.987 | 5.002 | transistors |
| tr_full_scale (project row, tt) | within 0.5% | -0.125 |  |  | transistors |
| tr_full_scale_corners: prescribed reference (project row) | within 2% | -0.125 | -0.229 | -0.025 | transistors |
| tr_full_scale_sigma: 30 samples (project row, tt) | at most 1% | 0.91 |  |  | schematic |
| tr_noise_d63: output noise at D = 63, 10 Hz-500 kHz (project row) | at most 75 uV | 34.7 | 34.2 | 47.4 | .noise estimate |
| tr_opamp_offset: 30 samples (project row, tt) | at most 3 mV | worst 2.04 of 30 | | | schematic |
| tr_latch_skew: 30 samples (project row, tt) | at most 30 ps | worst 16.45 of 30 | | | transistors |
| tr_latch_skew_corners (project row) | at most 30 ps | 0.45 | 0.87 | 1.03 | transistors |
| tr_powerup_ocm: VDDA ramped in 1 us with PD low (project row) | at most 50 mV | 0.18 | 2.00 | 1.35 | transistors |
| tr_powerup_vout: VDDA ramped in 1 us with PD low (project row) | at most 10 mV | 2.12 | 2.75 | 1.63 | transistors |
| tr_vocm_window_ss, tr_vocm_window (project rows) | 0.60-0.68 V (ss), 0.60-0.75 V | 0.658 | 0.637 | 0.679 | transistors |

The drawn array passes Magic's and KLayout's DRC and matches its schematic (LVS) in
signoff/pacel_array.toml, which ended SIGNOFF PASS in a `signoff run` of the same layout on 2026-12-24 (its part of the CI run at babe1c1 had not ended when this was written) with array_settle_alone 0.844 / 0.962 / 0.686 ns at tt / ss /
ff (extracted; at most 6 ns). The planted faults are caught by `signoff run`: a drain via on the
wrong track in the layout script (LVS); a VBN diode stack left out of the bias (tr_unit_current);
a latch pull-down drawn ten times too long (tr_latch_skew_corners, from the latches' short bench);
segment B's DWA pointer advanced by segment A's count in the encoder (logic_bench_failures).

Open items (signoff/pending):

- tr_node_x at ss_n40C_1v62 (above): the reference tracks R_f (IREF 9.06 uA there) and the VSWH
  loop's level follows it (PACEL attempts, node X at slow and cold).
- The wake-up's 1 us stretch (above).
- The op-amp's operating point is found only by ngspice's true gmin stepping after its dynamic gmin
  stepping fails, in every deck that holds pacel_opamp (design review R4-12; PACEL attempts, the
  op-amp's operating point without failed gmin stepping).
- CI's time: the run above took 89.5 minutes on eight cores against the aim of 30, and the last run
  held to two cores (at d10181e) took 132 minutes against 90 (PACEL attempts, CI's time).

![sine at typical](doc/sine_tt.png)

The whole circuit playing its sine at tt_27C_1v80 against the ideal path (doc/sine_tt.png, written
by benches/plots/plot_sine.py from the sine bench of the clean-clone run at 771d8a0; `make sim`
writes the same plot to build/sim/).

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
(benches/blocks/blocks.toml: one leaf block with bench stand-ins, a design aid that nothing judges).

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
| benches/ | the sign-off benches (plain ngspice decks) with their shared parts (lib/), their measurement code (pacel_meas.py) and the cosim top (cosim/); benches/blocks/ the block benches that nothing judges (blocks.toml); benches/crossings/ the crossings run outside CI; benches/plots/ the datasheet's plot scripts |
| tests/ | tests of the measurement code; tests/encoder the encoder's cocotb bench, numpy reference and reset test; tests/cases holds inputs the project wrote, tests/faults the planted faults |
| signoff/ | the two configurations (the macro, kind models; the drawn array, kind analog), the locked limits and the pending list |
| doc/ | datasheet, model records, design review table, crossings record, design notes (doc/notes), attempts at missed limits (doc/attempts), plots |
