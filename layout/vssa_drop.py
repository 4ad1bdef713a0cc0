#!/usr/bin/env python3
"""The drawn array's VSSA drop and what it does to each element's current (a record, outside CI).

Magic's resistance extraction of the drawn array (extresist: every net's wires, vias and contacts
as resistors; no capacitance) is simulated at DC in ngspice with the kit's models at tt_27C_1v80:
VBN and VBC at the levels of the whole circuit's operating point at that corner, both summing nodes
at 0.665 V, every element switched to P, VSSA held at its pin. Printed: the spread of the unit
sources' potentials over the matrix, and each element's current per unit against the mean unit,
in %. Without mismatch the units differ only by their wiring, so that is the drawn array's fixed
element error. The rows' substrate taps (a tap strip the length of every row's bus) are erased
before the extraction unless --taps is given, and the devices' bodies are then held at the pin:
with the taps kept, the extraction joins the rows' buses through the substrate under them, and the
array before the VSSA mesh read a 0.41 mV spread against 2.48 mV without the taps (runs of
2026-12-24), so the substrate path in the extraction carries most of the current, which the real
p-substrate's resistance would not allow. Metal only is the conservative reading, and the one the
record and the model use.

    python3 layout/vssa_drop.py [GDS] [--out DIR] [--write-errors FILE] [--taps]

GDS defaults to build/layout/pacel_array.gds (`make layout`); DIR (default build/vssa_drop) holds the
extraction, the deck and its log. --write-errors writes each element's error (%) as a table that
the model reads (a generated file: it names this script).
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
# the whole circuit's operating point at tt_27C_1v80 (sine bench, CI run of 2026-12-23 at d10181e)
VBN, VBC, VSUM, VSWH = 0.733172, 1.04699, 0.665, 1.37385
ELEMENTS = [f"a{i}" for i in range(11)] + [f"b{e}" for e in range(11)]

MAGIC = """gds read {gds}
load pacel_array
select top cell
{notaps}extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o pacel_array_rx.spice
quit -noprompt
"""


def extract(gds, out, taps=False):
    notaps = "box values -100um -100um 300um 100um\nerase psc\nerase psd\nselect top cell\n" if not taps else ""
    (out / "rx.tcl").write_text(MAGIC.format(gds=Path(gds).resolve(), notaps=notaps))
    rc = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    with open(out / "rx.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "rx.tcl"], cwd=out,
                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    net = out / "pacel_array_rx.spice"
    if not net.is_file() or net.stat().st_size == 0:
        sys.exit("vssa_drop: magic wrote no resistance extraction")
    if not taps:
        # without the taps the devices' bodies are the bare substrate (VSUBS): held at the pin
        text = net.read_text()
        if " VSUBS " not in text:
            sys.exit("vssa_drop: no VSUBS body node without the taps")
        net.write_text(text.replace(" VSUBS ", " VSSA "))
    return net


def source_devices(net):
    """(instance, unit, source node) of every unit's source half: W = 4.75, L = 9.5, drain on a
    unit's Y node (the dummies have their drains on VSSA)."""
    devs = []
    for line in net.read_text().splitlines():
        m = re.match(r"^(X\d+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 .*w=4\.75 l=9\.5", line)
        if m:
            inst, d, g, s, b = m.groups()
            # a symmetric device: the extraction may name either side first
            for y, src in ((d, s), (s, d)):
                u = re.match(r"^x([ab]\d+(?:_\d)?)_y(\.|$)", y)
                if u:
                    devs.append((inst, u.group(1), src))
    return devs


def deck(net, devs, out):
    sw = []
    for seg in "AB":
        for i in range(11):
            sw.append(f"vswp{seg}{i} swp{seg}{i} 0 {VSWH}")
            sw.append(f"vswn{seg}{i} swn{seg}{i} 0 0")
    ports = " ".join(f"swp{s}{i} swn{s}{i}" for s in "AB" for i in range(11))
    saves = " ".join(f"@m.xarr.{i.lower()}.msky130_fd_pr__nfet_01v8[id]" for i, _, _ in devs)
    nodes = sorted({s for _, _, s in devs})
    text = f"""* PACEL array, resistance extraction at DC (layout/vssa_drop.py)
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include {net}
vbn vbn 0 {VBN}
vbc vbc 0 {VBC}
vip ip 0 {VSUM}
vin in 0 {VSUM}
{chr(10).join(sw)}
xarr vbn {ports} ip in vbc 0 pacel_array
.control
set num_threads=1
option klu
save {saves} {' '.join(f'v(xarr.{n.lower()})' for n in nodes)}
op
print {saves} > ids.txt
print {' '.join(f'v(xarr.{n.lower()})' for n in nodes)} > vs.txt
.endc
.end
"""
    # the port order of the extracted subcircuit
    head = re.search(r"^\.subckt pacel_array (.*?)\n(?!\+)", net.read_text(), re.S | re.M).group(1)
    order = head.replace("\n+", " ").split()
    want = ["VBN"] + [f"SW{p}{s}{i}" for s in "AB" for i in range(11) for p in "PN"] + ["IP", "IN", "VBC", "VSSA"]
    if sorted(order) != sorted(want):
        sys.exit(f"vssa_drop: unexpected ports {order}")
    conn = {"VBN": "vbn", "IP": "ip", "IN": "in", "VBC": "vbc", "VSSA": "0"}
    for s in "AB":
        for i in range(11):
            conn[f"SWP{s}{i}"] = f"swp{s}{i}"
            conn[f"SWN{s}{i}"] = f"swn{s}{i}"
    text = text.replace(f"xarr vbn {ports} ip in vbc 0 pacel_array",
                        "xarr " + " ".join(conn[p] for p in order) + " pacel_array")
    (out / "rx_dc.sp").write_text(text)
    with open(out / "rx_dc.log", "w") as log:
        subprocess.run(["ngspice", "-b", "rx_dc.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT, check=True)
    return parse_print(out / "ids.txt"), parse_print(out / "vs.txt")


def parse_print(path):
    vals = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^(\S+)\s+=\s+(\S+)$", line.strip())
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    if not vals:
        sys.exit(f"vssa_drop: nothing printed in {path}")
    return vals


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds", nargs="?", default=str(ROOT / "build" / "layout" / "pacel_array.gds"))
    ap.add_argument("--out", default=str(ROOT / "build" / "vssa_drop"))
    ap.add_argument("--write-errors")
    ap.add_argument("--taps", action="store_true",
                    help="keep the rows' substrate taps (the extraction then joins the rows' buses through "
                         "the substrate: an optimistic reading)")
    a = ap.parse_args()
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    net = extract(a.gds, out, a.taps)
    devs = source_devices(net)
    if len(devs) != 2 * 77:
        sys.exit(f"vssa_drop: {len(devs)} source halves found, 154 expected")
    ids, vs = deck(net, devs, out)
    unit_i, unit_v = {}, {}
    for inst, unit, s in devs:
        key = f"@m.xarr.{inst.lower()}.msky130_fd_pr__nfet_01v8[id]"
        if key not in ids:
            sys.exit(f"vssa_drop: no current printed for {inst}")
        unit_i[unit] = unit_i.get(unit, 0.0) + abs(ids[key])
        unit_v.setdefault(unit, []).append(vs[f"v(xarr.{s.lower()})"])
    mean = np.mean(list(unit_i.values()))
    vsrc = np.array([v for vv in unit_v.values() for v in vv])
    print(f"units: {len(unit_i)}, mean unit current {mean * 1e6:.4f} uA")
    print(f"source potential above the pin: {vsrc.min() * 1e3:.4f} to {vsrc.max() * 1e3:.4f} mV, "
          f"spread {(vsrc.max() - vsrc.min()) * 1e3:.4f} mV")
    errs = {}
    for el in ELEMENTS:
        us = [u for u in unit_i if u == el or u.startswith(el + "_")]
        if len(us) != (1 if el[0] == "a" else 6):
            sys.exit(f"vssa_drop: element {el} has {len(us)} units")
        errs[el] = 100 * (np.mean([unit_i[u] for u in us]) / mean - 1)
    for seg in "ab":
        e = [errs[el] for el in ELEMENTS if el[0] == seg]
        print(f"segment {seg.upper()}: element error {min(e):+.4f} to {max(e):+.4f} %, spread {max(e) - min(e):.4f} %")
    print("element errors (%): " + " ".join(f"{el} {errs[el]:+.4f}" for el in ELEMENTS))
    if a.write_errors:
        with open(a.write_errors, "w") as fh:
            fh.write("# Each element's current per unit against the array's mean unit, in %, from the drawn\n"
                     "# array's resistance extraction at DC, tt_27C_1v80 (generated by layout/vssa_drop.py;\n"
                     "# do not edit).\n")
            for el in ELEMENTS:
                fh.write(f"{el} {errs[el]:.6f}\n")


if __name__ == "__main__":
    main()
