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
 PD ───┼──▶ two-flop synchroniser: E frozen at mid-scale                               VSWH swing)                               │◀─ bleed 2 × 192.5 µA
       └──▶ pacel_clkdrv (PD-gated clock) ──▶ latches                                                                            │
 IREF 10 µA ──▶ pacel_bias (cascode mirror, PD): VBN VBC VSWH VOCM, IBOA, bleed sources ────────────────────────────────────────┤
                                          pacel_opamp + pacel_fbnet (R_f ∥ C_f each side, 2 MHz pole) ◀──────────────────────────┘──▶ OUTP, OUTN
```

## Results

Figures of the third full `signoff run signoff/pacel.toml` of 2026-12-21 ("run 3"), from the
transistors of the leaf schematics (source: schematic), worst over the corners tt_27C_1v80,
ss_n40C_1v62 and ff_85C_1v98 unless a row names its corner; the loops figures are from the same
deck rerun with its undecided-margin rule (`signoff sim`, same day). CI's run prints them again.
The latch changed after run 3 (PACEL notes, latch interlock float, latch keeper mismatch): the rows
tr_on_off_skew and tr_latch_skew are from `signoff sim` runs of 2026-12-22 on the changed latch;
the other rows are run 3's, on the earlier latch, until the next full run.

| row | limit | worst value (corner) | source | state |
|---|---|---|---|---|
| tr_sine_typical: sine error against the ideal path | at most 2% FS | 1.008% FS (tt) | schematic, run 3 | met |
| tr_sine_corners | at most 2% FS | 1.827% FS (ss); 0.873 (ff) | schematic, run 3 | met |
| tr_active_current (tt, 1.8 V) | at most 1.6 mA | 1.402 mA | schematic, run 3 | met |
| tr_pd_current (ff, 85 C) | at most 2 uA | 1.301 uA | schematic, run 3 | met |
| tr_wakeup (D = 32) | at most 2 us | 0.634 us (ss) | schematic, run 3 | met |
| tr_pm_iv: differential loop margin, codes 0/32/63 | at least 55 deg | 78.5 deg (ff); 83.9 (tt), 91.0 (ss) | schematic, run 3 | met |
| tr_pm_cm: common-mode loop margin | at least 45 deg | 62.5 deg (tt), 75.0 (ff); undecided at ss | schematic, sim loops and run 3 | pending (ss) |
| mc_unit_sigma: one unit about the array mean, 30 fixed-seed samples | at most 0.5% | 0.257% (tt) | schematic, run 3 | met |
| array_settle: element within 1% of its step | at most 6 ns | 2.52 ns (tt), 3.42 (ff); not settled at ss | schematic (no extracted array yet), run 3 | pending (ss) |
| tr_wakeup_d63 (project row, DR-5) | at most 2 us | 1.63 us (ff), 0.85 (tt); not settled at ss | schematic, run 3 | pending (ss) |
| tr_node_x (project row, DR-3) | at least 0.45 V | 0.503 V (ff), 0.522 (tt); 0.526 printed at ss | schematic, run 3 | pending (ss: no value) |
| tr_powerup_ocm (project row) | at most 50 mV | 44.0 mV (ss), 14.8 (ff), 0.59 (tt) | schematic, run 3 | met |
| tr_on_off_skew (project row) | at most 6 ps | 2.18 ps (tt), 4.70 (ff); no value at ss | schematic, sim settle of 2026-12-22 after the latch fixes (run 3: 19.1 tt, 12.8 ff) | pending (ss: no value) |
| tr_latch_skew (project row): the 22 latches' crossings, 30 fixed-seed mismatch samples | at most 30 ps | 26.1 ps (tt, worst sample) | schematic, sim latch_skew_mc of 2026-12-22 | met |
| model_sndr, model_agreement, logic_* | see the specification | not built | none | pending |

![sine at typical](doc/sine_tt.png)

The whole circuit playing its sine at tt_27C_1v80 against the ideal path (doc/sine_tt.png, written
by benches/plot_sine.py from run 3's sine bench; `make sim` writes the same plot to build/sim/).

Op-amp alone (block bench opamp_ol, schematic, tt_27C_1v80, `make block B=opamp_ol`, same day):
82.5 dB DC gain, 39.8 MHz GBW, input noise 15.8 nV/rtHz at 100 kHz and a 1/f corner of 71 kHz
(a .noise estimate, since ngspice has no periodic noise analysis).

Every figure above is from the transistors of the leaf schematics (netlisted by xschem, simulated in
ngspice with the kit's models); nothing is drawn or extracted yet, and no model exists yet. What is
not met or not built stands in `signoff/pending`, which CI prints.

## Use

    make sim     # the whole circuit plays its sine at typical (encoder in d_cosim); writes build/sim/sine.png
    make test    # what CI runs: unit tests of the measurement code, then `signoff run` on each
                 # configuration in signoff/, then the open items in signoff/pending

`make netlist` writes the leaf netlists (xschem), `make cosim` the encoder's shared library for
ngspice's d_cosim (Verilator), and `make block B=opamp_ol C=tt_27C_1v80` runs one block bench
(benches/blocks.toml: one leaf block with bench stand-ins, a design aid that nothing judges). Needed on the machine: ngspice (with d_cosim and vlnggen), xschem,
Verilator, the sky130A kit under PDK_ROOT, Python 3 with the packages in requirements.txt, and
`signoff`, the project's sign-off command. Only `SIGNOFF PASS` on the last line of `signoff run` is
signed off; `SIGNOFF OPEN` means every failure stands on the pending list.

## Tree

| folder | what |
|---|---|
| xschem/ | leaf cells: pacel_unit, pacel_latch, pacel_clkdrv, pacel_bias, pacel_opamp, pacel_fbnet |
| spice/ | hand-written SPICE above them: pacel_array, pacel_drivers, pacel_core |
| rtl/ | the encoder (SystemVerilog) |
| benches/ | the sign-off benches (plain ngspice decks), their measurement code (pacel_meas.py), the block benches and their configuration (blocks.toml), the cosim top (cosim/) |
| tests/ | tests of the measurement code; tests/cases holds inputs the project wrote |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | review table, design notes (doc/notes), attempts at missed limits (doc/attempts) |
