#!/usr/bin/env python3
"""PACEL bench measurements: waveforms that a deck wrote with ngspice's wrdata, turned into figures.

Each sub-command reads one wrdata file from the run folder and prints "name = value" lines, which
signoff reads as the bench's figures. A missing, empty, short or garbled file, a window with no
samples, or a signal that never settles is an error (exit status 1), never a figure.

    pacel_meas.py sine   FILE --t0 T0 --t1 T1 --edges N [--level V] [--fs-v 1.0]
        FILE columns: t clk t vout t videal (wrdata pairs). Error vout - videal read at every rising
        clock edge in [T0, T1], which must hold exactly N edges; prints err_pct_fs (largest |error|
        in % of full scale) and err_rms_mv.
    pacel_meas.py settle FILE --t-edge T --band B --final-from TF [--signals K] [--name N] [--scale S]
        FILE columns: t y1 [t y2 ...] (K signals). For each signal, the time after T until it stays
        within B of its own final value (its mean from TF to the end); prints N (default t_settle),
        the latest of them, times S (default 1e9, ns). If no signal was ever outside its band after
        T, nothing was measured, and that is an error.
    pacel_meas.py steps  FILE --t0 T0 --t1 T1 --band-rel R --settle-window W --expect N [--level V]
                         [--scale S] [--stride N] [--pairs 1]
        FILE columns: t clk t y. A step of y follows every N-th falling clock edge in [T0, T1]
        (N = 1 by default; the first edge in the window is the first step's), and there must be
        exactly --expect steps; each
        step is y's mean over [edge + W, next edge) minus its mean over the stretch before the
        edge. Prints t_settle_ns of the slowest step (time from its edge until y stays within R of
        the step), worst_step (its index) and steps (how many were measured).
        With --pairs 1, steps 2k and 2k+1 are one element switched one way and back: each step's
        effective delay (the charge it lost against an ideal step at its edge, over the step) is
        taken for the step towards P (y rising) and towards N (y falling), and the command also
        prints on_off_skew_ps, the largest |t_P - t_N| over the elements, skew_signed_ps (that
        element's t_P - t_N), skew_element (its index) and t_eff_p_ps, t_eff_n_ps (its delays).
    pacel_meas.py rail   FILE --t0 T0 --t1 T1 --edges N --name NAME [--level V]
        FILE columns: t clk t v. v read at every rising clock edge in [T0, T1] (exactly N edges),
        half a period after the latches switch; prints NAME_pp_mv (the settled level's
        peak-to-peak excursion), NAME_min_v and NAME_max_v.
"""
import argparse
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made: bad input, empty window, never settled."""


def read_columns(path, ncols, min_rows=3):
    """Whitespace-separated numbers, exactly ncols a row; at least min_rows rows, all finite."""
    try:
        with open(path) as fh:
            rows = []
            for lineno, line in enumerate(fh, 1):
                s = line.split()
                if not s:
                    continue
                if len(s) != ncols:
                    raise MeasureError(f"{path}:{lineno}: {len(s)} columns, expected {ncols}")
                try:
                    rows.append([float(x) for x in s])
                except ValueError:
                    raise MeasureError(f"{path}:{lineno}: not a number: {line.strip()[:60]}")
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc.strerror}")
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    a = np.asarray(rows)
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{path}: non-finite values")
    return a


def read_wrdata(path, nsig):
    """Read a wrdata file with nsig signals (2 * nsig columns: t, value pairs). Returns (t, [y...])."""
    a = read_columns(path, 2 * nsig)
    t = a[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return t, [a[:, 2 * k + 1] for k in range(nsig)]


def crossings(t, v, level, edge):
    """Times where v crosses level, rising (edge='rise') or falling ('fall'), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(t, y, at):
    """y at the times 'at' (linear interpolation); every time must lie inside the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasureError("sampling time outside the record")
    return np.interp(at, t, y)


def check_window(t, t0, t1):
    """The window [t0, t1] must lie inside the record."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is not inside the record [{t[0]:g}, {t[-1]:g}]")


def window_edges(t, clk, level, t0, t1):
    """The rising edges of clk in [t0, t1], a window inside the record; none is an error."""
    check_window(t, t0, t1)
    edges = crossings(t, clk, level, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size == 0:
        raise MeasureError(f"no rising clock edge in [{t0:g}, {t1:g}]")
    return edges


def edge_errors(t, clk, y, yref, level, t0, t1):
    """Error y - yref at every rising edge of clk in [t0, t1]."""
    edges = window_edges(t, clk, level, t0, t1)
    return edges, sample(t, y, edges) - sample(t, yref, edges)


def counted_edges(t, clk, level, t0, t1, expect):
    """The rising edges of clk in [t0, t1], which must number exactly what the bench expects."""
    edges = window_edges(t, clk, level, t0, t1)
    if edges.size != expect:
        raise MeasureError(f"{edges.size} rising edges in the window, the bench expects {expect}")
    return edges


def settle_time(t, y, t_edge, band, final_from):
    """Time after t_edge until y stays within band of its final value (y's average over time from
    final_from to the end: a mean over samples would weight the simulator's denser steps).

    Returns (time, final); time is None when y never left the band after t_edge."""
    if not t[0] <= t_edge < final_from < t[-1]:
        raise MeasureError("need t_start <= t_edge < final_from < t_end")
    tail = y[t >= final_from]
    final = _integral(t, y, final_from, t[-1]) / (t[-1] - final_from)
    if np.max(np.abs(tail - final)) > band:
        raise MeasureError("not settled within the band over the final window")
    after = t >= t_edge
    ta, ya = t[after], y[after]
    outside = np.abs(ya - final) > band
    if outside[-1]:
        raise MeasureError("still outside the band at the end of the record")
    if not outside.any():
        return None, final
    k = np.nonzero(outside)[0][-1]
    # interpolate the last exit from the band between samples k and k+1
    lim = final + band if ya[k] > final else final - band
    tk = ta[k] + (lim - ya[k]) * (ta[k + 1] - ta[k]) / (ya[k + 1] - ya[k])
    return float(tk - t_edge), final


def step_settling(t, y, edges, band_rel, window):
    """Settling of a train of steps at the given edges; returns [(t_settle, step, t_eff)] per edge.

    t_eff is the step's effective delay: the integral of (final - y) from the edge to the next
    edge, over the step; an ideal step at the edge gives 0, one delayed by d gives d, a first-order
    step with delay d and time constant tau gives d + tau, and a glitch adds its charge. The
    integral runs from the edge itself to the next edge (y interpolated there), not from the
    samples nearest them: with a simulator's varying time step the stretch between an edge and its
    next sample changes from step to step.

    The level before edge k is y's time average over [edge_k - (edge_{k+1} - edge_k - window),
    edge_k) clipped to the previous edge, the level after it the time average over
    [edge_k + window, edge_{k+1}): averages over time, not over samples, which a varying time step
    would weight. The last edge needs a following stretch: pass the end of the record as the final
    'edge'.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= window):
        raise MeasureError("need at least two edges spaced more than the settle window")
    out = []
    for k in range(edges.size - 1):
        a, b = edges[k], edges[k + 1]
        seg_after = (t >= a + window) & (t < b)
        prev = edges[k - 1] if k > 0 else t[0]
        lo = max(prev, a - (b - a - window))
        seg_before = (t >= lo) & (t < a)
        if seg_after.sum() < 2 or seg_before.sum() < 2:
            raise MeasureError(f"too few samples around edge {a:g}")
        final = _integral(t, y, a + window, b) / (b - a - window)
        step = final - _integral(t, y, lo, a) / (a - lo)
        if abs(step) <= 1e-9 * max(abs(final), abs(final - step)):     # rounding of a flat line
            raise MeasureError(f"no step at edge {a:g}")
        band = abs(step) * band_rel
        inside = (t >= a) & (t < b)
        ta, ya = t[inside], y[inside]
        outside = np.abs(ya - final) > band
        if outside[-1]:
            raise MeasureError(f"step at {a:g} not settled before the next edge")
        ts = 0.0
        if outside.any():
            j = np.nonzero(outside)[0][-1]
            lim = final + band if ya[j] > final else final - band
            ts = ta[j] + (lim - ya[j]) * (ta[j + 1] - ta[j]) / (ya[j + 1] - ya[j]) - a
        t_eff = (final * (b - a) - _integral(t, y, a, b)) / step
        out.append((float(ts), step, float(t_eff)))
    return out


def _integral(t, y, x0, x1):
    """Trapezoidal integral of samples y(t) from x0 to x1, y interpolated at both ends."""
    inner = (t > x0) & (t < x1)
    x = np.concatenate(([x0], t[inner], [x1]))
    v = np.interp(x, t, y)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(x)))


def on_off_skew(res):
    """Pairs of steps (2k, 2k+1), one element switched one way and back, from step_settling's
    results. Returns [(t_p, t_n)] per element: the effective delay of its step towards P (rising)
    and towards N (falling). A pair whose steps do not go opposite ways is an error."""
    if len(res) < 2 or len(res) % 2:
        raise MeasureError(f"{len(res)} steps: need an even number, two per element")
    out = []
    for k in range(0, len(res), 2):
        (_, s1, d1), (_, s2, d2) = res[k], res[k + 1]
        if s1 * s2 >= 0:
            raise MeasureError(f"steps {k} and {k + 1} do not go opposite ways")
        out.append((d1, d2) if s1 > 0 else (d2, d1))
    return out


def worst(values, kind):
    """The worst of a list of figures: the largest for kind='max', the smallest for kind='min'."""
    vals = [float(v) for v in values]
    if not vals:
        raise MeasureError("no values to choose from")
    if kind == "max":
        return max(vals)
    if kind == "min":
        return min(vals)
    raise MeasureError(f"unknown kind {kind!r}")


def latest_settling(t, ys, t_edge, band, final_from):
    """The latest settling time of several signals, each against its own final value. A signal
    that never left its band after t_edge counts as settled at t_edge, but at least one must have
    left it: otherwise nothing was measured."""
    times = [settle_time(t, y, t_edge, band, final_from)[0] for y in ys]
    moved = [ts for ts in times if ts is not None]
    if not moved:
        raise MeasureError("no signal was outside its band after the edge: nothing to measure")
    return worst(moved, "max")


def _cmd_sine(a):
    t, (clk, y, yref) = read_wrdata(a.file, 3)
    edges = counted_edges(t, clk, a.level, a.t0, a.t1, a.edges)
    err = sample(t, y, edges) - sample(t, yref, edges)
    print(f"err_pct_fs = {100.0 * np.max(np.abs(err)) / a.fs_v:.4f}")
    print(f"err_rms_mv = {1e3 * np.sqrt(np.mean(err ** 2)):.4f}")
    print(f"err_edges = {edges.size}")


def _cmd_settle(a):
    t, ys = read_wrdata(a.file, a.signals)
    ts = latest_settling(t, ys, a.t_edge, a.band, a.final_from)
    print(f"{a.name} = {ts * a.scale:.4f}")


def _cmd_steps(a):
    t, (clk, y) = read_wrdata(a.file, 2)
    check_window(t, a.t0, a.t1)
    edges = crossings(t, clk, a.level, "fall")
    edges = edges[(edges >= a.t0) & (edges <= a.t1)][::a.stride]
    if edges.size < 2:
        raise MeasureError(f"fewer than two falling clock edges in [{a.t0:g}, {a.t1:g}]")
    res = step_settling(t, y, list(edges[:-1]) + [edges[-1]], a.band_rel, a.settle_window)
    if len(res) != a.expect:
        raise MeasureError(f"{len(res)} steps in the window, the bench expects {a.expect}")
    times = [r[0] for r in res]
    k = times.index(worst(times, "max"))
    print(f"t_settle_ns = {times[k] * a.scale:.4f}")
    print(f"worst_step = {k}")
    print(f"steps = {len(times)}")
    if a.pairs:
        pairs = on_off_skew(res)
        skews = [abs(p - n) for p, n in pairs]
        e = skews.index(worst(skews, "max"))
        p, n = pairs[e]
        print(f"on_off_skew_ps = {abs(p - n) * 1e12:.4f}")
        print(f"skew_signed_ps = {(p - n) * 1e12:.4f}")
        print(f"skew_element = {e}")
        print(f"t_eff_p_ps = {p * 1e12:.4f}")
        print(f"t_eff_n_ps = {n * 1e12:.4f}")


def _cmd_rail(a):
    t, (clk, v) = read_wrdata(a.file, 2)
    edges = counted_edges(t, clk, a.level, a.t0, a.t1, a.edges)
    at = sample(t, v, edges)
    lo, hi = worst(at, "min"), worst(at, "max")
    print(f"{a.name}_pp_mv = {1e3 * (hi - lo):.4f}")
    print(f"{a.name}_min_v = {lo:.5f}")
    print(f"{a.name}_max_v = {hi:.5f}")


# Sub-commands: name -> (function, [(option, type, default)]); default None means required.
COMMANDS = {
    "sine": (_cmd_sine, [("--t0", float, None), ("--t1", float, None), ("--edges", int, None),
                         ("--level", float, 0.9), ("--fs-v", float, 1.0)]),
    "settle": (_cmd_settle, [("--t-edge", float, None), ("--band", float, None),
                             ("--final-from", float, None), ("--signals", int, 1),
                             ("--name", str, "t_settle"), ("--scale", float, 1e9)]),
    "steps": (_cmd_steps, [("--t0", float, None), ("--t1", float, None), ("--level", float, 0.5),
                           ("--band-rel", float, None), ("--settle-window", float, None),
                           ("--expect", int, None),
                           ("--scale", float, 1e9), ("--pairs", int, 0), ("--stride", int, 1)]),
    "rail": (_cmd_rail, [("--t0", float, None), ("--t1", float, None), ("--edges", int, None),
                         ("--name", str, None), ("--level", float, 0.5)]),
}


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    for name, (fn, opts) in COMMANDS.items():
        s = sub.add_parser(name)
        s.add_argument("file")
        for opt, typ, default in opts:
            if default is None:
                s.add_argument(opt, type=typ, required=True)
            else:
                s.add_argument(opt, type=typ, default=default)
        s.set_defaults(fn=fn)
    a = p.parse_args(argv)
    try:
        a.fn(a)
    except MeasureError as exc:
        print(f"pacel_meas: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
