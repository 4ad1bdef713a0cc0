# PACEL model and its records

The real-number model (model/pacel_model.sv) runs the encoder's own RTL and, behind it, a model of
the latches, the 22 elements and the I-V stage. Each element has its own current and its own
delay and time constant switching to P and switching to N. The delay is set so that the modelled
step carries the same charge as the circuit's (glitch and slow tail included), so a difference
between the two directions acts on the output as it does in the circuit. The op-amp is a
slew-limited integrator at its GBW with finite DC gain and output range, behind an output
resistance, around R_f || C_f (PACEL notes, model: the I-V stage's kick). Output-referred noise of
the I-V stage with the array and the bleed sources attached comes in as one seeded sample a clock,
shaped to the .noise spectrum (a .noise estimate). A bench-side encoder with the plain split
(segment B takes floor(y/6)) drives a second copy of the analog model with the same words, so one
run shows what segment shaping buys.

The model bench (`signoff sim signoff/pacel.toml model --corner C`, or `make model C=...`) makes its
parameters at the corner from its own block runs: each element's DC current from the schematic
array with the kit's mismatch models on at seed 1 (the row carries no samples, so the header has
none), each element's steps from the settle deck on the extracted array at the nominal draw, the
op-amp's gain and GBW open loop, its slew and range overdriven, its output resistance, GBW and
slew fitted to the closed stage's step, R_f and C_f from their admittance, and the noise from
.noise (default sparse solver). The steps come from the settle deck with pacel_opamp itself: a block run
with a behavioural stand-in of the fitted I-V stage saved 70-140 CPU-s a run but read every
element's effective delay 5-10 ps late and the worst on-off skew 0.5-1.6 ps high (PACEL attempts,
CI's time, Attempt 7: the model's element steps from a block run).

## Model bench figures

`signoff sim`, 2026-12-22, this tree (tt run at commit d4ff996, ss and ff at 9e01d5e, the same
model code). A -6 dBFS sine at 61.5 kHz (bin 63 of 65,536), 500 kHz band, Hann window.

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| sndr_db (row model_sndr, at least 66; stretch 72) | 79.14 | 79.65 | 78.26 |
| sndr_plain_split_db | 78.73 | 78.96 | 78.03 |
| sndr_noiseless_db (no noise samples) | 91.58 | 88.78 | 93.85 |
| sndr_plain_split_noiseless_db | 87.45 | 85.13 | 89.62 |
| noise_inband_uv, 10 Hz to 500 kHz (.noise estimate) | 24.7 | 25.8 | 23.9 |
| unit_sigma_pct, segment A of the seed-1 draw | 0.350 | 0.415 | 0.313 |
| unit_mean_ua (the draw moves the bias too) | 5.271 | 5.300 | 5.257 |
| on_off_skew_fit_ps, worst element | 3.92 | 2.99 | 5.36 |
| a0_db, gbw_mhz open loop | 94.5, 36.3 | 102.4, 41.9 | 82.8, 33.2 |
| fitted: gbw_mhz, slew V/us a side, r_out Ohm | 29.6, 3.58, 169 | 29.8, 3.20, 144 | 29.5, 3.99, 196 |
| r_f_ohm, c_f_pf | 1562.4, 50.91 | 1723.6, 57.12 | 1381.0, 45.02 |
| CPU seconds of the bench (machine shared) | 923 | 1000 | 918 |

The noise sets the figure: without it the shaped split reads 88.8-93.9 dB, and shaping is worth
4-4.5 dB over the plain split there. This draw's segment mismatch is small (0.03-0.06%), so the
plain split loses little.

## Model against the transistors

model_vs_tr at tt_27C_1v80 (`signoff sim`, 2026-12-22): the whole circuit (encoder in d_cosim) and
the model with the same run's block parameters play D = 32, then 0 to 63 and back (128 clocks).
err_pct_fs = 0.2796 (row model_agreement, at most 0.5), at edge 44, the first sample after the jump
from 32 to 0; rms 1.04 mV over 135 edges; 2,237 CPU seconds, of which ~1,300 are the transistor ramp.

## Planted fault

tests/faults/latch_swn_pulldown_length.patch (MNO2 of pacel_latch drawn at L = 1.5): on a patched
copy, `signoff sim ... model --corner tt_27C_1v80` read sndr_db = 64.81 (sndr_noiseless_db 64.85),
on_off_skew_fit_ps 25.5; that run had the model's earlier one-pole I-V stage (commit 3271439). The
final model on that run's settle record and its own stage decks read 64.17 dB. The sign-off's
faults check ran the model bench under this patch until the CI run at cf21c32 (65.8 / 55.6 / 57.8 dB
at tt / ss / ff); since then the fault is aimed at the latches' skew row (latch_skew_mc), which
catches it in three short runs, and the model is not run under it in CI.

## Long records (make model-records, tt_27C_1v80)

From the tt model bench run above (its parameters, noise spectrum and built model), 2 min 27 s of
CPU. Static linearity: every code held 64 clocks, the last 24 averaged (noise off).

| record | shaped split | plain split |
|---|---|---|
| INL, DNL (endpoint line), largest | 0.0034 LSB, 0.0034 LSB | |
| LSB (this draw's mean unit current) | 16.47 mV | |
| SNDR at -60 / -50 / -40 / -30 dBFS | 25.2 / 35.2 / 45.2 / 55.2 dB | 25.2 / 35.2 / 45.2 / 55.2 dB |
| SNDR at -20 / -12 / -6 dBFS | 65.3 / 73.3 / 79.1 dB | 64.8 / 72.8 / 78.7 dB |
| SNDR at -3 / -1 dBFS | 82.0 / 83.8 dB | 81.7 / 83.5 dB |
| SNDR, 262,144 points, -6 dBFS at 61.8 kHz | 78.0 dB | 77.7 dB |

The SNDR rises 10 dB a 10 dB of signal up to -12 dBFS, where the noise samples bound it, and
flattens above -6 dBFS. The peak of ~84 dB at -1 dBFS is from the model only. Records at ss and ff
were not run.

## Delays spread as by mismatch (tt_27C_1v80)

model/pacel_records.py delay_spread, on the parameters of a `signoff sim` model bench run at tt of
2026-12-22 (sndr_db 79.172): the same -6 dBFS record with each element's delay to P and to N moved by
its own draw of a normal spread of sigma 4.5 ps (P and N drawn independently; the size of one
element's crossing spread in latch_skew_mc), eight draws at fixed seeds 100-107.

| draw | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| SNDR with the noise samples (dB) | 78.56 | 75.42 | 78.20 | 78.75 | 78.83 | 79.18 | 78.46 | 79.16 |
| SNDR without them (dB) | 88.53 | 77.21 | 86.14 | 86.63 | 87.23 | 92.77 | 87.64 | 100.90 |

The worst draw loses 3.8 dB against the nominal delays and stays above the 66 dB row and the 72 dB
stretch. The budget reads a delay difference between switching to P and to N as an error that
follows the signal, which data-weighted averaging does not shape (PACEL architecture, Budgets). Eight draws bound nothing statistically; ss and ff were not run.

![model spectrum](model_spectrum_tt.png)

doc/model_spectrum_tt.png: the tt model bench run's record, shaped and plain split (written by
model/plot_spectrum.py).
