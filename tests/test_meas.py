"""Tests of the bench measurements (benches/pacel_meas.py): known answers, both orders, bad input.

Changed copies of pacel_meas.py that these tests must fail (each made in a scratch folder outside
the repository and run against this file, 60 tests, 2026-12-24; every copy failed at least one):

| change in the copy | failed by |
|---|---|
| latest_settling takes OUTP and OUTN only, not OUTP - OUTN | test_settle_difference_settles_last (difference in the third column: 2 of 3 orders) |
| step_settling looks for the last exit only in the first 10 ns after the edge | test_step_that_leaves_its_band_after_10_ns (both signs) |
| the level before a step is the one sample at the edge, not the mean before it | test_step_level_before_the_edge_is_a_mean_through_ripple, test_on_off_skew_cli_through_ripple |
| sine: the error at the last edge only | test_sine_error_found_at_any_edge (first and middle edge, both signs) |
| sine: the error over the second half of the edges only | test_sine_error_found_at_any_edge (first edge, both signs) |
| settle_time: the first entry into the band, not the last exit | test_settle_takes_the_last_exit_not_the_first_entry (both signs) |
| step_settling: the first entry into the band, not the last exit | test_step_takes_the_last_exit_of_a_ringing_step, test_step_that_leaves_its_band_after_10_ns (both signs each) |
| settle_time: the final value from the last sample, not a time average | test_settle_final_value_is_a_mean_over_ripple, test_settle_final_value_is_a_time_average (both) |

No case here fails on the product code (no listed misses).
"""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import pacel_meas as pm  # noqa: E402

MEAS = os.path.join(HERE, "..", "benches", "pacel_meas.py")
CASES = os.path.join(HERE, "cases")


def write_wrdata(path, t, *ys):
    with open(path, "w") as fh:
        for k in range(t.size):
            fh.write(" ".join(f"{t[k]:.9e} {y[k]:.9e}" for y in ys) + "\n")


def run(*args):
    p = subprocess.run([sys.executable, MEAS, *args], capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        name, _, val = line.partition(" = ")
        figs[name] = float(val)
    return p.returncode, figs, p.stderr


def run_skew_train(tmp_path, t, y, band_rel):
    """The settle bench's steps command on a six-step pair train clocked every 40 ns."""
    clk = np.where(((t - 10e-9) % 40e-9) >= 20e-9, 1.0, 0.0)
    f = tmp_path / "s.txt"
    write_wrdata(f, t, clk, y)
    return run("steps", str(f), "--t0", "5e-9", "--t1", f"{t[-1] - 1e-12:.6e}", "--band-rel", band_rel,
               "--settle-window", "20e-9", "--pairs", "1", "--expect", "6")


def run_wake(path):
    """The wake-up benches' post command on a three-signal file (OUTP, OUTN, OUTP - OUTN)."""
    return run("settle", str(path), "--t-edge", "0.5e-6", "--band", "0.01", "--final-from", "2.5e-6",
               "--signals", "3", "--name", "t_wake_us", "--scale", "1e6")


# ---- crossings: a known clock, both edges ----
def test_crossings_rise_and_fall_of_a_known_clock():
    t = np.linspace(0, 100e-9, 100001)
    clk = np.where((t % 10e-9) < 5e-9, 1.8, 0.0)       # rises at 0, 10, 20 ns; falls at 5, 15 ns
    r = pm.crossings(t, clk, 0.9, "rise")
    f = pm.crossings(t, clk, 0.9, "fall")
    assert np.allclose(r, np.arange(1, 10) * 10e-9, atol=2e-12)
    assert np.allclose(f, np.arange(0, 10) * 10e-9 + 5e-9, atol=2e-12)


def test_crossing_interpolates_a_ramp():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 1.0])
    assert pm.crossings(t, v, 0.25, "rise") == pytest.approx([1.25])


# ---- the sine bench's error: known offset read only at rising edges ----
def sine_case(tmp_path, glitch_at_fall):
    t = np.linspace(0, 200e-9, 200001)
    clk = np.where((t % 20e-9) < 10e-9, 1.8, 0.0)       # rising edges at 20, 40, ... ns
    ref = 0.4 * np.sin(2 * np.pi * t / 200e-9)
    y = ref + 0.005                                    # 5 mV: 0.5 % of 1 V full scale
    if glitch_at_fall:                                  # a large error away from the rising edges
        y = y + np.where(np.abs((t % 20e-9) - 10e-9) < 1e-9, 0.3, 0.0)
    f = tmp_path / "sine.txt"
    write_wrdata(f, t, clk, y, ref)
    return f


def test_sine_error_known_offset(tmp_path):
    rc, figs, _ = run("sine", str(sine_case(tmp_path, True)), "--t0", "15e-9", "--t1", "190e-9",
                      "--edges", "9")
    assert rc == 0
    assert figs["err_pct_fs"] == pytest.approx(0.5, abs=1e-3)
    assert figs["err_rms_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figs["err_edges"] == 9


def test_sine_error_scales_with_full_scale(tmp_path):
    rc, figs, _ = run("sine", str(sine_case(tmp_path, False)), "--t0", "15e-9", "--t1", "190e-9",
                      "--edges", "9", "--fs-v", "2.0")
    assert rc == 0 and figs["err_pct_fs"] == pytest.approx(0.25, abs=1e-3)


def test_sine_error_sign_does_not_hide():
    t = np.linspace(0, 100e-9, 10001)
    clk = np.where((t % 20e-9) < 10e-9, 1.8, 0.0)
    ref = np.zeros_like(t)
    y = np.where(t > 50e-9, -0.02, 0.001)               # the worst error is negative
    _, err = pm.edge_errors(t, clk, y, ref, 0.9, 0, 100e-9)
    assert np.max(np.abs(err)) == pytest.approx(0.02)


# ---- settling: a known exponential, both directions ----
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_an_exponential(tmp_path, sign):
    tau, t_edge = 100e-9, 0.5e-6
    t = np.linspace(0, 3e-6, 300001)
    y = sign * np.where(t < t_edge, 0.0, 1.0 - np.exp(-(t - t_edge) / tau))
    f = tmp_path / "w.txt"
    write_wrdata(f, t, y)
    rc, figs, _ = run("settle", str(f), "--t-edge", str(t_edge), "--band", "0.01",
                      "--final-from", "2.5e-6", "--name", "t_wake_us", "--scale", "1e6")
    assert rc == 0
    assert figs["t_wake_us"] == pytest.approx(tau * np.log(100) * 1e6, rel=1e-3)   # 0.4605 us


def test_settle_never_outside_is_no_figure(tmp_path):
    t = np.linspace(0, 1, 101)
    ts, final = pm.settle_time(t, np.full_like(t, 0.003), 0.1, 0.01, 0.8)
    assert ts is None and final == pytest.approx(0.003)
    f = tmp_path / "w.txt"
    write_wrdata(f, t, np.full_like(t, 0.003))
    rc, figs, err = run("settle", str(f), "--t-edge", "0.1", "--band", "0.01", "--final-from", "0.8")
    assert rc == 1 and not figs and "nothing to measure" in err


def test_settle_never_settling_fails():
    t = np.linspace(0, 1, 1001)
    with pytest.raises(pm.MeasureError):
        pm.settle_time(t, t.copy(), 0.1, 0.01, 0.8)          # still ramping in the final window


# ---- steps: the slowest of unequal steps, in both orders ----
def step_train(taus):
    t = np.linspace(0, 40e-9 * len(taus), 40001 * len(taus))
    y = np.zeros_like(t)
    level = 0.0
    edges = []
    for k, tau in enumerate(taus):
        a = 10e-9 + 40e-9 * k
        edges.append(a)
        new = level + (1.0 if k % 2 == 0 else -1.0)
        after = t >= a
        y[after] = new + (level - new) * np.exp(-(t[after] - a) / tau)
        level = new
    return t, y, edges


@pytest.mark.parametrize("taus,slow", [([0.5e-9, 2e-9], 1), ([2e-9, 0.5e-9], 0)])
def test_steps_pick_the_slowest(taus, slow):
    t, y, edges = step_train(taus)
    res = pm.step_settling(t, y, edges + [t[-1]], 0.01, 20e-9)
    times = [r[0] for r in res]
    assert times.index(pm.worst(times, "max")) == slow
    assert max(times) == pytest.approx(2e-9 * np.log(100), rel=2e-3)               # 9.21 ns
    assert min(times) == pytest.approx(0.5e-9 * np.log(100), rel=2e-3)


@pytest.mark.parametrize("taus,slow", [([0.5e-9, 2e-9, 1e-9], 1), ([2e-9, 0.5e-9, 1e-9], 0)])
def test_steps_cli_reads_the_clock(tmp_path, taus, slow):
    t, y, edges = step_train(taus)
    # a clock that falls at each step's edge (period 40 ns, high for the 20 ns before each edge)
    clk = np.where(((t - 10e-9) % 40e-9) >= 20e-9, 1.0, 0.0)
    f = tmp_path / "s.txt"
    write_wrdata(f, t, clk, y)
    rc, figs, err = run("steps", str(f), "--t0", "5e-9", "--t1", f"{t[-1] - 1e-12:.6e}", "--band-rel", "0.01",
                        "--settle-window", "20e-9", "--expect", "2")
    assert rc == 0, err
    assert figs["worst_step"] == slow
    assert figs["steps"] == 2                       # the last edge closes the second step
    assert figs["t_settle_ns"] == pytest.approx(2.0 * np.log(100), rel=2e-3)


# ---- on/off skew: effective delay of the step to P against the step to N, per element ----
def first_order(t, edges, steps):
    """Exact samples at times t of a train of first-order steps [(direction, delay, tau)] at edges."""
    y = np.zeros_like(t)
    level = 0.0
    for a, (d, delay, tau) in zip(edges, steps):
        new = level + 2.0 * d
        after = t >= a + delay
        y[after] = new + (level - new) * np.exp(-(t[after] - a - delay) / tau)
        y[~after & (t >= a)] = level
        level = new
    return y


def delayed_train(steps):
    """steps: [(direction +1/-1, delay, tau)], one per 40 ns; edges at 10 ns + 40 ns * k."""
    t = np.linspace(0, 40e-9 * len(steps), 40001 * len(steps))
    edges = [10e-9 + 40e-9 * k for k in range(len(steps))]
    return t, first_order(t, edges, steps), edges


def test_effective_delay_is_delay_plus_tau():
    t, y, edges = delayed_train([(+1, 100e-12, 0.5e-9), (-1, 300e-12, 0.5e-9)])
    res = pm.step_settling(t, y, edges + [t[-1]], 0.01, 20e-9)
    assert res[0][2] == pytest.approx(600e-12, abs=3e-12)
    assert res[1][2] == pytest.approx(800e-12, abs=3e-12)


@pytest.mark.parametrize("offset", [3e-12, 15e-12])
def test_effective_delay_from_the_edge_not_its_next_sample(offset):
    # a 20 ps grid whose next sample comes `offset` after each edge: the integral must start at the
    # edge itself (600 and 800 ps), not at the next sample (which would read 15 ps short)
    edges = [10e-9 - offset, 50e-9 - offset]
    t = np.arange(0.0, 80e-9 + 1e-15, 20e-12)
    y = first_order(t, edges, [(+1, 100e-12, 0.5e-9), (-1, 300e-12, 0.5e-9)])
    res = pm.step_settling(t, y, edges + [t[-1]], 0.01, 20e-9)
    assert res[0][2] == pytest.approx(600e-12, abs=1e-12)
    assert res[1][2] == pytest.approx(800e-12, abs=1e-12)


@pytest.mark.parametrize("dense_high", [True, False])
def test_step_levels_are_time_averages(dense_high):
    # after the step the level rides a +-1% square ripple; one half-period of each is sampled ten
    # times as densely as the other. The time average is the step's level (t_eff 600 ps); a mean
    # over samples would move it by ~0.8% of the step, 0.23 ns over the 30 ns to the next edge
    edges = [10e-9, 50e-9]
    coarse = np.arange(0.0, 90e-9, 10e-12)
    half = ((coarse - 20e-9) // 1e-9) % 2 == (0 if dense_high else 1)
    fine = (coarse[:, None] + np.arange(10)[None, :] * 1e-12)[half & (coarse > 20e-9)].ravel()
    t = np.unique(np.concatenate((coarse, fine)))
    y = first_order(t, edges, [(+1, 100e-12, 0.5e-9), (-1, 100e-12, 0.5e-9)])
    ripple = np.where(((t - 20e-9) // 1e-9) % 2 == 0, 0.02, -0.02) * ((t > 20e-9) & (t < 50e-9))
    res = pm.step_settling(t, y + ripple, edges + [t[-1]], 0.02, 10e-9)
    assert res[0][1] == pytest.approx(2.0, abs=2e-3)
    assert res[0][2] == pytest.approx(600e-12, abs=20e-12)
    assert res[1][1] == pytest.approx(-2.0, abs=2e-3)          # the ripple is its level before


# one element of three has its step to N 30 ps late; elements 0 and 2 start on (to N first)
def skew_train(skewed):
    el = []
    for e in range(3):
        d_n = 130e-12 if e == skewed else 100e-12
        pair = [(+1, 100e-12, 0.4e-9), (-1, d_n, 0.4e-9)]
        el += pair if e == 1 else pair[::-1]
    return el


@pytest.mark.parametrize("skewed", [0, 2])
def test_on_off_skew_cli_names_the_element_and_sign(tmp_path, skewed):
    # a seventh step only gives the sixth its closing edge
    t, y, edges = delayed_train(skew_train(skewed) + [(+1, 100e-12, 0.4e-9)])
    rc, figs, err = run_skew_train(tmp_path, t, y, "0.01")
    assert rc == 0, err
    assert figs["steps"] == 6
    assert figs["skew_element"] == skewed
    assert figs["on_off_skew_ps"] == pytest.approx(30.0, abs=2.0)
    assert figs["skew_signed_ps"] == pytest.approx(-30.0, abs=2.0)
    assert figs["t_eff_n_ps"] == pytest.approx(530.0, abs=3.0)


def test_stride_takes_every_second_edge(tmp_path):
    # steps every 40 ns, the clock falling every 20 ns: only every second edge carries a step
    t, y, edges = delayed_train(skew_train(1) + [(+1, 100e-12, 0.4e-9)])
    clk = np.where(((t - 10e-9) % 20e-9) >= 10e-9, 1.0, 0.0)
    f = tmp_path / "s.txt"
    write_wrdata(f, t, clk, y)
    args = ["steps", str(f), "--t0", "5e-9", "--t1", f"{t[-1] - 1e-12:.6e}", "--band-rel", "0.01",
            "--settle-window", "15e-9", "--pairs", "1", "--expect", "6"]
    rc, figs, err = run(*args, "--stride", "2")
    assert rc == 0, err
    assert figs["steps"] == 6 and figs["skew_element"] == 1
    assert figs["skew_signed_ps"] == pytest.approx(-30.0, abs=2.0)
    rc, figs, err = run(*args)                      # stride 1: an edge with no step is an error
    assert rc == 1 and "no step" in err


def test_on_off_skew_rejects_same_way_pair_and_odd_count():
    t, y, edges = delayed_train([(+1, 1e-10, 4e-10), (+1, 1e-10, 4e-10)])
    res = pm.step_settling(t, y, edges + [t[-1]], 0.01, 20e-9)
    with pytest.raises(pm.MeasureError):
        pm.on_off_skew(res)
    with pytest.raises(pm.MeasureError):
        pm.on_off_skew(res[:1])


def test_worst_both_orders():
    assert pm.worst([62.0, 48.0, 70.0], "min") == 48.0
    assert pm.worst([48.0, 70.0, 62.0], "min") == 48.0
    assert pm.worst([1.0, 3.0], "max") == 3.0
    assert pm.worst([3.0, 1.0], "max") == 3.0
    with pytest.raises(pm.MeasureError):
        pm.worst([], "min")


# ---- missing and garbled input must fail ----
def test_missing_file_fails(tmp_path):
    rc, figs, err = run("sine", str(tmp_path / "none.txt"), "--t0", "0", "--t1", "1", "--edges", "1")
    assert rc == 1 and not figs and "cannot read" in err


@pytest.mark.parametrize("case", ["garbled_wrdata.txt", "short_wrdata.txt"])
def test_garbled_file_fails(case):
    rc, figs, _ = run("sine", os.path.join(CASES, case), "--t0", "0", "--t1", "1", "--edges", "1")
    assert rc == 1 and not figs


def test_window_without_edges_fails(tmp_path):
    rc, figs, err = run("sine", str(sine_case(tmp_path, False)), "--t0", "100.5e-9",
                        "--t1", "101e-9", "--edges", "0")
    assert rc == 1 and "no rising clock edge" in err


# ---- the worst error wherever it lies: first, middle or last edge, either sign ----
@pytest.mark.parametrize("at", [20e-9, 100e-9, 180e-9])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_sine_error_found_at_any_edge(tmp_path, at, sign):
    t = np.linspace(0, 200e-9, 200001)
    clk = np.where((t % 20e-9) < 10e-9, 1.8, 0.0)
    ref = 0.4 * np.sin(2 * np.pi * t / 200e-9)
    y = ref + 0.002 + np.where(np.abs(t - at) < 1e-9, sign * 0.03, 0.0)
    f = tmp_path / "sine.txt"
    write_wrdata(f, t, clk, y, ref)
    rc, figs, err = run("sine", str(f), "--t0", "15e-9", "--t1", "190e-9", "--edges", "9")
    assert rc == 0, err
    assert figs["err_pct_fs"] == pytest.approx(100 * abs(0.002 + sign * 0.03), abs=1e-3)


def test_sine_window_beyond_the_record_fails(tmp_path):
    rc, figs, err = run("sine", str(sine_case(tmp_path, False)), "--t0", "15e-9", "--t1", "2.95e-6",
                        "--edges", "9")
    assert rc == 1 and not figs and "not inside the record" in err


@pytest.mark.parametrize("expect", ["8", "10"])
def test_sine_edge_count_must_match(tmp_path, expect):
    rc, figs, err = run("sine", str(sine_case(tmp_path, False)), "--t0", "15e-9", "--t1", "190e-9",
                        "--edges", expect)
    assert rc == 1 and not figs and "expects" in err


# ---- settling: a ringing signal leaves the band after first entering it ----
def ringing(t, t_edge, sign):
    """0 until t_edge, a ramp to 1 over 1 us, overshoot to 1.05 at +2 us, back to 1 at +3 us.
    With a band of 0.01 the last exit is at t_edge + 2.8 us; the first entry at + 0.99 us."""
    x = (t - t_edge) / 1e-6
    y = np.interp(x, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.05, 1.0], left=0.0, right=1.0)
    return sign * y


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_takes_the_last_exit_not_the_first_entry(tmp_path, sign):
    t = np.linspace(0, 10e-6, 100001)
    f = tmp_path / "w.txt"
    write_wrdata(f, t, ringing(t, 1e-6, sign))
    rc, figs, err = run("settle", str(f), "--t-edge", "1e-6", "--band", "0.01",
                        "--final-from", "8e-6", "--name", "t_wake_us", "--scale", "1e6")
    assert rc == 0, err
    assert figs["t_wake_us"] == pytest.approx(2.8, abs=1e-3)


def ramp_with_ripple(t):
    """A ramp from 0 to 1 over 1-2 us, then +-6 mV of square ripple with a 20 ns period (mean 1)."""
    y = np.interp(t, [1e-6, 2e-6], [0.0, 1.0])
    return y + np.where(t > 2e-6, np.where((t % 20e-9) < 10e-9, 0.006, -0.006), 0.0)


def test_settle_final_value_is_a_mean_over_ripple(tmp_path):
    # a ramp to 1 over 1 us, then +-6 mV of square ripple (mean exactly 1), ending at a peak
    t = np.linspace(0, 4e-6, 400001)
    y = ramp_with_ripple(t)
    y[-1] = 1.006
    f = tmp_path / "w.txt"
    write_wrdata(f, t, y)
    rc, figs, err = run("settle", str(f), "--t-edge", "1e-6", "--band", "0.01",
                        "--final-from", "3e-6", "--name", "t_wake_us", "--scale", "1e6")
    assert rc == 0, err
    assert figs["t_wake_us"] == pytest.approx(0.99, abs=2e-3)


@pytest.mark.parametrize("dense_high", [True, False])
def test_settle_final_value_is_a_time_average(tmp_path, dense_high):
    # as above, but each ripple half-period high (or low) sampled ten times as densely as the other:
    # a mean over samples would put the final value ~5 mV off and the band's edge 5 ns later
    coarse = np.linspace(0, 4e-6, 400001)
    hi = (coarse % 20e-9) < 10e-9
    pick = (hi if dense_high else ~hi) & (coarse > 2e-6)
    t = np.unique(np.concatenate((coarse, (coarse[pick][:, None] + np.arange(1, 10)[None, :] * 1e-12).ravel())))
    y = ramp_with_ripple(t)
    f = tmp_path / "w.txt"
    write_wrdata(f, t, y)
    rc, figs, err = run("settle", str(f), "--t-edge", "1e-6", "--band", "0.01",
                        "--final-from", "3e-6", "--name", "t_wake_us", "--scale", "1e6")
    assert rc == 0, err
    assert figs["t_wake_us"] == pytest.approx(0.99, abs=2e-3)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_settle_latest_of_several_signals(tmp_path, order):
    # OUTP and OUTN climb from 0 with tau 100 and 200 ns; their difference never leaves the band
    tau = [100e-9, 200e-9]
    t = np.linspace(0, 3e-6, 300001)
    up = [np.where(t < 0.5e-6, 0.0, 0.63 * (1 - np.exp(-(t - 0.5e-6) / k))) for k in tau]
    diff = np.where(t < 0.5e-6, 0.0, 0.0078)
    sig = [up[0], up[1], diff]
    f = tmp_path / "w.txt"
    write_wrdata(f, t, *[sig[k] for k in order])
    rc, figs, err = run_wake(f)
    assert rc == 0, err
    assert figs["t_wake_us"] == pytest.approx(0.2 * np.log(63), rel=2e-3)      # 0.829 us


def test_settle_dead_outputs_fail(tmp_path):
    # outputs that never leave VSSA (a macro that does not wake) give no figure
    t = np.linspace(0, 3e-6, 3001)
    f = tmp_path / "w.txt"
    write_wrdata(f, t, np.zeros_like(t), np.zeros_like(t), np.zeros_like(t))
    rc, figs, err = run("settle", str(f), "--t-edge", "0.5e-6", "--band", "0.01",
                        "--final-from", "2.5e-6", "--signals", "3")
    assert rc == 1 and not figs


# ---- steps: ringing, ripple in the final window, counts and windows ----
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_takes_the_last_exit_of_a_ringing_step(sign):
    # a step at 10 ns shaped like ringing() on a 1 ns scale; the next edge at 40 ns
    t = np.linspace(0, 80e-9, 80001)
    y = sign * np.interp((t - 10e-9) / 1e-9, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.05, 1.0],
                         left=0.0, right=1.0)
    res = pm.step_settling(t, y, [10e-9, 40e-9], 0.01, 20e-9)
    assert res[0][0] == pytest.approx(2.8e-9, abs=2e-12)


def test_step_final_value_is_a_mean_over_ripple():
    # after a ramp over 1 ns, +-6 mV of square ripple about 1 (mean exactly 1 over the window)
    t = np.linspace(0, 80e-9, 160001)
    y = np.interp(t, [10e-9, 11e-9], [0.0, 1.0])
    y = y + np.where(t > 11e-9, np.where((t % 2e-9) < 1e-9, -0.006, 0.006), 0.0)
    res = pm.step_settling(t, y, [10e-9, 40e-9], 0.01, 20e-9)
    assert res[0][1] == pytest.approx(1.0, abs=1e-3)
    assert res[0][0] == pytest.approx(0.99e-9, abs=3e-12)


def steps_file(tmp_path):
    t, y, edges = step_train([0.5e-9, 2e-9, 1e-9])
    clk = np.where(((t - 10e-9) % 40e-9) >= 20e-9, 1.0, 0.0)
    f = tmp_path / "s.txt"
    write_wrdata(f, t, clk, y)
    return f, t


@pytest.mark.parametrize("expect", ["1", "3"])
def test_steps_count_must_match(tmp_path, expect):
    f, t = steps_file(tmp_path)
    rc, figs, err = run("steps", str(f), "--t0", "5e-9", "--t1", f"{t[-1] - 1e-12:.6e}", "--band-rel", "0.01",
                        "--settle-window", "20e-9", "--expect", expect)
    assert rc == 1 and not figs and "expects" in err


def test_steps_window_beyond_the_record_fails(tmp_path):
    f, t = steps_file(tmp_path)
    rc, figs, err = run("steps", str(f), "--t0", "5e-9", "--t1", "1446e-9", "--band-rel", "0.01",
                        "--settle-window", "20e-9", "--expect", "2")
    assert rc == 1 and not figs and "not inside the record" in err


# ---- a rail read at the rising edges: spikes between edges are not its ripple ----
@pytest.mark.parametrize("order", [1.0, -1.0])
def test_rail_settled_excursion(tmp_path, order):
    # a 1.30 V rail that steps by +-12 mV (order sets which comes first) and spikes 100 mV just after
    # every falling edge; the clock rises at 0, 20, 40 ... ns
    t = np.linspace(0, 200e-9, 200001)
    clk = np.where((t % 20e-9) < 10e-9, 1.8, 0.0)
    v = 1.30 + np.where(t < 100e-9, order * 0.012, -order * 0.012)
    v = v - np.where(((t - 10e-9) % 20e-9) < 0.5e-9, 0.1, 0.0)
    f = tmp_path / "r.txt"
    write_wrdata(f, t, clk, v)
    rc, figs, err = run("rail", str(f), "--t0", "15e-9", "--t1", "190e-9", "--edges", "9",
                        "--name", "vswh")
    assert rc == 0, err
    assert figs["vswh_pp_mv"] == pytest.approx(24.0, abs=0.01)
    assert figs["vswh_min_v"] == pytest.approx(1.288, abs=1e-5)
    assert figs["vswh_max_v"] == pytest.approx(1.312, abs=1e-5)


def test_rail_edge_count_and_garbage_fail(tmp_path):
    t = np.linspace(0, 200e-9, 2001)
    clk = np.where((t % 20e-9) < 10e-9, 1.8, 0.0)
    f = tmp_path / "r.txt"
    write_wrdata(f, t, clk, np.full_like(t, 1.3))
    rc, figs, err = run("rail", str(f), "--t0", "15e-9", "--t1", "190e-9", "--edges", "8",
                        "--name", "vswh")
    assert rc == 1 and not figs and "expects" in err
    rc, figs, _ = run("rail", os.path.join(CASES, "garbled_wrdata.txt"), "--t0", "0", "--t1", "1",
                      "--edges", "1", "--name", "vswh")
    assert rc == 1 and not figs


# ---- the difference settling last; a step that leaves its band late; ripple through the edge ----
def wake_signals(t, t_edge):
    """OUTP and OUTN climb with their common mode (tau 50 ns, to 0.63 V) while OUTP - OUTN opens
    to 0.5 V with tau 200 ns: each output is within 10 mV of its final value from
    200 ns * ln(25) = 0.644 us on, the difference only from 200 ns * ln(50) = 0.782 us."""
    x = np.clip(t - t_edge, 0.0, None)
    on = t >= t_edge
    cm = np.where(on, 0.63 * (1 - np.exp(-x / 50e-9)), 0.0)
    d = np.where(on, 0.5 * (1 - np.exp(-x / 200e-9)), 0.0)
    return [cm + d / 2, cm - d / 2, d]


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2), (2, 0, 1)])
def test_settle_difference_settles_last(tmp_path, order):
    # the wake-up benches write OUTP, OUTN, OUTP - OUTN; whichever column holds the difference,
    # its 0.782 us is the figure, not the outputs' 0.644 us
    t = np.linspace(0, 3e-6, 300001)
    sig = wake_signals(t, 0.5e-6)
    f = tmp_path / "w.txt"
    write_wrdata(f, t, *[sig[k] for k in order])
    rc, figs, err = run_wake(f)
    assert rc == 0, err
    assert figs["t_wake_us"] == pytest.approx(0.2 * np.log(50), rel=2e-3)       # 0.782 us


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_that_leaves_its_band_after_10_ns(sign):
    # a fast step (tau 0.2 ns) at 10 ns, then a 5 % bump from 24 to 28 ns after the edge (a late
    # kick, as from the I-V stage): the step is settled only at its last exit, 28 ns minus the bump's
    # fall back into the 1 % band, not at 0.92 ns
    t = np.linspace(0, 80e-9, 160001)
    x = np.clip(t - 10e-9, 0.0, None)
    y = np.where(t >= 10e-9, 1 - np.exp(-x / 0.2e-9), 0.0)
    y = y + np.interp(x, [24e-9, 25e-9, 27e-9, 28e-9], [0.0, 0.05, 0.05, 0.0], left=0.0, right=0.0)
    res = pm.step_settling(t, sign * y, [10e-9, 50e-9], 0.01, 30e-9)
    # the bump falls from 0.05 to 0 over 27-28 ns: inside 1 % at 27.8 ns
    assert res[0][0] == pytest.approx(27.8e-9, abs=5e-12)
    assert res[0][1] == pytest.approx(sign * 1.0, abs=1e-6)


def rippled_train(steps, amp=0.02, period=2e-9):
    """delayed_train with a ripple amp * cos that runs through every edge at its peak (whole periods
    between edges, so every level's time average is the ripple-free one)."""
    t, y, edges = delayed_train(steps)
    return t, y + amp * np.cos(2 * np.pi * (t - edges[0]) / period), edges


def test_step_level_before_the_edge_is_a_mean_through_ripple():
    # steps of +-2 with 100 ps delay and 0.5 ns tau (t_eff 600 ps) under +-20 mV of ripple at its
    # peak at each edge: the level before the edge is the ripple's mean, not the sample at the edge,
    # which would make the step 1 % short one way and long the other (6 ps each way, 12 ps of skew)
    t, y, edges = rippled_train([(+1, 100e-12, 0.5e-9), (-1, 100e-12, 0.5e-9)])
    res = pm.step_settling(t, y, edges + [t[-1]], 0.05, 20e-9)
    assert res[0][1] == pytest.approx(2.0, abs=1e-3)
    assert res[1][1] == pytest.approx(-2.0, abs=1e-3)
    assert res[0][2] == pytest.approx(600e-12, abs=2e-12)
    assert res[1][2] == pytest.approx(600e-12, abs=2e-12)
    (p, n), = pm.on_off_skew(res)
    assert abs(p - n) < 2e-12


def test_on_off_skew_cli_through_ripple(tmp_path):
    # the skew_train of the CLI test under ripple through every edge: element 0's 30 ps stays 30 ps
    t, y, edges = rippled_train(skew_train(0) + [(+1, 100e-12, 0.4e-9)])
    rc, figs, err = run_skew_train(tmp_path, t, y, "0.05")
    assert rc == 0, err
    assert figs["skew_element"] == 0
    assert figs["skew_signed_ps"] == pytest.approx(-30.0, abs=1.5)
