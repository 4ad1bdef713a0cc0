#!/usr/bin/env python3
"""Per-step effective delays of a probe bench (benches/blocks/settle_probe*.sp), for a look step by step.

    probe_steps.py FILE --t0 T0 --t1 T1 [--settle-window W] [--stride N]

FILE columns: t clk t y (wrdata pairs), as for pacel_meas.py steps. Steps follow every N-th falling
clock edge in [T0, T1] (the last edge only closes the last step). Prints t_eff_s<k>_ps for each
step k (the charge it lost against an ideal step at its edge, over the step, as pacel_meas.py),
step_s<k>_ua, and for each pair of steps (2k, 2k+1) skew_pair<k>_ps = t_P - t_N.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import pacel_meas as pm  # noqa: E402


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("file")
    p.add_argument("--t0", type=float, required=True)
    p.add_argument("--t1", type=float, required=True)
    p.add_argument("--settle-window", type=float, default=10e-9)
    p.add_argument("--stride", type=int, default=2)
    p.add_argument("--level", type=float, default=0.5)
    a = p.parse_args(argv)
    try:
        t, (clk, y) = pm.read_wrdata(a.file, 2)
        edges = pm.crossings(t, clk, a.level, "fall")
        edges = edges[(edges >= a.t0) & (edges <= a.t1)][::a.stride]
        res = pm.step_settling(t, y, list(edges), 0.01, a.settle_window)
        for k, (ts, step, teff) in enumerate(res):
            print(f"t_eff_s{k}_ps = {teff * 1e12:.4f}")
            print(f"step_s{k}_ua = {step * 1e6:.4f}")
        for k, (tp, tn) in enumerate(pm.on_off_skew(res)):
            print(f"skew_pair{k}_ps = {(tp - tn) * 1e12:.4f}")
    except pm.MeasureError as exc:
        print(f"probe_steps: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
