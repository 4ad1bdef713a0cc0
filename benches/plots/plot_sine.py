#!/usr/bin/env python3
"""Plot the sine bench: the macro's differential output against the ideal path, and their difference
read at the rising clock edges. Usage: plot_sine.py SINE_TXT OUT_PNG [--title TEXT]"""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import pacel_meas as pm  # noqa: E402


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("sine_txt")
    p.add_argument("png")
    p.add_argument("--title", default="PACEL sine, transistors (schematic leaves, extracted array), tt_27C_1v80")
    p.add_argument("--t0", type=float, default=0.75e-6)
    a = p.parse_args()
    t, (clk, y, yref) = pm.read_wrdata(a.sine_txt, 3)
    edges, err = pm.edge_errors(t, clk, y, yref, 0.5, a.t0, t[-1])
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                                   gridspec_kw={"height_ratios": [2, 1]})
    ax1.plot(t * 1e6, y, lw=0.8, label="OUTP - OUTN (transistors)")
    ax1.plot(t * 1e6, yref, lw=0.8, ls="--", label="ideal: I_u(2D'-63) into R_f || C_f")
    ax1.set_ylabel("V")
    ax1.legend(loc="lower left", fontsize=8)
    ax1.set_title(a.title, fontsize=9)
    ax2.plot(edges * 1e6, err * 1e3, ".", ms=3)
    ax2.axhline(20, color="r", lw=0.6)
    ax2.axhline(-20, color="r", lw=0.6)
    ax2.set_ylabel("error at rising edges, mV")
    ax2.set_xlabel("time, us")
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(a.png)), exist_ok=True)
    fig.savefig(a.png, dpi=90)
    print(f"wrote {a.png}: largest error {1e3 * np.max(np.abs(err)):.2f} mV over {edges.size} edges")
    return 0


if __name__ == "__main__":
    sys.exit(main())
