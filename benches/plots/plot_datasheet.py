#!/usr/bin/env python3
"""The datasheet's plots from a sign-off run's bench outputs (transistors: schematic leaves, extracted array).

    plot_datasheet.py wake   PNG CORNER=WAKE_TXT ...     wake-up from power-down (wakeup or wakeup63 bench)
    plot_datasheet.py loops  PNG LOOPS_C0_TXT ...        loop gain of both loops at codes 0, 32 and 63 (loops bench)
    plot_datasheet.py settle PNG SETTLE_TXT              the differential output current through the settle bench's
                                                         element steps, and one step enlarged

Each reads the files that the bench wrote with ngspice's wrdata in its run folder
(build/signoff/NAME/spec/BENCH/CORNER/); the title says which bench and corner.
"""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import pacel_meas as pm  # noqa: E402


def _save(fig, png):
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    fig.savefig(png, dpi=80)
    print(f"wrote {png}")


def plot_wake(png, pairs, title):
    fig, ax = plt.subplots(figsize=(7, 3.6))
    for corner, path in pairs:
        t, (outp, outn, vout) = pm.read_wrdata(path, 3)
        ax.plot(t * 1e6, vout, lw=0.9, label=f"OUTP - OUTN, {corner}")
    ax.axvline(0.5, color="k", lw=0.5, ls=":")
    ax.set_xlabel("time, us (PD released at 0.5 us)")
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    _save(fig, png)


def plot_loops(png, paths, title):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for path in paths:
        code = os.path.basename(path).split("_c")[-1].split(".")[0]
        f, (dm_db, dm_ph, cm_db, cm_ph) = pm.read_wrdata(path, 4)
        a1.semilogx(f, dm_db, lw=0.9, label=f"differential, code {code}")
        a1.semilogx(f, cm_db, lw=0.9, ls="--", label=f"common mode, code {code}")
        a2.semilogx(f, dm_ph, lw=0.9)
        a2.semilogx(f, cm_ph, lw=0.9, ls="--")
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("loop gain, dB")
    a1.set_ylim(-40, 100)
    a1.legend(fontsize=6, ncol=2)
    a1.set_title(title, fontsize=9)
    a2.axhline(-180, color="k", lw=0.5)
    a2.set_ylabel("phase, deg")
    a2.set_xlabel("Hz")
    _save(fig, png)


def plot_settle(png, path, title):
    t, (clk, idiff) = pm.read_wrdata(path, 2)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.4), gridspec_kw={"width_ratios": [2, 1]})
    a1.plot(t * 1e9, idiff * 1e6, lw=0.6)
    a1.set_xlabel("time, ns")
    a1.set_ylabel("I_P - I_N into the I-V stage, uA")
    a1.set_title(title, fontsize=9)
    # the first falling clock edge after 65 ns (the first element step), enlarged
    falls = pm.crossings(t, clk, 0.5, "fall")
    falls = falls[falls > 65e-9]
    if falls.size == 0:
        raise SystemExit(f"{path}: no falling clock edge after 65 ns")
    t0 = falls[0]
    m = (t > t0 - 1e-9) & (t < t0 + 8e-9)
    a2.plot((t[m] - t0) * 1e9, idiff[m] * 1e6, lw=0.9)
    a2.set_xlabel("ns after the latches' clock edge")
    a2.set_title("one element's step", fontsize=9)
    _save(fig, png)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("kind", choices=["wake", "loops", "settle"])
    p.add_argument("png")
    p.add_argument("inputs", nargs="+")
    p.add_argument("--title", default="")
    a = p.parse_args(argv)
    for item in a.inputs:
        path = item.split("=", 1)[-1]
        if not os.path.isfile(path):
            raise SystemExit(f"no such file: {path}")
    if a.kind == "wake":
        pairs = [tuple(i.split("=", 1)) if "=" in i else ("", i) for i in a.inputs]
        plot_wake(a.png, pairs, a.title)
    elif a.kind == "loops":
        plot_loops(a.png, a.inputs, a.title)
    else:
        plot_settle(a.png, a.inputs[0], a.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
