#!/usr/bin/env python3
"""Table of the crossings runs (make crossings) for the crossings record: crossings_table.py DIR.
Reads DIR/BENCH.CORNER.txt, the output of `signoff sim` with each run's operating-point lines, and
prints a Markdown table of the figures that bear on the rows and targets. A run that printed no
figures, or whose figure is missing, shows as "no value"; a run whose log has a failed stepping
line is named below the table, with whether a later stepping completed."""
import argparse
import os
import re
import sys

CORNERS = ["ss_n40C_1v98", "ff_85C_1v62", "ss_n40C_1v62_rclow", "ff_85C_1v98_rchigh"]
FIGURES = [
    ("bias_dc", "vocm_v", "VOCM (V)"),
    ("bias_dc", "vswh_v", "VSWH (V)"),
    ("bias_dc", "node_x_v", "node X, DC (V)"),
    ("bias_dc", "i_iboa_ua", "IBOA (uA)"),
    ("unit_mc", "i_unit_ua", "unit current (uA)"),
    ("unit_mc", "i_virtual_ground_ua", "bleed less array (uA)"),
    ("latch_skew_mc", "latch_skew_ps", "latches' skew, nominal draw (ps)"),
    ("opamp_ol", "a0_db", "op-amp DC gain (dB)"),
    ("opamp_ol", "gbw_mhz", "op-amp GBW (MHz)"),
    ("opamp_ol", "en_100k_nv", "input noise at 100 kHz, .noise estimate (nV/rtHz)"),
    ("loops", "pm_dm_deg", "differential margin, worst code (deg)"),
    ("loops", "pm_cm_deg", "common-mode margin, worst code (deg)"),
    ("loops", "fs_err_pct", "full scale against 63/64 V (%)"),
    ("loops", "vsum_ocm_mv", "summing nodes against VOCM (mV)"),
    ("vswh_loop", "pm_deg", "VSWH loop's margin, worst load (deg)"),
    ("opamp_fbnet", "f_pole_mhz", "reconstruction pole (MHz)"),
    ("opamp_fbnet", "r_f_ohm", "R_f (Ohm)"),
]


def figures(path):
    """name -> value from the deck's own 'name = value' lines (its log) and from signoff's summary
    line 'BENCH CORNER: a=1, b=2, ... and N more', which can be cut short."""
    out = {}
    try:
        text = open(path).read()
    except OSError:
        return None, ""
    for line in text.splitlines():
        m = re.match(r"^([a-z_0-9]+) = (\S+)$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
            continue
        m = re.match(r"^\S+ \S+: (.*)$", line)
        if m and "=" in m.group(1):
            for item in m.group(1).split(", "):
                name, _, val = item.partition("=")
                try:
                    out[name.strip()] = float(val.split()[0])
                except (ValueError, IndexError):
                    pass
    return out, text


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("dir")
    a = p.parse_args()
    print("| figure (bench) | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    notes = []
    for bench, name, label in FIGURES:
        cells = []
        for c in CORNERS:
            figs, text = figures(os.path.join(a.dir, f"{bench}.{c}.txt"))
            if figs is None:
                cells.append("not run")
                continue
            cells.append(f"{figs[name]:.4g}" if name in figs else "no value")
            if "stepping failed" in text and (bench, c, text) not in notes:
                notes.append((bench, c, text))
        print(f"| {label} ({bench}) | " + " | ".join(cells) + " |")
    for bench, c, text in notes:
        if "stepping completed" in text:
            what = "dynamic gmin stepping failed and true gmin stepping completed (converged)"
        else:
            what = "gmin or source stepping failed with no completed stepping: no operating point"
        print(f"\n{bench} at {c}: {what}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
