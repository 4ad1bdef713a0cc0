# Model: the SNDR counted less noise than the bench printed

**Seen.** The model bench printed noise_inband_uv = 24.686 (.noise, 10 Hz to 500 kHz, code 32,
tt_27C_1v80) beside its SNDR, while the design review read 20.56 uV of noise in the bins that SNDR
counts (the record of the CI run at d10181e).

**Cause.** The SNDR (pacel_fit.sndr_db, 65,536 points at 64 MHz, Hann window) counts bins 3 to 512:
bins 0 to 2 are left out for the window's spread of DC. Bin 3's lower side is 2.5 bins of 976.6 Hz,
2,441 Hz, and the flicker noise below it was never in the SNDR, while the printed figure started at
10 Hz.

**Fix.** The bench states the band (band_low_hz = 2441.4) and prints what it counted beside the
.noise estimates: noise_counted_uv, the injected noise's part over the SNDR's own bins (the record
with the noise samples less the noiseless one, same window and bins), gain_noise_counted_uv, the
same for the gain noise, and noise_band_estimate_uv, the code-independent .noise density integrated
over the same 2,441 Hz to 500 kHz. At tt (model bench, `signoff sim`, 2026-12-24): 22.68 uV
counted against 21.93 uV estimated over the band and 24.54 uV from 10 Hz; the gain noise counted
52.89 uV. Counting below 2.4 kHz would take a longer record; the flicker noise there is about
11.0 uV rms of the 24.54 (10 Hz to 2.4 kHz; the two figures in quadrature) and is not in the
SNDR.
