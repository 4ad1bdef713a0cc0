"""Tests of the model's fit and measurements (model/pacel_fit.py, model/pacel_bench.py): known
answers, both orders where a worst is picked, and bad input."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import pacel_fit as fit  # noqa: E402

BENCH = os.path.join(HERE, "..", "model", "pacel_bench.py")
CASES = os.path.join(HERE, "cases")
FS = 64e6


# ---- SNDR: a sine with a known amount of noise, and a known harmonic ----
def sine(n, bin_, amp):
    k = np.arange(n)
    return amp * np.sin(2 * np.pi * bin_ * k / n + 0.3)


def test_sndr_of_a_sine_with_white_noise():
    n, amp, sigma = 65536, 0.25, 20e-6
    # white noise: the noise bins' share of sigma^2 is 505 of 32768 (bins 3..512 less the tone's 5)
    expect = 10 * np.log10((amp ** 2 / 2) / (sigma ** 2 * 505 / 32768))
    got = [fit.sndr_db(sine(n, 63, amp) + np.random.default_rng(seed).normal(0, sigma, n), FS, 500e3, 63)
           for seed in range(8)]
    assert np.mean(got) == pytest.approx(expect, abs=0.25)


def test_sndr_follows_the_noise_by_6_db_for_a_factor_2():
    n = 65536
    noise = np.random.default_rng(2).normal(0, 1, n)
    a = fit.sndr_db(sine(n, 63, 0.25) + 20e-6 * noise, FS, 500e3, 63)
    b = fit.sndr_db(sine(n, 63, 0.25) + 40e-6 * noise, FS, 500e3, 63)
    assert a - b == pytest.approx(6.02, abs=0.05)


def test_sndr_counts_an_in_band_harmonic_and_not_one_above_the_band():
    n = 65536
    x = sine(n, 63, 0.25) + sine(n, 189, 0.25e-3) + 1e-9 * np.random.default_rng(3).normal(0, 1, n)
    assert fit.sndr_db(x, FS, 500e3, 63) == pytest.approx(60.0, abs=0.1)
    y = sine(n, 63, 0.25) + sine(n, 700, 0.25e-3) + 1e-9 * np.random.default_rng(3).normal(0, 1, n)
    assert fit.sndr_db(y, FS, 500e3, 63) > 100


def test_sndr_keeps_a_strong_tone_above_the_band_out_of_it():
    # a large tone between bins far above the band, as the modulator's shaped noise lies there:
    # the window must keep its leakage out of the band (a plain rectangular window reads ~63 dB)
    n = 65536
    x = sine(n, 63, 0.25) + 0.25 * np.sin(2 * np.pi * 10000.5 * np.arange(n) / n)
    x += 1e-9 * np.random.default_rng(4).normal(0, 1, n)
    assert fit.sndr_db(x, FS, 500e3, 63) > 120


def test_sndr_refuses_bad_records():
    with pytest.raises(fit.FitError):
        fit.sndr_db(np.zeros(16), FS, 500e3, 3)
    x = sine(4096, 63, 0.25)
    x[7] = np.nan
    with pytest.raises(fit.FitError):
        fit.sndr_db(x, FS, 500e3, 63)
    with pytest.raises(fit.FitError):
        fit.sndr_db(sine(65536, 600, 0.25), FS, 500e3, 600)


# ---- step fit: a synthetic step with known delay and tau ----
def test_fit_step_recovers_delay_and_tau():
    t = np.arange(0, 15e-9, 10e-12)
    y = 2e-6 + 10e-6 * fit.step_shape(t, 300e-12, 150e-12)
    delay, tau, rms = fit.fit_step(t, y, 0.0, 2e-6, 12e-6)
    assert delay == pytest.approx(300e-12, abs=1e-12)
    assert tau == pytest.approx(150e-12, abs=1e-12)
    assert rms < 1e-4


def test_fit_step_of_a_falling_step():
    t = np.arange(0, 15e-9, 10e-12)
    y = 5e-6 - 60e-6 * fit.step_shape(t, 450e-12, 300e-12)
    delay, tau, _ = fit.fit_step(t, y, 0.0, 5e-6, -55e-6)
    assert delay == pytest.approx(450e-12, abs=1e-12)
    assert tau == pytest.approx(300e-12, abs=1e-12)


def settle_record(elements, delays_p, delays_n, tau=200e-12, start_on=None):
    """A settle-bench record: element k flips at falling edge 2k and back at 2k + 1."""
    period, t0 = 15.625e-9, 70e-9
    t = np.arange(0, t0 + (2 * elements + 1.5) * period, 5e-12)
    u = ((t - t0 + period / 2) % period) - period / 2
    clk = np.clip(0.5 - u / 100e-12, 0.0, 1.0)                   # falls at t0 + k * period, 100 ps edge
    y = np.zeros_like(t)
    for k in range(elements):
        on = start_on[k] if start_on is not None else False
        weight = 5e-6 if k < elements // 2 else 30e-6
        first = t0 + 2 * k * period
        second = first + period
        if on:      # first step to N, then back to P
            y += weight * (1 - fit.step_shape(t - first, delays_n[k], tau) + fit.step_shape(t - second, delays_p[k], tau))
        else:       # first step to P, then back to N
            y += weight * (fit.step_shape(t - first, delays_p[k], tau) - fit.step_shape(t - second, delays_n[k], tau))
    return t, clk, y, t0 - 5e-9, t0 + 2 * elements * period + 1e-9


def test_element_steps_tells_p_from_n_in_both_orders():
    dp = [400e-12, 410e-12, 420e-12, 430e-12]
    dn = [380e-12, 420e-12, 395e-12, 441e-12]
    start_on = [False, True, False, True]
    t, clk, y, t0, t1 = settle_record(4, dp, dn, start_on=start_on)
    out = fit.element_steps(t, clk, y, t0, t1, 4)
    for k in range(4):
        assert out[k]["delay_p"] == pytest.approx(dp[k], abs=1.5e-12)
        assert out[k]["delay_n"] == pytest.approx(dn[k], abs=1.5e-12)
        assert out[k]["tau_p"] == pytest.approx(200e-12, abs=1.5e-12)
        assert out[k]["step_p"] > 0 > out[k]["step_n"]


def test_element_steps_wants_every_edge():
    t, clk, y, t0, t1 = settle_record(2, [400e-12] * 2, [400e-12] * 2)
    with pytest.raises(fit.FitError):
        fit.element_steps(t, clk, y, t0, t1, 3)


# ---- agreement: a known largest error at a known sample, in both orders ----
def test_largest_error_at_a_known_sample_both_orders():
    a = np.array([0.10, 0.20, 0.30, 0.40, 0.50])
    b = a + np.array([0.001, -0.004, 0.002, 0.0, -0.003])
    assert fit.largest_error(a, b) == (pytest.approx(0.4), 1)
    assert fit.largest_error(b, a) == (pytest.approx(0.4), 1)
    c = a + np.array([0.001, -0.002, 0.002, 0.0, -0.0045])
    assert fit.largest_error(a, c) == (pytest.approx(0.45), 4)
    assert fit.largest_error(c, a) == (pytest.approx(0.45), 4)


def test_largest_error_refuses_unequal_or_bad_records():
    with pytest.raises(fit.FitError):
        fit.largest_error(np.zeros(4), np.zeros(5))
    with pytest.raises(fit.FitError):
        fit.largest_error(np.array([]), np.array([]))
    with pytest.raises(fit.FitError):
        fit.largest_error(np.array([0.0, np.inf]), np.zeros(2))


# ---- the I-V stage: slew and range of a known trapezoid; noise of a known density ----
def test_slew_and_range_of_a_trapezoid():
    t = np.arange(0, 600e-9, 0.1e-9)
    up = np.clip(-0.8 + 40e6 * (t - 100e-9), -0.8, 0.9)           # 40 V/us up
    v = np.where(t < 300e-9, up, np.clip(0.9 - 20e6 * (t - 300e-9), -0.8, 0.9))  # 20 V/us down
    slew, lo, hi = fit.slew_and_range(t, v)
    assert slew == pytest.approx(20e6, rel=0.01)
    assert (lo, hi) == (pytest.approx(-0.8), pytest.approx(0.9))


def test_iv_stage_settles_to_r_f_and_fit_recovers_its_op_amp():
    h = 15.625e-9 / 64
    i = np.full(4000, -157.5e-6)
    v = fit.iv_stage(i, h, 1562.5, 51e-12, 5e4, 35e6, 5e6, 150.0, 1.0, v_cap=0.0)
    assert v[-1] == pytest.approx(2 * 1562.5 * -157.5e-6, rel=1e-3)    # R_f at DC, both sides

    def i_half(t):
        return np.where((t > 50.05e-9) & (t < 400.05e-9), -157.5e-6, 2.5e-6)
    t = np.arange(0, 750e-9, h)
    rec = fit.iv_stage(i_half(t + h / 2), h, 1562.5, 51e-12, 5e4, 35e6, 3e6, 150.0, 1.0)
    r_out, gbw, slew, rms = fit.fit_iv_step(t, rec, i_half, 1562.5, 51e-12, 5e4, 20e6, 6e6, 1.0)
    assert r_out == pytest.approx(150.0, rel=0.02)
    assert gbw == pytest.approx(35e6, rel=0.02)
    assert slew == pytest.approx(3e6, rel=0.02)
    assert rms < 1e-4


def test_noise_of_a_flat_density():
    f = np.logspace(1, np.log10(32e6), 200)
    psd = np.full_like(f, 100e-9)                                   # 100 nV/rtHz
    assert fit.inband_noise(f, psd, 500e3) == pytest.approx(100e-9 * np.sqrt(500e3 - 10), rel=1e-3)
    x = fit.noise_samples(f, psd, FS, 65536, seed=5)
    assert np.std(x) == pytest.approx(100e-9 * np.sqrt(FS / 2), rel=0.02)
    assert np.array_equal(x, fit.noise_samples(f, psd, FS, 65536, seed=5))


def test_noise_of_shaped_densities():
    f = np.logspace(1, np.log10(32e6), 200)
    flicker = 1e-6 / np.sqrt(f)                                     # 1/f in power
    assert fit.inband_noise(f, flicker, 500e3) == pytest.approx(1e-6 * np.sqrt(np.log(500e3 / 10)), rel=5e-3)
    rising = 1e-12 * f                                              # f^2 in power: the band's top counts most
    assert fit.inband_noise(f, rising, 500e3) == pytest.approx(1e-12 * np.sqrt((500e3 ** 3 - 10 ** 3) / 3), rel=5e-3)


def test_noise_refuses_a_grid_short_of_the_band():
    f = np.logspace(1, 5, 50)
    with pytest.raises(fit.FitError):
        fit.inband_noise(f, np.ones_like(f), 500e3)


# ---- the bias chain's gain noise from three codes (pacel_fit.gain_noise_split) ----
# Known answer: densities made from a chosen code-independent part S_a, cross density C and gain
# noise S_e as S_D = S_a + 2 v_D C + v_D^2 S_e at the noise decks' three outputs must give them back.
V3 = np.array([-0.4918, 0.0078, 0.4918])


def known_split(nf=40):
    f = np.logspace(1, np.log10(32e6), nf)
    s_a = (30e-9) ** 2 * (1 + 1e3 / f)                 # 30 nV/rtHz with a 1 kHz flicker corner
    s_e = (400e-9) ** 2 * (1 + 1e4 / f)                # 400 ppm/rtHz (relative) with its own corner
    c = -0.3 * np.sqrt(s_a * s_e)                      # partly correlated, negative
    s = np.array([s_a + 2 * v * c + v ** 2 * s_e for v in V3])
    return f, s_a, c, s_e, s


def test_gain_noise_split_gives_back_its_parts():
    f, s_a, c, s_e, s = known_split()
    got_a, got_c, got_e = fit.gain_noise_split(s, V3)
    assert np.allclose(got_a, s_a, rtol=1e-9)
    assert np.allclose(got_c, c, rtol=1e-6)            # sign kept: a swapped cross term fails here
    assert np.allclose(got_e, s_e, rtol=1e-9)
    # the design review's tt figures (R5-1): 166.8 uV at codes 0 and 63 against 23.9 uV at 32 over 0.49 V each way
    # give a gain noise of sqrt(166.8^2 - 23.9^2) / 0.4918 = 335 ppm in band
    flat = np.array([[166.8e-6 ** 2], [23.9e-6 ** 2], [166.8e-6 ** 2]])
    a, cc, e = fit.gain_noise_split(flat, np.array([-0.4918, 0.0, 0.4918]))
    assert np.sqrt(e[0]) == pytest.approx(np.sqrt(166.8 ** 2 - 23.9 ** 2) * 1e-6 / 0.4918, rel=1e-9)
    assert np.sqrt(a[0]) == pytest.approx(23.9e-6, rel=1e-9)
    assert cc[0] == pytest.approx(0.0, abs=1e-20)


def test_gain_noise_split_refuses_bad_input():
    f, s_a, c, s_e, s = known_split()
    with pytest.raises(fit.FitError):
        fit.gain_noise_split(s[:2], V3[:2])                              # two codes
    with pytest.raises(fit.FitError):
        fit.gain_noise_split(s, np.array([0.49, 0.49, -0.49]))            # two codes at one output
    with pytest.raises(fit.FitError):
        fit.gain_noise_split(np.where(s > s.mean(), np.nan, s), V3)      # garbled density
    with pytest.raises(fit.FitError):
        fit.gain_noise_split(-s, V3)


def flat_split(rho, hn=1.0, nf=30):
    f = np.logspace(1, np.log10(32e6), nf)
    s_a = np.full(nf, (100e-9) ** 2)
    s_e = np.full(nf, (300e-9) ** 2)
    return f, s_a, rho * np.sqrt(s_a * s_e), s_e, np.full(nf, hn)


def test_noise_pair_samples_have_the_densities_and_correlation():
    n = 65536
    f, s_a, c, s_e, hn = flat_split(0.5)
    a, e, clipped = fit.noise_pair_samples(f, s_a, c, s_e, hn, FS, n, seed=3)
    assert clipped == 0.0
    assert np.std(a) == pytest.approx(100e-9 * np.sqrt(FS / 2), rel=0.02)
    assert np.std(e) == pytest.approx(300e-9 * np.sqrt(FS / 2), rel=0.02)
    assert np.corrcoef(a, e)[0, 1] == pytest.approx(0.5, abs=0.02)
    a2, e2, _ = fit.noise_pair_samples(f, s_a, c, s_e, hn, FS, n, seed=3)
    assert np.array_equal(a, a2) and np.array_equal(e, e2)
    # the stage's transfer at half: e doubles (it is undone before the stage), a does not move
    f, s_a, c, s_e, hn = flat_split(0.0, hn=0.5)
    a3, e3, _ = fit.noise_pair_samples(f, s_a, c, s_e, hn, FS, n, seed=3)
    assert np.std(e3) == pytest.approx(2 * 300e-9 * np.sqrt(FS / 2), rel=0.02)
    assert np.std(a3) == pytest.approx(100e-9 * np.sqrt(FS / 2), rel=0.02)


def test_noise_pair_samples_rebuild_each_codes_noise():
    # the output at each code, a + v_D e, carries that code's density again: the round trip from
    # three measured spectra to the model's two sample streams and back
    n = 65536
    f, s_a, c, s_e, s = known_split()
    got_a, got_c, got_e = fit.gain_noise_split(s, V3)
    a, e, clipped = fit.noise_pair_samples(f, got_a, got_c, got_e, np.ones_like(f), FS, n, seed=9)
    assert clipped == 0.0
    for v, sd in zip(V3, s):
        x = a + v * e
        # power over 100 kHz - 1 MHz from the samples against the density's integral there
        spec = np.abs(np.fft.rfft(x)) ** 2 * 2 / (FS * n)
        fk = np.fft.rfftfreq(n, 1 / FS)
        m = (fk > 1e5) & (fk < 1e6)
        expect = np.interp(fk[m], f, sd).sum() * FS / n
        assert spec[m].sum() * FS / n == pytest.approx(expect, rel=0.08)


def test_noise_pair_samples_refuse_bad_input():
    f, s_a, c, s_e, hn = flat_split(0.5)
    with pytest.raises(fit.FitError):
        fit.noise_pair_samples(f, s_a, c, s_e, np.zeros_like(hn), FS, 1024, seed=1)
    with pytest.raises(fit.FitError):
        fit.noise_pair_samples(f[::-1], s_a, c, s_e, hn, FS, 1024, seed=1)
    with pytest.raises(fit.FitError):
        fit.noise_pair_samples(f, s_a[:-1], c, s_e, hn, FS, 1024, seed=1)
    # a cross density beyond sqrt(S_a S_e) cannot be drawn: clipped, and the share reported
    f, s_a, c, s_e, hn = flat_split(1.5)
    _, _, clipped = fit.noise_pair_samples(f, s_a, c, s_e, hn, FS, 1024, seed=1)
    assert clipped == pytest.approx(1.0)


# ---- the band the SNDR counts, the tone's level, the run's full scale ----
def test_band_noise_counts_what_sndr_counts():
    n, sigma = 65536, 20e-6
    x = np.random.default_rng(4).normal(0, sigma, n)
    # bins 3..512 less the tone's five: 505 of 32768
    assert fit.band_noise(x, FS, 500e3, 63) == pytest.approx(sigma * np.sqrt(505 / 32768), rel=0.05)
    assert fit.band_noise(2 * x, FS, 500e3, 63) == pytest.approx(2 * fit.band_noise(x, FS, 500e3, 63), rel=1e-12)
    # a tone on the signal bin and one far above the band are not counted
    y = x + sine(n, 63, 0.25) + sine(n, 2000, 0.25)
    assert fit.band_noise(y, FS, 500e3, 63) == pytest.approx(fit.band_noise(x, FS, 500e3, 63), rel=1e-3)
    # and the SNDR agrees with it
    s = fit.sndr_db(sine(n, 63, 0.25) + x, FS, 500e3, 63)
    assert s == pytest.approx(20 * np.log10(0.25 / np.sqrt(2) / fit.band_noise(x, FS, 500e3, 63)), abs=0.05)
    assert fit.band_low_edge(FS, n) == pytest.approx(2.5 * 976.5625)
    with pytest.raises(fit.FitError):
        fit.band_noise(np.array([0.0, np.nan] * 64), FS, 500e3, 10)


def test_band_noise_of_a_flat_density_between_edges():
    f = np.logspace(1, np.log10(32e6), 200)
    psd = np.full_like(f, 100e-9)
    assert fit.band_noise_of_density(f, psd, 2441.4, 500e3) == pytest.approx(100e-9 * np.sqrt(500e3 - 2441.4), rel=1e-6)
    flicker = 1e-6 / np.sqrt(f)
    assert fit.band_noise_of_density(f, flicker, 2441.4, 500e3) == pytest.approx(1e-6 * np.sqrt(np.log(500e3 / 2441.4)), rel=5e-3)
    with pytest.raises(fit.FitError):
        fit.band_noise_of_density(f, psd, 1.0, 500e3)                  # below the grid
    with pytest.raises(fit.FitError):
        fit.band_noise_of_density(f, psd, 500e3, 2441.4)


def test_tone_amplitude_and_codes():
    assert fit.tone_amplitude(sine(65536, 63, 0.25), 63) == pytest.approx(0.25, rel=1e-4)
    assert fit.tone_amp_codes(0.0) == pytest.approx(31.5)
    assert fit.tone_amp_codes(-6.0) == pytest.approx(31.5 * 0.501187, rel=1e-5)
    with pytest.raises(fit.FitError):
        fit.tone_amplitude(sine(65536, 63, 0.25), 32767)


def test_held_levels_of_a_codes_record():
    # 40 edges at 32, then each code held 64 edges at level 0.01 (code - 31.5), then 8 at 0
    dp = np.concatenate([np.full(40, 32), np.repeat(np.arange(64), 64), np.zeros(8)])
    v = 0.01 * (dp - 31.5)
    levels = fit.held_levels(dp, v)
    assert levels[63] - levels[0] == pytest.approx(0.63)
    assert levels[32] == pytest.approx(0.005)
    with pytest.raises(fit.FitError):
        fit.held_levels(dp[:-100], v[:-100])                           # code 63's hold cut short


# ---- bad input: files and logs ----
def test_read_columns_refuses_garbled_short_and_missing_files(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_columns(os.path.join(CASES, "garbled_wrdata.txt"), 6)
    with pytest.raises(fit.FitError):
        fit.read_columns(os.path.join(CASES, "short_wrdata.txt"), 4, min_rows=100)
    with pytest.raises(fit.FitError):
        fit.read_columns(str(tmp_path / "none.txt"), 4)
    with pytest.raises(fit.FitError):
        fit.read_columns(os.path.join(CASES, "nan_columns.txt"), 2)


def test_read_figures_wants_every_name():
    log = "a0_db = 75.1\ngbw_hz = 3.5e7\n"
    assert fit.read_figures(log, ["a0_db", "gbw_hz"]) == {"a0_db": 75.1, "gbw_hz": 3.5e7}
    with pytest.raises(fit.FitError):
        fit.read_figures(log, ["a0_db", "r_f"])
    with pytest.raises(fit.FitError):
        fit.read_figures("r_f = abc\n", ["r_f"])


def test_bench_without_signoff_fails_and_prints_no_figure(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    for mode in ("model", "vs_tr"):
        p = subprocess.run([sys.executable, BENCH, mode], capture_output=True, text=True, env=env,
                           cwd=os.path.join(HERE, ".."))
        assert p.returncode != 0
        assert " = " not in p.stdout


# ---- the drawn array's fixed element errors (model/vssa_element_errors.txt) ----
def _errors_file(tmp_path, lines):
    p = tmp_path / "errors.txt"
    p.write_text("# header\n" + "\n".join(lines) + "\n")
    return str(p)


NAMES = [f"a{k}" for k in range(11)] + [f"b{k}" for k in range(11)]


def test_element_errors_read_in_order(tmp_path):
    vals = [0.01 * k - 0.1 for k in range(22)]
    got = fit.read_element_errors(_errors_file(tmp_path, [f"{n} {v}" for n, v in zip(NAMES, vals)]))
    assert got == pytest.approx(vals)


def test_element_errors_refuse_a_missing_swapped_or_garbled_line(tmp_path):
    good = [f"{n} 0.001" for n in NAMES]
    for bad in (good[:-1], [good[1], good[0]] + good[2:], good[:5] + ["a5 x"] + good[6:], good + ["b11 0"]):
        with pytest.raises(ValueError):
            fit.read_element_errors(_errors_file(tmp_path, bad))


def test_the_committed_record_reads():
    errs = fit.read_element_errors(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model",
                                                "vssa_element_errors.txt"))
    assert errs.shape == (22,) and np.all(np.abs(errs) < 1)
