# Model: the bias noise that follows the code was not in the SNDR

**Seen.** The model bench injected the I-V stage's output noise from .noise at code 32 only
(model/decks/noise.sp). .noise of the same deck at codes 0 and 63 gives 171.1 uV rms in-band (10 Hz
to 500 kHz) against 24.7 uV at code 32, tt_27C_1v80 (model bench, `signoff sim`, 2026-12-24,
schematic leaves and extracted array, a .noise estimate): the units' shared current noise (VBN,
VBC and the reference chain behind them) cancels between OUTP and OUTN at code 32 and returns at
the ends of the range as a gain noise on the signal. With it left out, model_sndr read 79.1 dB at
tt in the CI run at d10181e.

**Cause.** One code's noise stood for all codes. At code 32 the elements on P and on N carry
nearly equal currents, so a noise common to every unit's current moves both sides alike.

**Fix.** The model bench runs the noise deck at codes 0, 32 and 63 at the corner and splits the
output noise as n_D = a + v_D e: a, the noise that does not follow the code, and e, a relative noise
shared by every element's current, which the code's DC output v_D carries as a gain. With a and e
jointly stationary S_D = S_a + 2 v_D C + v_D^2 S_e at each frequency; the three codes' densities
and outputs solve it exactly (pacel_fit.gain_noise_split, tested with a known answer). e's density
is divided by the stage's normalised transfer |V/I(iin)| from the same run, since .noise shows it
after the I-V stage and the model applies it before. Fixed-seed samples of a (added at the output)
and e (each element's current times 1 + e for the clock) go into the model, one of each a clock.
Model bench, `signoff sim`, 2026-12-24, each corner (model's figures; noise a .noise estimate):

| | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| noise at code 0 / 32 / 63, 10 Hz-500 kHz (uV) | 171.1 / 24.7 / 171.2 | 194.2 / 25.8 / 194.2 | 149.7 / 23.8 / 149.7 |
| a, in-band (uV) | 24.54 | 25.64 | 23.73 |
| e, in-band (ppm rms) | 346 | 358 | 340 |
| sndr_db with the gain noise (model_sndr) | 69.89 | 69.88 | 69.74 |
| without it | 77.86 | 78.29 | 77.05 |
| noiseless | 91.23 | 88.67 | 93.08 |

a and e show no correlation (codes 0 and 63 give equal noise). model_sndr holds 66 dB at every
corner and misses the 72 dB stretch; the project row tr_noise_d63 (bench noise63: 171.1, 194.1,
149.6 uV against at most 75) holds the code-63 noise against the budget, which is what the bias
chain's own noise has to meet.
