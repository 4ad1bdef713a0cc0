# PACEL datasheet

PACEL is a SKY130 hard macro for a microcontroller's general-purpose analog output: a 64 MS/s
segmented current-steering delta-sigma DAC that turns a 64-level word from the host's
second-order modulator into 1 V peak-to-peak differential, aimed at 66 dB SNDR in a 500 kHz band,
from 1.62 to 1.98 V and -40 to 85 C, with a power-down pin and a defined wake-up.

Its technique is segment-mismatch shaping by a modular quantizer: a first-order loop with a constant
input, whose quantizer obeys the modular rule, splits each word between a segment of 11 elements of
weight 1 and a segment of 11 elements of weight 6, so that number is conserved (v1 + 6 v2 = D + 7)
and each segment's error against its share of the input is first-order shaped. Data-weighted
averaging shapes the mismatch of the elements inside each segment. (N. Sun, "High-Order
Mismatch-Shaped Segmented Multibit Delta-Sigma DACs With Arbitrary Unit Weights", IEEE TCAS-I,
February 2012, Sections III.A and IV.A.)

## Where each figure comes from

Every figure below names its source and its run:

- **transistors**: ngspice with the kit's models, the leaf cells from their xschem schematics with
  estimated wire loads and junction areas, the unit-cell array drawn in Magic and extracted
  (capacitance only);
- **extracted**: the drawn array alone (signoff/pacel_array.toml);
- **model**: the real-number SystemVerilog model (model/pacel_model.sv) with the encoder's RTL,
  whose parameters the model bench fits from its own block runs at the same corner;
- **.noise estimate**: ngspice has no periodic noise analysis and its devices are silent in
  transient, so the I-V stage's noise is an estimate from .noise of the stage with the array and
  the bleed sources attached, R_f's own noise among it;
- **RTL**: logic simulation of rtl/pacel_encoder.sv (Icarus Verilog 13 through cocotb 2.0.1);
- **flow**: the encoder through the kit's stock OpenROAD flow (sky130hd), routed and RC-extracted
  by the flow.

"CI run" is the clean-clone `bash .ci/run` with an empty HOME of 2026-12-24 at commit 7e9d366
(`signoff run signoff/pacel.toml` and `signoff run signoff/pacel_array.toml`); the model's noise
table and the plots name their own runs. Its corners are
tt_27C_1v80 (tt), ss_n40C_1v62 (ss: slow, -40 C, 1.62 V, high R and C) and ff_85C_1v98 (ff: fast,
85 C, 1.98 V, low R and C). "Met" and "missed" are the sign-off's verdicts.

## Block diagram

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

Latency: D is registered on rising edge n, E1/E2 leave the encoder on rising edge n+1, and the
latches take them on the falling edge n+1.5; the output then follows through the 2 MHz pole.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 1.62-1.98 V; every analog block |
| VDDD, VSSD | supply | digital | the encoder's standard cells and the low side of the level shifters that bring PD, CLK, E1 and E2 into VDDA; 1.62-1.98 V, independent of VDDA (either may be the higher) |
| CLK | input | VDDD | 64 MHz sample clock; the encoder works on its rising edge, the latches on its falling edge |
| RST_N | input | VDDD | asynchronous reset, low active: loop state, pointers and outputs to the mid-scale pattern |
| PD | input | VDDD | power-down, high active; through a two-flop synchroniser; freezes E1/E2 at mid-scale and turns every analog bias off. Hold it high while VDDA, VDDD and IREF come up, and release it only once all three are final (Operating conditions, Power-up) |
| D[5:0] | input | VDDD | the host's word, 0-63, registered on the rising edge of CLK |
| IREF | input (current) | VDDA | the SoC's reference current into the pin, as prescribed: VREF = 0.500 V forced across R_ref and mirrored into the pin (10.0 uA at tt; below, Reference) |
| OUTP, OUTN | output | VDDA | differential output about VOCM (~0.65 V): OUTP - OUTN = R_f x 5 uA x (2D - 63) through the 2 MHz pole |

Interface conditions: D and PD come from registers on CLK (the flow times them with 5.0 ns of
input delay late and 0.5 ns early); D stays a valid word until two rising edges after PD rises, and
may float while PD is held (PACEL notes, encoder: the word at power-down entry).

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.80 | 1.98 | V | |
| temperature | -40 | 27 | 85 | C | |
| CLK | | 64 | | MHz | 100 ps edges through 50 Ohm in the benches |
| IREF | 9.06 | 10.0 | 11.31 | uA | VREF / R_ref at ss -40 C / tt / ff 85 C; the benches model the SoC's source (VREF forced on R_ref, a cascoded PMOS mirror on VDDA) |
| VREF | | 0.500 | | V | full scale follows it 1:1 |
| load, each output | | 5 pF | | | and 20 kOhm between OUTP and OUTN (the next stage in every bench) |
| host word | 0 | | 63 | | from a second-order modulator, OSR 64 for the 500 kHz band |

### Power-up

PD must be held high while VDDA, VDDD and IREF come up, and released only once all three are final.
The wake-up then runs as specified, from PD's release (tr_wakeup, tr_wakeup_d63). The bias holds the
filtered VBN and VBC lines on their diodes through the wake-up by a bypass, and a timer opens the
bypass once its capacitor has charged. That timer starts as soon as the bias runs, so with PD low
through a supply ramp slower than the power-up rows' (VDDA in 1 us) it can end before the supplies
are final. The bypass then opens while VBN's diode side is still rising, the filtered line keeps the
lower level for the filter's long time constant, and full scale stays several percent low until PD
is cycled. A PD pin tied low, or driven from a register that resets to 0, gives that case.

### Reference

Full scale is 64 units of IREF / 2 through 2 R_f, so it goes as VREF x R_f / R_ref: the prescribed
source makes R_ref of R_f's own resistor so that the resistor corner and temperature cancel.
R_ref is 32 segments of res_high_po, each W = 2.85 um L = 12.46 um (R_f's geometry in
pacel_fbnet), in series: 50.0 kOhm at tt. Place it in the SoC beside the macro, at the same
orientation as R_f. VREF = 0.500 V from the SoC's bandgap, forced across R_ref by an amplifier on
the gate line of a cascoded PMOS mirror whose output feeds IREF; VREF's tolerance and the mirror's
mismatch are the SoC's and add to full scale's error 1:1. Draw the mirror's two devices at 512 um2
each or more (the benches: pfet_01v8 W = 64 um L = 8 um, 0.37% sigma of its output current over 30
fixed-seed draws at tt; at W = 16 um L = 2 um it was 1.36%, which alone took full scale's sigma past
1%; PACEL notes, bias: full scale's spread from mismatch).

## Parameters

Limits are the specification's, and project rows (marked) are the project's own. Values from the
CI run unless the source says otherwise.

| parameter | limit | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | source |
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

Full scale (1 V pp nominal, 63/64 V between D = 63 and D = 0) goes as VREF x R_f / R_ref with the
prescribed reference, so the resistor corner and temperature cancel: tr_full_scale_corners in the
table gives it at each corner. Under mismatch it spreads with the reference chain inside pacel_bias
and the SoC's mirror: tr_full_scale_sigma in the table (30 fixed-seed draws at tt, the schematic,
with the SoC's mirror as prescribed above). The power-down current is the same with VDDD at either end of its range against
VDDA (tr_pd_current_vddd), since every VDDD-level input reaches VDDA through a level shifter.

## Noise and what segment shaping buys (model)

The table below is from the model bench of the clean-clone run at d10181e, before the model carried the
bias chain's gain noise, the tracking reference and the drawn array's wiring errors; the present
model_sndr, with all three, is in the Parameters table. Each corner with its own block runs: a -6 dBFS sine on bin 63 of 65,536 samples (61.5 kHz), 500 kHz band, Hann window.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| SNDR, segments split by the modular quantizer (the product) | 79.14 dB | 79.65 dB | 78.26 dB | model |
| SNDR, the same record with the segments split by the plain rule (a bench-side encoder) | 78.83 dB | 79.25 dB | 78.03 dB | model |
| SNDR without the noise samples, modular split | 91.36 dB | 88.76 dB | 93.24 dB | model |
| SNDR without the noise samples, plain split | 88.25 dB | 86.43 dB | 89.33 dB | model |
| in-band output noise of the I-V stage with the array and bleed sources, 10 Hz-500 kHz | 24.7 uV rms | 25.8 uV rms | 23.8 uV rms | .noise estimate |

The noise of the I-V stage and the cells is a **.noise estimate**: ngspice has no periodic noise
analysis and its devices are silent in transient, so the model adds it as one seeded sample a clock,
shaped to the .noise spectrum. With it, the noise sets the SNDR; without it, segment shaping is
worth 2.3-3.9 dB over the plain split with this fixed-seed mismatch draw, whose segment mismatch is
small (0.03-0.04%). The plan's numpy study (1% segment mismatch: 63.6 dB plain, 106 dB shaped) is
not repeated by the model. Linearity over all 64 codes, SNDR against amplitude and a long spectrum
are records outside CI (PACEL model and its records).

## The encoder (RTL and flow)

| figure | value | source |
|---|---|---|
| checks failed against the numpy reference (sum, counts, no negative count, DWA rule, loop state), 165,232 clocks (logic_bench_failures) | 0 (at most 0) | RTL, CI run |
| in-band slope of each segment's error, worst of five records, 30 kHz-3 MHz (logic_seg1_slope, logic_seg2_slope) | 20.84 / 20.84 dB/dec (17-23) | RTL, CI run |
| unknown output bits after reset and through power-down (logic_reset_unknowns) | 0 (at most 0) | RTL (Icarus), CI run |
| detailed-route violations (logic_route_violations) | 0 (at most 0) | flow, CI run |
| worst setup slack, ss -40 C 1.60 V and ff -40 C 1.95 V libraries, 5% derate (logic_setup_slack) | +0.176 ns (at least 0) | flow, CI run |
| worst hold slack, same corners (logic_hold_slack) | +0.153 ns (at least 0) | flow, CI run |
| die, cells | 0.0092 mm2 (about 96 x 96 um), 684 cells of which 43 flip-flops | flow, a `signoff sim` run of 2026-12-22 |

The outputs E1/E2 must settle 6 ns before the latches' falling edge and hold 0.3 ns past the next
rising edge, where the latches close (the flow's SDC states the reasons). The kit's hd library has
no 1.98 V corner: the fast corner is timed at 1.95 V.

## Plots

Each plot names its bench, corner and run; the scripts that draw them are in the tree.

![output spectrum](model_spectrum_tt.png)

The model's output spectrum at tt_27C_1v80 (model/plot_spectrum.py, from a model bench run of
2026-12-22 recorded in PACEL model and its records).

![sine against ideal](sine_tt.png)

The whole circuit's sine against the ideal path, transistors, tt_27C_1v80, clean-clone run at
771d8a0 (benches/plots/plot_sine.py).

![wake-up](wakeup_d63.png)

Wake-up at D = 63 from PD release at the three corners, transistors, from the wakeup63 bench of
the clean-clone run at 771d8a0 (benches/plots/plot_datasheet.py wake).

![loop gains](loops_tt.png)

Loop gain of the differential and the common-mode loop at codes 0, 32 and 63, transistors,
tt_27C_1v80, clean-clone run at 771d8a0 (benches/plots/plot_datasheet.py loops).

![element settling](settle_tt.png)

The settle bench's element steps into the I-V stage and the first one enlarged, transistors with
the extracted array, tt_27C_1v80, clean-clone run at 771d8a0 (benches/plots/plot_datasheet.py
settle).

![the drawn array](array_layout.png)

The unit-cell array as drawn (layout/plot_layout.py): 154 source halves in an 11 x 14
common-centroid matrix with a dummy ring, the tail cells along the bottom.

![the encoder's layout](encoder_layout.png)

The encoder routed by the stock flow (flow/layout_png.py, from a `signoff sim` run of the flow
bench of 2026-12-22).

## Open items

- tr_node_x is missed at ss_n40C_1v62 (Parameters): the tracking reference gives 9.06 uA at ss
  and the VSWH loop's level follows it (PACEL attempts, node X at slow and cold).
- The wake-up misses its 1 us stretch at every corner (Parameters) since the bias's replica feeds
  moved to the array's PMOS line VBPA (PACEL notes, bias: the array's own PMOS line, its wake-up).
- The wake-up bypass of the filtered VBN and VBC lines opens about 3.8 us after the release; its
  opening steps the array current by -0.15% (ss) to +0.45% (ff) for the lines' time constant (block
  transient, 2026-12-24), after every bench's window; and the filtered lines lag their diodes under
  a fast temperature ramp (PACEL notes, bias: the lines' filter and the wake-up).
- With VDDA up and VDDD at 0 V the level shifters' outputs, PD's among them, are undefined: power-up
  in that order was not run.
- Every leaf but the unit-cell array is simulated from its schematic with estimated wire loads;
  only the array is drawn and extracted.
- The model bench takes each element's delays from the nominal draw; their spread under mismatch is
  not in its SNDR row (PACEL model and its records; design review R4-11).
- The op-amp's operating point is found only by ngspice's true gmin stepping after its dynamic gmin
  stepping fails, at tt and ss, in every deck that holds the op-amp; the points found are the
  intended ones (PACEL notes, the op-amp's operating point; PACEL attempts, the op-amp's operating
  point without failed gmin stepping; design review R4-12).
- CI takes longer than the specification's aim of 30 minutes on 8 cores, and longer than 90 minutes
  on 2 (PACEL attempts, CI's time).
