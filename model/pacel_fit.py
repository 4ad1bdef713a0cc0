"""PACEL model fit and measurements: element steps, the I-V stage's figures, noise, spectrum, agreement.

Everything here turns simulator output into numbers for the model or into figures; anything it
cannot read or measure raises FitError, which the bench turns into a non-zero exit with no figure.
"""
import os
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import pacel_meas as pm  # noqa: E402


class FitError(Exception):
    """A fit or measurement that cannot be made from its input."""


# ---- files ----

def read_columns(path, ncols, min_rows=3):
    """Whitespace-separated numbers, exactly ncols a row; at least min_rows rows, all finite (the
    measurement code's reader, benches/pacel_meas.py, with its error as a FitError)."""
    try:
        return pm.read_columns(path, ncols, min_rows)
    except pm.MeasureError as exc:
        raise FitError(str(exc))


def read_figures(text, names):
    """'name = number' lines of a simulator log; every name must appear, the last value counts."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        key = parts[0].strip()
        if key in names:
            try:
                found[key] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise FitError(f"unreadable figure line: {line.strip()[:60]}")
    missing = [n for n in names if n not in found]
    if missing:
        raise FitError(f"figures missing from the log: {', '.join(missing)}")
    if not all(np.isfinite(v) for v in found.values()):
        raise FitError("a figure in the log is not finite")
    return found


# ---- element steps ----

def step_shape(t, delay, tau):
    """A unit step that starts at 'delay' and settles with time constant 'tau'."""
    x = np.clip(t - delay, 0.0, None)
    return 1.0 - np.exp(-x / tau)


def fit_step(t, y, t_edge, before, after):
    """Delay (from t_edge) and time constant of one step of y from level 'before' to 'after'.

    The time constant is a least-squares fit of a delayed first-order step to the normalised step
    over the samples given (from the edge to the next one). The delay is then set so that the
    model's step carries the same charge as the circuit's: delay = t_eff - tau, where t_eff is
    the integral of (1 - normalised step) over the samples, so the glitch at the edge and the
    slow tail count. Returns (delay, tau, rms residual of the shape as a share of the step)."""
    step = after - before
    if step == 0.0 or t.size < 8:
        raise FitError("no step to fit")
    g = (y - before) / step
    x = t - t_edge
    if abs(x[0]) > 1e-12 or x[-1] <= 0.0:
        raise FitError("the samples do not start at the edge")

    # start: delay where the step reaches 10 %, tau from the 10-63 % time
    i10 = np.nonzero(g >= 0.1)[0]
    i63 = np.nonzero(g >= 0.632)[0]
    if i10.size == 0 or i63.size == 0:
        raise FitError("the step never reaches 63 % of its final value")
    d0 = max(x[i10[0]] - 0.1e-9, 0.0)
    tau0 = max(x[i63[0]] - x[i10[0]], 20e-12)

    # in ns, so that the solver's steps are of the parameters' size
    def resid(p):
        return step_shape(x * 1e9, p[0], p[1]) - g

    sol = least_squares(resid, [d0 * 1e9, tau0 * 1e9], bounds=([0.0, 1e-3], [x[-1] * 1e9, x[-1] * 1e9]),
                        xtol=1e-12, ftol=1e-12)
    if not sol.success:
        raise FitError(f"step fit did not converge: {sol.message}")
    tau = float(sol.x[1] * 1e-9)
    t_eff = float(np.sum(0.5 * ((1 - g[1:]) + (1 - g[:-1])) * np.diff(x)))
    if not 0.0 <= t_eff - tau < x[-1]:
        raise FitError(f"step charge gives no delay: t_eff {t_eff:g}, tau {tau:g}")
    rms = float(np.sqrt(np.mean(resid(sol.x) ** 2)))
    return t_eff - tau, tau, rms


def element_steps(t, clk, y, t0, t1, elements, level=0.5, window=10e-9):
    """Each element's step towards P and towards N from the settle bench's record.

    One step follows every falling clock edge in [t0, t1]; steps 2k and 2k+1 are element k
    switched one way and back. The level before an edge is y's mean over the end of the clock
    before it, the level after it y's mean from edge + window to the next edge. Returns a list of
    dicts (delay_p, tau_p, delay_n, tau_n, step_p, rms_p, rms_n), one an element."""
    edges = pm.crossings(t, clk, level, "fall")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size != 2 * elements + 1:
        raise FitError(f"{edges.size} falling edges in the window, expected {2 * elements + 1}")
    period = float(np.median(np.diff(edges)))
    fits = []
    for k in range(2 * elements):
        a, b = edges[k], edges[k + 1]
        before = (t >= a - (period - window)) & (t < a)
        after = (t >= a + window) & (t < b)
        if before.sum() < 2 or after.sum() < 2:
            raise FitError(f"too few samples around the edge at {a:g}")
        lo, hi = float(np.mean(y[before])), float(np.mean(y[after]))
        inside = (t >= a) & (t < b)
        ts = np.concatenate(([a], t[inside]))
        ys = np.concatenate(([np.interp(a, t, y)], y[inside]))
        delay, tau, rms = fit_step(ts, ys, a, lo, hi)
        fits.append((hi - lo, delay, tau, rms))
    out = []
    for k in range(elements):
        (s1, d1, t1_, r1), (s2, d2, t2_, r2) = fits[2 * k], fits[2 * k + 1]
        if s1 * s2 >= 0:
            raise FitError(f"element {k}: its two steps do not go opposite ways")
        p, n = ((s1, d1, t1_, r1), (s2, d2, t2_, r2)) if s1 > 0 else ((s2, d2, t2_, r2), (s1, d1, t1_, r1))
        out.append(dict(step_p=p[0], delay_p=p[1], tau_p=p[2], rms_p=p[3],
                        step_n=n[0], delay_n=n[1], tau_n=n[2], rms_n=n[3]))
    return out


# ---- the I-V stage ----

def iv_stage(i_half, h, r_f, c_f, a0, gbw, slew, r_out, v_max, v_cap=None):
    """The model's I-V stage, half circuit, in steps of h: the same equations as pacel_model.sv.

    i_half: the signal current drawn from the summing node, one value a step. The op-amp is an
    integrator at its unity-gain frequency with gain a0 at DC, slew-limited, behind an output
    resistance r_out; R_f || C_f carries the current. Returns the differential output (2 v_o)."""
    w = 2 * np.pi * gbw
    v_cap = i_half[0] * r_f if v_cap is None else v_cap
    v_int = v_cap * a0 / (1 + a0) + r_out * i_half[0]
    out = np.empty(len(i_half))
    for k, i in enumerate(i_half):
        v_cap += h * (i - v_cap / r_f) / c_f
        v_sum = v_int - r_out * i - v_cap
        dv = -w * h * (v_sum + v_int / a0)
        dv = min(max(dv, -slew * h), slew * h)
        v_int = min(max(v_int + dv, -v_max / 2), v_max / 2)
        out[k] = 2 * (v_int - r_out * i)
    return out


def fit_iv_step(t, v, i_half, r_f, c_f, a0, gbw0, slew0, v_max):
    """Output resistance, GBW and slew of the model's I-V stage fitted to a step record.

    t, v: the circuit's differential output; i_half(t): the step it was driven with. The model
    runs on a 1/64-clock grid from the record's start; v is compared on that grid, after its value
    at the start is taken off, over the 40 ns after each step. Returns (r_out, gbw, slew, rms error
    in V over those windows)."""
    h = 15.625e-9 / 64
    grid = np.arange(t[0], t[-1], h)
    if grid.size < 100:
        raise FitError("step record too short")
    target = np.interp(grid, t, v)
    target = target - target[0] + 2 * i_half(grid[0]) * r_f
    drive = i_half(grid + h / 2)

    # compared over the 40 ns after each step, where the op-amp shows; R_f || C_f alone sets the rest
    steps = np.nonzero(np.diff(drive) != 0)[0]
    if steps.size == 0:
        raise FitError("the drive has no step")
    near = np.zeros(grid.size, dtype=bool)
    for k in steps:
        near[k + 1:k + 1 + int(40e-9 / h)] = True

    def resid(p):
        return (iv_stage(drive, h, r_f, c_f, a0, p[1] * 1e6, p[2] * 1e6, p[0], v_max) - target)[near]

    # several starts: the slew limit makes the cost kinked
    best = None
    for r0 in (50.0, 200.0, 600.0):
        for s0 in (slew0, slew0 / 3):
            sol = least_squares(resid, [r0, gbw0 / 1e6, s0 / 1e6], bounds=([0.0, 1.0, 0.1], [5e3, 1e3, 1e3]),
                                x_scale=[100.0, 10.0, 1.0])
            if sol.success and (best is None or sol.cost < best.cost):
                best = sol
    if best is None:
        raise FitError("I-V stage fit did not converge")
    return (float(best.x[0]), float(best.x[1] * 1e6), float(best.x[2] * 1e6),
            float(np.sqrt(np.mean(best.fun ** 2))))


def slew_and_range(t, v, settle_frac=0.9):
    """Fastest slope of v (V/s) and its settled extremes from an overdriven step record.

    The slope is taken between 10 % and 90 % of each swing, so a fast glitch at the edge does not
    count; returns (slew, v_low, v_high)."""
    if t.size < 10:
        raise FitError("slew record too short")
    lo, hi = float(np.min(v)), float(np.max(v))
    if hi - lo <= 0.0:
        raise FitError("the output did not move")
    a, b = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)
    rates = []
    for direction in (1, -1):
        w = v * direction
        la, lb = (a, b) if direction > 0 else (-b, -a)
        above_a = w > la
        above_b = w > lb
        ia = np.nonzero(~above_a[:-1] & above_a[1:])[0]
        ib = np.nonzero(~above_b[:-1] & above_b[1:])[0]
        if ia.size == 0 or ib.size == 0:
            raise FitError("the output never crossed 10 % and 90 % of its swing")
        ib = ib[ib >= ia[0]]
        if ib.size == 0:
            raise FitError("no 90 % crossing after the 10 % crossing")
        dt = t[ib[0]] - t[ia[0]]
        if dt <= 0.0:
            raise FitError("crossings out of order")
        rates.append(0.8 * (hi - lo) / dt)
    return float(min(rates)), lo, hi


def inband_noise(f, psd, f_band):
    """Integrated noise (V rms) of a one-sided density psd (V/rtHz) over the samples up to f_band."""
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[-1] < f_band:
        raise FitError("noise grid does not cover the band")
    m = f < f_band
    fb = np.append(f[m], f_band)
    p = np.append(psd[m], np.interp(f_band, f, psd)) ** 2
    return float(np.sqrt(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(fb))))


def noise_samples(f, psd, fs, n, seed):
    """n samples at fs of noise whose one-sided density follows psd(f) (V/rtHz, interpolated on log
    frequency; flat below the grid), from a fixed seed."""
    if np.any(psd < 0) or f.size < 2:
        raise FitError("bad noise spectrum")
    rng = np.random.default_rng(seed)
    fk = np.fft.rfftfreq(n, 1.0 / fs)
    lf = np.log(np.clip(fk, f[0], f[-1]))
    dens = np.interp(lf, np.log(f), psd)
    dens[0] = 0.0
    # one-sided density S: E|X_k|^2 = S * fs * n / 2 for a real sequence of n samples
    scale = dens * np.sqrt(fs * n / 2.0)
    spec = scale * (rng.standard_normal(fk.size) + 1j * rng.standard_normal(fk.size)) / np.sqrt(2.0)
    if n % 2 == 0:
        spec[-1] = scale[-1] * rng.standard_normal()
    return np.fft.irfft(spec, n)


def gain_noise_split(s, v):
    """Split output noise measured at three codes into a code-independent part and a gain noise.

    s: three one-sided output power densities (V^2/Hz) on one frequency grid, shape (3, nf), from
    .noise of the same deck at three codes; v: the three codes' DC differential outputs (V) from
    the same runs. The output noise at code D is taken as n_D = a + v_D * e: a, noise that does not
    follow the code (the I-V stage, each cell's own noise, the bleed sources), and e, a relative
    noise shared by every element's current (the bias chain's), which the code's output carries as
    a gain. With a and e jointly stationary,

        S_D = S_a + 2 v_D C + v_D^2 S_e,    C = Re S_ae,

    three equations in S_a, C and S_e at each frequency; three distinct v_D solve them exactly.
    The imaginary part of the cross density does not show in any power and is not found.
    Returns (S_a in V^2/Hz, C in V/Hz, S_e in 1/Hz), each of shape (nf,)."""
    s = np.asarray(s, dtype=float)
    v = np.asarray(v, dtype=float)
    if s.ndim != 2 or s.shape[0] != 3 or v.shape != (3,):
        raise FitError("gain noise needs three densities and three outputs")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(v))) or np.any(s < 0):
        raise FitError("bad noise densities or outputs")
    gaps = np.abs(v[:, None] - v[None, :])[np.triu_indices(3, 1)]
    if np.min(gaps) < 1e-3 * np.max(np.abs(v)) or np.max(np.abs(v)) == 0.0:
        raise FitError("the three codes' outputs are not distinct")
    m = np.column_stack([np.ones(3), 2.0 * v, v ** 2])
    s_a, c, s_e = np.linalg.solve(m, s)
    return s_a, c, s_e


def noise_pair_samples(f, s_a, c, s_e, hn, fs, n, seed):
    """n samples at fs of the code-independent output noise a (V) and the relative gain noise e,
    from gain_noise_split's densities on the grid f, with a fixed seed.

    Densities are interpolated on log frequency (flat below and above the grid) and negative
    values left by the split taken as 0. At each frequency e's output-referred part is
    sqrt(S_e) z1 and a = (C / sqrt(S_e)) z1 + sqrt(S_a - C^2 / S_e) z2 (z1, z2 independent complex
    normal), so a and e have the densities and the cross density found. e is then divided by hn,
    the I-V stage's transfer normalised to 1 at low frequency: .noise gives e as it appears at the
    output, after the stage, and the model scales the element currents before it.
    Returns (a, e) and the share of bins where C^2 > S_a S_e had to be clipped."""
    f, s_a, c, s_e, hn = (np.asarray(x, dtype=float) for x in (f, s_a, c, s_e, hn))
    if f.size < 2 or np.any(np.diff(f) <= 0) or not all(x.shape == f.shape for x in (s_a, c, s_e, hn)):
        raise FitError("bad noise grid")
    if np.any(hn <= 0) or not all(np.all(np.isfinite(x)) for x in (s_a, c, s_e, hn)):
        raise FitError("bad noise densities or transfer")
    rng = np.random.default_rng(seed)
    fk = np.fft.rfftfreq(n, 1.0 / fs)
    lf = np.log(np.clip(fk, f[0], f[-1]))
    lg = np.log(f)
    sa = np.clip(np.interp(lf, lg, s_a), 0.0, None)
    se = np.clip(np.interp(lf, lg, s_e), 0.0, None)
    cc = np.interp(lf, lg, c)
    h = np.interp(lf, lg, hn)
    ok = se > 0
    k = np.where(ok, cc / np.sqrt(np.where(ok, se, 1.0)), 0.0)     # a's part that moves with e
    rest = sa - k ** 2
    clipped = float(np.mean(rest < 0))
    rest = np.clip(rest, 0.0, None)
    z1 = (rng.standard_normal(fk.size) + 1j * rng.standard_normal(fk.size)) / np.sqrt(2.0)
    z2 = (rng.standard_normal(fk.size) + 1j * rng.standard_normal(fk.size)) / np.sqrt(2.0)
    if n % 2 == 0:
        z1[-1], z2[-1] = rng.standard_normal(), rng.standard_normal()
    scale = np.sqrt(fs * n / 2.0)
    spec_e = scale * np.sqrt(se) * z1 / h
    spec_a = scale * (k * z1 + np.sqrt(rest) * z2)
    spec_e[0] = spec_a[0] = 0.0
    return np.fft.irfft(spec_a, n), np.fft.irfft(spec_e, n), clipped


def band_noise(x, fs, f_band, signal_bin, guard=2):
    """rms (same unit as x) of a record's part in the bins that sndr_db counts as noise: bins
    guard + 1 .. floor(f_band n / fs) less the tone's signal_bin +- guard, Hann window, scaled so
    that a white noise of variance s^2 gives s^2 times the share of the bins counted. The band's
    lower edge is bin guard + 1's lower side, (guard + 0.5) fs / n."""
    x = np.asarray(x, dtype=float)
    n = x.size
    if n < 64 or not np.all(np.isfinite(x)):
        raise FitError("record too short or not finite")
    band_bin = int(np.floor(f_band * n / fs))
    w = np.hanning(n + 1)[:n]
    p = np.abs(np.fft.rfft((x - np.mean(x)) * w)) ** 2
    bins = np.arange(p.size)
    keep = (bins > guard) & (bins <= band_bin) & (np.abs(bins - signal_bin) > guard)
    # Parseval with the window: a one-sided bin k (0 < k < n/2) holds 2 |X_k|^2 / (n sum w^2) of x's variance
    return float(np.sqrt(2.0 * p[keep].sum() / (n * np.sum(w ** 2))))


def band_low_edge(fs, n, guard=2):
    """The lowest frequency sndr_db's noise bins reach (Hz): the lower side of bin guard + 1."""
    return (guard + 0.5) * fs / n


def band_noise_of_density(f, psd, f_lo, f_hi):
    """Integrated noise (V rms) of a one-sided density psd (V/rtHz) from f_lo to f_hi (trapezoids
    on the grid, the ends interpolated)."""
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] > f_lo or f[-1] < f_hi or not f_lo < f_hi:
        raise FitError("noise grid does not cover the band")
    m = (f > f_lo) & (f < f_hi)
    fb = np.concatenate(([f_lo], f[m], [f_hi]))
    p = np.concatenate(([np.interp(f_lo, f, psd)], psd[m], [np.interp(f_hi, f, psd)])) ** 2
    return float(np.sqrt(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(fb))))


def tone_amp_codes(dbfs):
    """Peak amplitude in codes of a tone at dbfs of full scale. The output spans codes 0 to 63, so
    full scale's peak is 31.5 codes whatever the currents and R_f of a run: a tone of this many codes
    is at dbfs of that run's own full scale (its output at code 63 less code 0, over 2)."""
    return 31.5 * 10.0 ** (dbfs / 20.0)


def held_levels(dp, v, codes=64, hold=64, skip=40):
    """Each code's output from a codes record (the model bench's +mode=codes): dp, the word at each
    edge, v the output. Each code must appear in exactly one run of 'hold' edges; its level is v's
    mean over that run after the first 'skip' edges. Returns the levels, one a code."""
    dp = np.asarray(dp).astype(int)
    levels = []
    for code in range(codes):
        at = np.nonzero(dp == code)[0]
        runs = np.split(at, np.nonzero(np.diff(at) != 1)[0] + 1) if at.size else []
        held = [r for r in runs if r.size == hold]
        if len(held) != 1:
            raise FitError(f"code {code}: no single hold of {hold} edges")
        levels.append(float(np.mean(np.asarray(v)[held[0][skip:]])))
    return np.array(levels)


def tone_amplitude(x, signal_bin, guard=2):
    """Peak amplitude of a coherent record's tone on signal_bin: the power of bins signal_bin +-
    guard under the Hann window that sndr_db uses, as an amplitude."""
    x = np.asarray(x, dtype=float)
    n = x.size
    if n < 64 or not np.all(np.isfinite(x)) or not guard < signal_bin < n // 2 - guard:
        raise FitError("record too short, not finite, or its tone outside it")
    w = np.hanning(n + 1)[:n]
    p = np.abs(np.fft.rfft((x - np.mean(x)) * w)) ** 2
    sig = p[signal_bin - guard:signal_bin + guard + 1].sum()
    return float(np.sqrt(4.0 * sig / (n * np.sum(w ** 2))))


# ---- spectrum ----

def sndr_db(x, fs, f_band, signal_bin, guard=2):
    """In-band SNDR (dB) of a coherent record x with its tone on signal_bin (Hann window).

    Signal: bins signal_bin +- guard. Noise and distortion: every other bin from 'guard' + 1 up to
    f_band (DC and the window's spread of it left out)."""
    x = np.asarray(x, dtype=float)
    n = x.size
    if n < 64 or not np.all(np.isfinite(x)):
        raise FitError("record too short or not finite")
    band_bin = int(np.floor(f_band * n / fs))
    if not (guard < signal_bin - guard and signal_bin + guard < band_bin):
        raise FitError("signal bin outside the band")
    w = np.hanning(n + 1)[:n]
    p = np.abs(np.fft.rfft((x - np.mean(x)) * w)) ** 2
    bins = np.arange(p.size)
    in_signal = np.abs(bins - signal_bin) <= guard
    sig = p[in_signal].sum()
    band = p[(bins > guard) & (bins <= band_bin) & ~in_signal].sum()
    if sig <= 0.0 or band <= 0.0:
        raise FitError("no signal or no noise in the band")
    return float(10.0 * np.log10(sig / band))


# ---- agreement ----

def largest_error(a, b, fs_v=1.0):
    """Largest |a - b| at any sample, in % of full scale; returns (percent, index of that sample)."""
    a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
    if a.size == 0 or a.shape != b.shape:
        raise FitError("records differ in length or are empty")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise FitError("non-finite sample")
    e = np.abs(a - b)
    k = int(np.argmax(e))
    return float(100.0 * e[k] / fs_v), k


def read_element_errors(path, elements=22):
    """Each element's fixed error in % (a0..a10, then b0..b10) from the drawn array's VSSA record
    (model/vssa_element_errors.txt, written by layout/vssa_drop.py); a missing element, a name out of
    order or a line that is not a number is an error."""
    names = [f"a{k}" for k in range(11)] + [f"b{k}" for k in range(11)]
    if elements != len(names):
        raise ValueError("22 elements expected")
    vals = []
    with open(path) as fh:
        for line in fh:
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split()
            if len(vals) == len(names) or len(parts) != 2 or parts[0] != names[len(vals)]:
                raise ValueError(f"{path}: unexpected line {line.strip()[:60]!r}")
            try:
                v = float(parts[1])
            except ValueError:
                raise ValueError(f"{path}: {parts[0]} is not a number")
            if not np.isfinite(v):
                raise ValueError(f"{path}: {parts[0]} is not a number")
            vals.append(v)
    if len(vals) != len(names):
        raise ValueError(f"{path}: {len(vals)} elements, 22 expected")
    return np.array(vals)

