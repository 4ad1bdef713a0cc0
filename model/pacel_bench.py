#!/usr/bin/env python3
"""PACEL model benches (signoff command benches), run from the project's root at one corner.

    pacel_bench.py model   block runs at the corner -> fit -> model -> SNDR of a -6 dBFS sine
    pacel_bench.py vs_tr   block runs at the corner -> model, and the whole circuit, on one ramp

Block runs (ngspice, $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in $SIGNOFF_DIR): each element's current
at DC (units.sp), each element's steps to P and to N (benches/settle.sp on the extracted array),
the op-amp open loop and R_f || C_f (stage_ac.sp), its slew and output range (stage_slew.sp) and,
for the sine, the output noise at codes 0, 32 and 63 (noise.sp, a .noise estimate each). The three
spectra give the noise that does not follow the code, added at the output, and the bias chain's
relative current noise, which scales every element's current (pacel_fit.gain_noise_split); both go
into the model as fixed-seed samples, one of each a clock. The sine is -6 dBFS of the run's own full
scale (codes 0 to 63); the model's output at codes 0 and 63 is printed as its full scale, and the
tone's level against it. For the sine, the element currents
come from the schematic array with the kit's mismatch models switched on at a fixed seed, since the
model_sndr row carries no samples and the header then carries none; for the ramp, from the
extracted array at the nominal draw, as the transistors run it. Any failed run or fit exits 1 and
prints no figure.
"""
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pacel_fit as fit  # noqa: E402

ROOT = os.getcwd()
MODEL = os.path.join(ROOT, "model")
TCLK = 15.625e-9
FS = 1.0 / TCLK
ELEMENTS = 22
MISMATCH_SEED = 1          # the kit's mismatch draw for the model's unit currents
NOISE_SEED = 7             # the noise samples' generator
SINE_POINTS = 65536        # record
SINE_WARM = 2048           # clocks before the record
SINE_BIN = 63              # 61.5 kHz, odd so the record holds no repeated phase
SINE_DBFS = -6.0
BAND = 500e3
NOISE_BAND_LOW = 10.0      # the .noise estimates' band: 10 Hz to BAND
# the noise decks' codes, as the encoder holds them from reset (y = D + 7 = v1 + 6 v2, the first v1
# elements of segment A and the first v2 of segment B on P)
NOISE_CODES = {0: (7, 0), 32: (3, 6), 63: (4, 11)}
RAMP_FIRST_EDGE = 40       # compared from here (the ramp starts at clock 40 after reset)
RAMP_EDGES = 175


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"${name} is not set (run under signoff)")
    return v


def fill(template, out, **subst):
    with open(os.path.join(MODEL, "decks", template)) as fh:
        text = fh.read()
    for k, v in subst.items():
        text = text.replace(f"@{k}@", v)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{template}: unfilled {left}")
    with open(out, "w") as fh:
        fh.write(text)
    return out


def ngspice(deck, workdir):
    """Run one deck in batch; its log must show no failed operating point or simulator error."""
    log = deck + ".log"
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=fh, stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if rc != 0:
        raise BenchError(f"ngspice exited {rc} on {os.path.basename(deck)} (see {log})")
    # a dynamic gmin stepping that fails and a true gmin stepping that completes is let through
    # here: it is the op-amp's open item (signoff/pending, opamp_op_convergence), logged by every
    # deck that holds the op-amp
    if "source stepping failed" in text.lower() or ("gmin stepping failed" in text.lower()
                                                   and "stepping completed" not in text.lower()):
        raise BenchError(f"{os.path.basename(deck)}: the operating point failed (see {log})")
    for bad in ("Error:", "error: no such", "Transient op failed", "doAnalyses: TRAN:  Timestep too small"):
        if bad in text:
            raise BenchError(f"{os.path.basename(deck)}: '{bad}' in the log (see {log})")
    return text


# ---- block runs ----

def run_units(d, header, netlist, mismatch):
    """Each element's current (A): one element on P at a time, all others on N."""
    names_a = [f"A{k}" for k in range(11)]
    names_b = [f"B{k}" for k in range(11)]
    gates = []
    for n in names_a + names_b:
        gates.append(f"vgp{n} SWP{n} 0 0")
        gates.append(f"vgn{n} SWN{n} 0 1.3")
    # VSWH from a first operating point (the gates draw no DC current, so it does not move), kept in
    # a shell variable because every op starts a new plot
    steps = ["op", "let tmp = v(VSWH)", 'set vsw = "$&tmp"']
    steps += [f"alter vgn{n} = $vsw" for n in names_a + names_b]
    steps += ["op", "let tmp = i(vmp)", 'echo "i_leak = $&tmp"']
    for n in names_a + names_b:
        steps += [f"alter vgp{n} = $vsw", f"alter vgn{n} = 0", "op", "let tmp = i(vmp)",
                  f'echo "i_{n} = $&tmp"', f"alter vgp{n} = 0", f"alter vgn{n} = $vsw"]
    params = ""
    if mismatch:
        # the kit's mismatch models, one fixed draw (the header as signoff writes it for a sample)
        text = open(header).read()
        if ".param MC_MM_SWITCH=0" not in text:
            raise BenchError("header has no MC_MM_SWITCH line to switch")
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        text = re.sub(r"\.option seed=\d+", f".option seed={MISMATCH_SEED}", text)
        header = os.path.join(d, "header_mismatch.spice")
        open(header, "w").write(text)
        params = ".param MC_MM_SWITCH=1"
        # the schematic array (xschem unit cell, hand-written array), renamed beside the extracted one
        sch = open(os.path.join(ROOT, "build/netlist/pacel_array.spice")).read()
        sch = re.sub(r"\bpacel_array\b", "pacel_array_sch", sch)
        sch = re.sub(r"\bpacel_unit\b", "pacel_unit_sch", sch)
        open(os.path.join(d, "array_sch.spice"), "w").write(sch)
        arrayinc, array = f".include {os.path.join(d, 'array_sch.spice')}", "pacel_array_sch"
    else:
        arrayinc, array = "", "pacel_array"
    deck = fill("units.sp", os.path.join(d, "units.sp"), HEADER=header, NETLIST=netlist, ROOT=ROOT,
                ARRAYINC=arrayinc, ARRAY=array, GATES="\n".join(gates), STEPS="\n".join(steps), PARAMS=params,
                SWPA=" ".join(f"SWPA{k}" for k in range(11)), SWNA=" ".join(f"SWNA{k}" for k in range(11)),
                SWPB=" ".join(f"SWPB{k}" for k in range(11)), SWNB=" ".join(f"SWNB{k}" for k in range(11)))
    figs = fit.read_figures(ngspice(deck, d), ["i_leak"] + [f"i_{n}" for n in names_a + names_b])
    currents = np.array([figs[f"i_{n}"] - figs["i_leak"] for n in names_a + names_b])
    if np.any(currents <= 0):
        raise BenchError("an element steers no current to P")
    return currents


def run_settle(d, header, netlist):
    """The settle bench's deck on the extracted array; each element's delay and tau both ways."""
    lines = open(os.path.join(ROOT, "benches/settle.sp")).read().splitlines()
    body = [ln.replace("$ROOT", ROOT) for ln in lines[1:] if "spice/pacel_array.spice" not in ln]
    deck = os.path.join(d, "settle.sp")
    with open(deck, "w") as fh:
        fh.write(lines[0] + "\n" + f".include {header}\n.include {netlist}\n" + "\n".join(body) + "\n")
    ngspice(deck, d)
    a = fit.read_columns(os.path.join(d, "settle.txt"), 4, min_rows=1000)
    return fit.element_steps(a[:, 0], a[:, 1], a[:, 3], 65e-9, 760e-9, ELEMENTS)


def run_stage(d, header, netlist):
    deck = fill("stage_ac.sp", os.path.join(d, "stage_ac.sp"), HEADER=header, NETLIST=netlist, ROOT=ROOT)
    figs = fit.read_figures(ngspice(deck, d), ["a0_db", "gbw_hz", "r_f", "c_f"])
    deck = fill("stage_slew.sp", os.path.join(d, "stage_slew.sp"), HEADER=header, NETLIST=netlist, ROOT=ROOT)
    ngspice(deck, d)
    a = fit.read_columns(os.path.join(d, "slew.txt"), 2, min_rows=100)
    slew_diff, lo, hi = fit.slew_and_range(a[:, 0], a[:, 1])
    figs.update(slew_ol=slew_diff / 2.0, vout_max=min(-lo, hi))
    if not (figs["r_f"] > 0 and figs["c_f"] > 0 and figs["gbw_hz"] > 0 and figs["vout_max"] > 0):
        raise BenchError(f"I-V stage figures out of range: {figs}")

    # the closed stage's step (code 32 to 0 and back): output resistance, GBW and slew of the model's
    # op-amp fitted to it, from the open-loop GBW and slew
    deck = fill("stage_step.sp", os.path.join(d, "stage_step.sp"), HEADER=header, NETLIST=netlist, ROOT=ROOT)
    ngspice(deck, d)
    a = fit.read_columns(os.path.join(d, "step.txt"), 2, min_rows=100)

    def i_half(t):
        return np.where((t > 50.05e-9) & (t < 400.05e-9), -157.5e-6, 2.5e-6)

    r_out, gbw, slew, rms = fit.fit_iv_step(a[:, 0], a[:, 1], i_half, figs["r_f"], figs["c_f"],
                                            10 ** (figs["a0_db"] / 20), figs["gbw_hz"], figs["slew_ol"], figs["vout_max"])
    figs.update(r_out=r_out, gbw_fit=gbw, slew=slew, step_rms=rms)
    return figs


def noise_gates(code):
    """The array's gate lines for a held code: SWPA0-10, SWNA0-10, SWPB0-10, SWNB0-10, on = VSWH."""
    v1, v2 = NOISE_CODES[code]
    if v1 + 6 * v2 != code + 7:
        raise BenchError(f"code {code}: pattern {v1} + 6 * {v2} is not D + 7")
    pa = ["VSWH" if k < v1 else "0" for k in range(11)]
    pb = ["VSWH" if k < v2 else "0" for k in range(11)]
    flip = {"VSWH": "0", "0": "VSWH"}
    rows = (pa, [flip[x] for x in pa], pb, [flip[x] for x in pb])
    return "\n".join("+ " + " ".join(r) for r in rows)


def run_noise(d, header, netlist):
    """Output noise at codes 0, 32 and 63 (.noise, one deck a code). Returns f, the three output
    densities (V/rtHz, shape (3, nf)), their DC outputs (V) and the stage's transfer |V/I| (Ohm) at
    code 32."""
    f = None
    dens, vout = [], []
    for code in NOISE_CODES:
        deck = fill("noise.sp", os.path.join(d, f"noise_c{code}.sp"), HEADER=header, NETLIST=netlist, ROOT=ROOT,
                    CODE=str(code), GATES=noise_gates(code))
        vout.append(fit.read_figures(ngspice(deck, d), ["vout_dc"])["vout_dc"])
        a = fit.read_columns(os.path.join(d, f"noise_c{code}.txt"), 4, min_rows=20)
        if f is None:
            f = a[:, 0]
        elif a.shape[0] != f.size or np.any(a[:, 0] != f):
            raise BenchError("the noise decks' frequency grids differ")
        if np.any(a[:, 3] <= 0):
            raise BenchError(f"code {code}: no input-referred noise to take the transfer from")
        dens.append(a[:, 1])
        if code == 32:
            transfer = a[:, 1] / a[:, 3]
    return f, np.array(dens), np.array(vout), transfer


# Each element's fixed error from the drawn array's VSSA wiring (layout/vssa_drop.py: Magic's
# resistance extraction at DC, metal only), which neither the schematic array nor the
# capacitance-only extraction holds; the element currents are scaled by it.
VSSA_ERRORS = os.path.join(MODEL, "vssa_element_errors.txt")


def block_params(d, mismatch):
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    currents = run_units(d, header, netlist, mismatch)
    wiring = fit.read_element_errors(VSSA_ERRORS)
    print(f"vssa_err_max_pct = {np.max(np.abs(wiring)):.4f}")
    currents = np.asarray(currents) * (1 + wiring / 100)
    steps = run_settle(d, header, netlist)
    stage = run_stage(d, header, netlist)
    return currents, steps, stage


def write_params(path, currents, steps, stage):
    lines = []
    for k in range(ELEMENTS):
        s = steps[k]
        lines += [f"current_{k} {currents[k]:.9e}", f"delay_p_{k} {s['delay_p']:.6e}", f"tau_p_{k} {s['tau_p']:.6e}",
                  f"delay_n_{k} {s['delay_n']:.6e}", f"tau_n_{k} {s['tau_n']:.6e}"]
    lines += [f"r_f {stage['r_f']:.6e}", f"c_f {stage['c_f']:.6e}", f"a0 {10 ** (stage['a0_db'] / 20):.6e}",
              f"gbw {stage['gbw_fit']:.6e}", f"slew {stage['slew']:.6e}", f"r_out {stage['r_out']:.6e}", f"vout_max {stage['vout_max']:.6e}",
              f"tclk {TCLK:.6e}"]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def build_model(d):
    obj = os.path.join(d, "obj_dir")
    src = [os.path.join(MODEL, f) for f in ("pacel_model.sv", "pacel_split_plain.sv", "pacel_model_tb.sv")]
    src += [os.path.join(ROOT, "benches/cosim/pacel_ideal_word.v"), os.path.join(ROOT, "rtl/pacel_encoder.sv")]
    cmd = ["verilator", "--binary", "--timing", "-j", "1", "--unroll-count", "1", "-Wno-fatal",
           "--top-module", "pacel_model_tb", "--Mdir", obj, "-o", "pacel_model_tb"] + src
    with open(os.path.join(d, "verilator.log"), "w") as fh:
        rc = subprocess.run(cmd, cwd=d, stdout=fh, stderr=subprocess.STDOUT).returncode
    exe = os.path.join(obj, "pacel_model_tb")
    if rc != 0 or not os.path.exists(exe):
        raise BenchError("the model did not build (see verilator.log)")
    return exe


def run_model(d, exe, args):
    with open(os.path.join(d, "model_run.log"), "w") as fh:
        rc = subprocess.run([exe, f"+params={os.path.join(d, 'params.txt')}"] + args, cwd=d,
                            stdout=fh, stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(d, "model_run.log")).read()
    if rc != 0 or "$finish" not in text:
        raise BenchError("the model run failed (see model_run.log)")


def read_model_out(path, edges):
    a = fit.read_columns(path, 4, min_rows=edges)
    if a.shape[0] != edges or np.any(a[:, 0] != np.arange(edges)):
        raise BenchError(f"{path}: expected edges 0..{edges - 1}")
    return a


# ---- the two benches ----

def bench_model():
    d = env("SIGNOFF_DIR")
    cpu0 = time.process_time()
    currents, steps, stage = block_params(d, mismatch=True)
    f, dens, vcode, transfer = run_noise(d, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"))
    write_params(os.path.join(d, "params.txt"), currents, steps, stage)

    # the noise that does not follow the code (S_a), the bias chain's gain noise (S_e, as the output
    # shows it) and their cross density, from the three codes; the stage's transfer normalised at
    # the lowest frequency undoes the stage's filtering of the gain noise
    s_a, c_ae, s_e = fit.gain_noise_split(dens ** 2, vcode)
    hn = transfer / transfer[0]
    # columns: f (Hz), S_a (V^2/Hz), C (V/Hz), S_e (1/Hz), the normalised transfer; no header line, so
    # that the records (model/pacel_records.py) read it with the measurement code's reader
    np.savetxt(os.path.join(d, "noise_split.txt"), np.column_stack([f, s_a, c_ae, s_e, hn]), fmt="%.9e")

    # noise samples: one of each a clock, taken at the rising edge for the falling edge that follows
    clocks = SINE_WARM + SINE_POINTS
    noise, gain, clipped = fit.noise_pair_samples(f, s_a, c_ae, s_e, hn, FS, clocks, NOISE_SEED)
    np.savetxt(os.path.join(d, "noise_samples.txt"), noise, fmt="%.6e")
    np.savetxt(os.path.join(d, "gain_samples.txt"), gain, fmt="%.6e")

    exe = build_model(d)

    # the model's own full scale: its output at codes 63 and 0, each held
    codes = os.path.join(d, "codes_model.txt")
    run_model(d, exe, ["+mode=codes", f"+out={codes}", f"+clocks={40 + 64 * 64 + 8}"])
    a = fit.read_columns(codes, 4, min_rows=64 * 64)
    levels = fit.held_levels(a[:, 1], a[:, 2])
    full_scale = levels[63] - levels[0]
    if not full_scale > 0:
        raise BenchError(f"the model's full scale is {full_scale:g} V")

    sine = ["+mode=sine", f"+clocks={clocks}", f"+bin={SINE_BIN}", f"+points={SINE_POINTS}",
            f"+amp={fit.tone_amp_codes(SINE_DBFS):.9f}"]
    noise_arg = f"+noise={os.path.join(d, 'noise_samples.txt')}"
    gain_arg = f"+gain={os.path.join(d, 'gain_samples.txt')}"
    records = {}
    for name, extra in (("full", [noise_arg, gain_arg]), ("no_gain", [noise_arg]), ("noiseless", [])):
        out = os.path.join(d, f"sine_model_{name}.txt")
        run_model(d, exe, sine + [f"+out={out}"] + extra)
        records[name] = read_model_out(out, clocks)[SINE_WARM:]
    rec, alone, q = records["full"], records["no_gain"], records["noiseless"]
    sndr = fit.sndr_db(rec[:, 2], FS, BAND, SINE_BIN)
    sndr_plain = fit.sndr_db(rec[:, 3], FS, BAND, SINE_BIN)
    sndr_alone = fit.sndr_db(alone[:, 2], FS, BAND, SINE_BIN)
    sndr_quiet = fit.sndr_db(q[:, 2], FS, BAND, SINE_BIN)
    sndr_quiet_plain = fit.sndr_db(q[:, 3], FS, BAND, SINE_BIN)

    # the noise the SNDR counted: each injected part's share of the record over the SNDR's own bins
    low = fit.band_low_edge(FS, SINE_POINTS)
    counted = fit.band_noise(alone[:, 2] - q[:, 2], FS, BAND, SINE_BIN)
    counted_gain = fit.band_noise(rec[:, 2] - alone[:, 2], FS, BAND, SINE_BIN)
    tone = fit.tone_amplitude(q[:, 2], SINE_BIN)

    def band(x, lo=NOISE_BAND_LOW):
        return fit.band_noise_of_density(f, np.sqrt(np.clip(x, 0.0, None)), lo, BAND)

    def band_signed(x):
        m = (f >= NOISE_BAND_LOW) & (f <= BAND)
        return float(np.sum(0.5 * (x[m][1:] + x[m][:-1]) * np.diff(f[m])))

    unit = np.concatenate([currents[:11], currents[11:] / 6.0])
    skew = [abs((s["delay_p"] + s["tau_p"]) - (s["delay_n"] + s["tau_n"])) for s in steps]
    children = os.times().children_user + os.times().children_system
    print(f"sndr_db = {sndr:.3f}")
    print(f"sndr_plain_split_db = {sndr_plain:.3f}")
    print(f"sndr_without_gain_noise_db = {sndr_alone:.3f}")
    print(f"sndr_noiseless_db = {sndr_quiet:.3f}")
    print(f"sndr_plain_split_noiseless_db = {sndr_quiet_plain:.3f}")
    print(f"full_scale_v = {full_scale:.5f}")
    print(f"tone_dbfs = {20 * np.log10(tone / (full_scale / 2)):.3f}")
    # .noise estimates, 10 Hz to 500 kHz
    print(f"noise_inband_uv = {1e6 * band(dens[1] ** 2):.3f}")
    print(f"noise_inband_c0_uv = {1e6 * band(dens[0] ** 2):.3f}")
    print(f"noise_inband_c63_uv = {1e6 * band(dens[2] ** 2):.3f}")
    print(f"vout_c0_v = {vcode[0]:.5f}")
    print(f"vout_c63_v = {vcode[2]:.5f}")
    print(f"noise_code_independent_uv = {1e6 * band(s_a):.3f}")
    print(f"gain_noise_inband_ppm = {1e6 * band(s_e / hn ** 2):.2f}")
    # in-band correlation of the two parts (0: the gain noise is symmetric between codes 0 and 63)
    print(f"gain_noise_correlation = {band_signed(c_ae) / (band(s_a) * band(s_e)):.4f}")
    print(f"split_clipped_pct = {100 * clipped:.2f}")
    # what the SNDR's bins hold: from band_low_hz to 500 kHz
    print(f"band_low_hz = {low:.1f}")
    print(f"noise_band_estimate_uv = {1e6 * band(s_a, low):.3f}")
    print(f"noise_counted_uv = {1e6 * counted:.3f}")
    print(f"gain_noise_counted_uv = {1e6 * counted_gain:.3f}")
    print(f"noise_sample_rms_uv = {1e6 * np.std(noise):.3f}")
    print(f"gain_sample_rms_ppm = {1e6 * np.std(gain):.2f}")
    print(f"unit_mean_ua = {1e6 * np.mean(unit):.4f}")
    print(f"unit_sigma_pct = {100 * np.std(currents[:11]) / np.mean(currents[:11]):.4f}")
    print(f"segment_mismatch_pct = {100 * (np.mean(currents[11:]) / (6 * np.mean(currents[:11])) - 1):.4f}")
    print(f"on_off_skew_fit_ps = {1e12 * max(skew):.3f}")
    print(f"tau_max_ps = {1e12 * max(max(s['tau_p'], s['tau_n']) for s in steps):.2f}")
    print(f"fit_rms_max_pct = {100 * max(max(s['rms_p'], s['rms_n']) for s in steps):.3f}")
    print(f"a0_db = {stage['a0_db']:.2f}")
    print(f"gbw_mhz = {stage['gbw_hz'] / 1e6:.2f}")
    print(f"slew_ol_v_per_us = {stage['slew_ol'] / 1e6:.2f}")
    print(f"gbw_fit_mhz = {stage['gbw_fit'] / 1e6:.2f}")
    print(f"slew_fit_v_per_us = {stage['slew'] / 1e6:.2f}")
    print(f"r_out_ohm = {stage['r_out']:.1f}")
    print(f"step_fit_rms_mv = {1e3 * stage['step_rms']:.3f}")
    print(f"vout_range_v = {stage['vout_max']:.4f}")
    print(f"r_f_ohm = {stage['r_f']:.2f}")
    print(f"c_f_pf = {stage['c_f'] * 1e12:.3f}")
    print(f"cpu_s = {time.process_time() - cpu0 + children:.1f}")


def bench_vs_tr():
    d = env("SIGNOFF_DIR")
    cpu0 = time.process_time()
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")

    # the whole circuit first: the macro's SoC setting without the deck's own array
    macro = open(os.path.join(ROOT, "benches/lib/bench_macro.spice")).read().splitlines()
    keep = []
    for ln in macro:
        if ln.startswith(".include") and "pacel_array.spice" in ln:
            continue
        ln = ln.replace("../../spice/", os.path.join(ROOT, "spice") + "/")
        if ln.startswith(".include bench_iref.spice"):
            ln = f".include {os.path.join(ROOT, 'benches/lib/bench_iref.spice')}"
        keep.append(ln)
    open(os.path.join(d, "bench_macro.spice"), "w").write("\n".join(keep) + "\n")
    so = os.path.join(ROOT, "build/cosim/pacel_cosim.so")
    if not os.path.exists(so):
        raise BenchError(f"{so} is missing (make cosim)")
    deck = fill("ramp_tr.sp", os.path.join(d, "ramp_tr.sp"), HEADER=header, NETLIST=netlist, ROOT=ROOT, DIR=d)
    ngspice(deck, d)
    a = fit.read_columns(os.path.join(d, "ramp.txt"), 6, min_rows=1000)
    t, clk, vout, dpv = a[:, 0], a[:, 1], a[:, 3], a[:, 5]
    edges = fit.pm.crossings(t, clk, 0.5, "rise")
    if edges.size < RAMP_EDGES:
        raise BenchError(f"{edges.size} rising edges in the transistor record, expected {RAMP_EDGES}")
    edges = edges[:RAMP_EDGES]
    tr_v = np.interp(edges, t, vout)
    tr_dp = np.rint(np.interp(edges, t, dpv))

    currents, steps, stage = block_params(d, mismatch=False)
    write_params(os.path.join(d, "params.txt"), currents, steps, stage)
    exe = build_model(d)
    out = os.path.join(d, "ramp_model.txt")
    run_model(d, exe, ["+mode=ramp", f"+out={out}", f"+clocks={RAMP_EDGES}"])
    m = read_model_out(out, RAMP_EDGES)

    sel = slice(RAMP_FIRST_EDGE, RAMP_EDGES)
    if np.any(m[sel, 1] != tr_dp[sel]):
        k = RAMP_FIRST_EDGE + int(np.nonzero(m[sel, 1] != tr_dp[sel])[0][0])
        raise BenchError(f"the model's word and the circuit's differ at edge {k}: {m[k, 1]:.0f} against {tr_dp[k]:.0f}")
    err, k = fit.largest_error(m[sel, 2], tr_v[sel])
    np.savetxt(os.path.join(d, "ramp_compare.txt"), np.column_stack([np.arange(RAMP_EDGES)[sel], m[sel, 1], tr_v[sel], m[sel, 2]]),
               fmt=["%d", "%d", "%.6e", "%.6e"], header="edge dp transistors model")
    children = os.times().children_user + os.times().children_system
    print(f"err_pct_fs = {err:.4f}")
    print(f"err_edge = {RAMP_FIRST_EDGE + k}")
    print(f"err_rms_mv = {1e3 * np.sqrt(np.mean((m[sel, 2] - tr_v[sel]) ** 2)):.4f}")
    print(f"compared_edges = {RAMP_EDGES - RAMP_FIRST_EDGE}")
    print(f"cpu_s = {time.process_time() - cpu0 + children:.1f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "vs_tr"):
        print("usage: pacel_bench.py model|vs_tr", file=sys.stderr)
        return 2
    try:
        bench_model() if argv[1] == "model" else bench_vs_tr()
    except (BenchError, fit.FitError) as exc:
        print(f"pacel_bench: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
