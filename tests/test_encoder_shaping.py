"""Tests of the encoder bench's slope fit (tests/encoder/shaping.py) and of its numpy reference."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "encoder"))
import encoder_ref as ref  # noqa: E402
import shaping  # noqa: E402

FS = 64e6
N = 65536


def white(seed=7, n=N + 2):
    return np.random.default_rng(seed).standard_normal(n)


# ---- the slope: known answers ----
def test_first_order_shaped_noise_slopes_20_db_per_decade():
    assert shaping.slope_db_per_decade(np.diff(white()), FS) == pytest.approx(20.0, abs=0.6)


def test_flat_noise_slopes_0():
    assert shaping.slope_db_per_decade(white(), FS) == pytest.approx(0.0, abs=0.6)


def test_second_order_shaped_noise_slopes_40():
    assert shaping.slope_db_per_decade(np.diff(white(), 2), FS) == pytest.approx(40.0, abs=0.8)


def test_integrated_noise_slopes_minus_20():
    # a leaky sum keeps the power finite; its pole (fs/2pi/1000, ~10 kHz) sits below the band
    x = white()
    y = np.empty_like(x)
    acc = 0.0
    for k, v in enumerate(x):
        acc = 0.999 * acc + v
        y[k] = acc
    assert shaping.slope_db_per_decade(y, FS) == pytest.approx(-20.0, abs=1.5)


def test_fit_band_is_30_khz_to_3_mhz():
    # first-order inside 30 kHz-3 MHz, flat outside it: only the band itself fits 20
    x = white()
    spectrum = np.fft.rfft(x)
    f = np.fft.rfftfreq(x.size, 1 / FS)
    spectrum *= np.clip(f, 30e3, 3e6) / 30e3
    y = np.fft.irfft(spectrum, x.size)
    assert shaping.slope_db_per_decade(y, FS) == pytest.approx(20.0, abs=0.6)
    assert shaping.slope_db_per_decade(y, FS, 4e6, 30e6) == pytest.approx(0.0, abs=0.6)


@pytest.mark.parametrize("quiet_first", [True, False])
def test_the_whole_record_is_averaged(quiet_first):
    # a quarter of the record is almost silent and flat, the rest first-order: only a fit of the
    # whole record stays near 20, from either end (the step at the join leaks a little)
    shaped = np.diff(white())[: 3 * N // 4]
    quiet = 1e-4 * white(seed=9, n=N // 4)
    x = np.concatenate([quiet, shaped] if quiet_first else [shaped, quiet])
    assert shaping.slope_db_per_decade(x, FS) == pytest.approx(20.0, abs=2.0)


def test_a_record_that_is_too_short_does_not_fit():
    # the bench passes a cut record only by mistake; Welch would average a single noisy segment
    with pytest.raises(ValueError):
        shaping.slope_db_per_decade(np.diff(white())[: shaping.NPERSEG], FS)


# ---- bad input fails ----
@pytest.mark.parametrize("bad", [np.array([]), np.full(N, np.nan), np.zeros((2, N)),
                                 np.concatenate([np.diff(white())[:-1], [np.inf]])])
def test_garbled_sequences_raise(bad):
    with pytest.raises(ValueError):
        shaping.slope_db_per_decade(bad, FS)


def test_a_silent_sequence_raises():
    with pytest.raises(ValueError):
        shaping.slope_db_per_decade(np.zeros(N), FS)


def test_a_band_above_half_the_clock_raises():
    with pytest.raises(ValueError):
        shaping.slope_db_per_decade(np.diff(white()), FS, 30e3, 40e6)


# ---- the worst of several slopes, in both orders ----
@pytest.mark.parametrize("slopes, worst", [([20.1, 20.8, 19.5], 20.8), ([20.8, 20.1, 19.5], 20.8),
                                           ([19.5, 20.1, 18.9], 18.9), ([18.9, 20.1, 19.5], 18.9),
                                           ([21.2, 18.5], 18.5), ([18.5, 21.2], 18.5)])
def test_worst_slope_is_farthest_from_20(slopes, worst):
    assert shaping.worst_slope(slopes) == worst


@pytest.mark.parametrize("bad", [[], [20.0, float("nan")]])
def test_worst_slope_of_nothing_raises(bad):
    with pytest.raises(ValueError):
        shaping.worst_slope(bad)


# ---- the reference: the loop by hand, number conserved, state bounded, DWA runs ----
def test_loop_by_hand():
    # y = 39 (D = 32) from S = 11: r = 3, 11 < 12 so v1 = 3, S = 11 + 11 - 6 = 16;
    # then 16 >= 12 so v1 = 9, S = 16 + 11 - 18 = 9
    assert ref.split(39, 11) == (3, 6, 16)
    assert ref.split(39, 16) == (9, 5, 9)
    # y = 7 (D = 0), r = 1: the second choice would leave v2 = 0 exactly
    assert ref.split(7, 8) == (7, 0, 5)
    assert ref.split(7, 7) == (1, 1, 16)


def test_number_conserved_and_state_bounded_for_every_word_and_state():
    for y in range(7, 71):
        for s in range(5, 17):
            v1, v2, s_next = ref.split(y, s)
            assert v1 + 6 * v2 == y
            assert 0 <= v1 <= 11 and 0 <= v2 <= 11
            assert 5 <= s_next <= 16


def test_dwa_wraps_at_eleven():
    assert ref.dwa(3, 9) == (0b000_0000_0001 | 0b110_0000_0000, 1)
    assert ref.dwa(11, 4) == (0b111_1111_1111, 4)
    assert ref.dwa(0, 5) == (0, 5)


def test_reference_holds_mid_scale_through_the_synchroniser():
    enc = ref.Encoder()
    outputs = []
    for k in range(4):
        enc.clock(0, 0)
        outputs.append((enc.e1, enc.e2))
    # pd_meta and pd_sync leave reset high: two clocks of mid-scale, then the loop runs on D = 0
    assert outputs[:2] == [(ref.E1_MID, ref.E2_MID)] * 2
    assert outputs[2] != (ref.E1_MID, ref.E2_MID)
    assert bin(enc.e1).count("1") + 6 * bin(enc.e2).count("1") == 7


def test_host_modulator_tracks_its_input_and_stays_in_range():
    x = ref.sine_codes(8192, FS, 250e3, -1.0)
    q = ref.second_order_modulator(x)
    assert q.min() >= 0 and q.max() <= 63
    assert abs(np.mean(q - x)) < 0.01
    # the error is second-order shaped
    assert shaping.slope_db_per_decade(np.concatenate([q - x] * 2), FS, nperseg=2048) == pytest.approx(40, abs=4)
