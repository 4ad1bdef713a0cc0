#!/usr/bin/env python3
"""PACEL model records too long for CI: static linearity over all 64 codes, SNDR against amplitude,
a long spectrum, and SNDR with the elements' delays spread as by mismatch, from a model bench run's parameters (params.txt, noise_split.txt and the built
model in that run's folder). The noise samples are drawn as the bench draws them: the noise that does
not follow the code and the bias chain's gain noise (pacel_fit.noise_pair_samples). Every tone is at
its dBFS of the run's own full scale (pacel_fit.tone_amp_codes). Prints one line a result; the
records are kept in OUT.

    pacel_records.py RUN_DIR OUT_DIR
"""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pacel_fit as fit  # noqa: E402

FS = 64e6
LSB = 1.0 / 64


def model(run, out, args, params=None):
    exe = os.path.join(run, "obj_dir", "pacel_model_tb")
    params = params or os.path.join(run, "params.txt")
    p = subprocess.run([exe, f"+params={params}", f"+out={out}"] + args,
                       capture_output=True, text=True)
    if p.returncode != 0 or "$finish" not in p.stdout:
        raise fit.FitError(f"model run failed: {p.stdout[-300:]}{p.stderr[-300:]}")
    return fit.read_columns(out, 4)


def noise_file(run, out, n, seed):
    """Noise and gain samples for n clocks from the run's split densities; returns the model's two
    arguments."""
    a = fit.read_columns(os.path.join(run, "noise_split.txt"), 5, min_rows=20)
    noise, gain, _ = fit.noise_pair_samples(a[:, 0], a[:, 1], a[:, 2], a[:, 3], a[:, 4], FS, n, seed)
    gain_out = out.replace(".txt", "_gain.txt")
    np.savetxt(out, noise, fmt="%.6e")
    np.savetxt(gain_out, gain, fmt="%.6e")
    return f"+noise={out}", f"+gain={gain_out}"


def linearity(run, outdir):
    clocks = 40 + 64 * 64 + 8
    a = model(run, os.path.join(outdir, "codes.txt"), ["+mode=codes", f"+clocks={clocks}"])
    dp = a[:, 1].astype(int)
    # each code's own hold of 64 edges (32 also sits before the first hold, 0 after the last); its
    # last 24 edges, 8 time constants of the pole on
    levels = fit.held_levels(dp, a[:, 2])
    line = levels[0] + (levels[-1] - levels[0]) * np.arange(64) / 63
    lsb = (levels[-1] - levels[0]) / 63
    inl = (levels - line) / lsb
    dnl = np.diff(levels) / lsb - 1
    np.savetxt(os.path.join(outdir, "linearity.txt"), np.column_stack([np.arange(64), levels, inl, np.append(dnl, 0)]),
               fmt=["%d", "%.6e", "%.5f", "%.5f"], header="code vout_v inl_lsb dnl_lsb (dnl of code k: k to k+1)")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.5f}")
    print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.5f}")
    print(f"gain_lsb_mv = {1e3 * lsb:.5f}")


def sndr_sweep(run, outdir):
    n, warm, bin_ = 65536, 2048, 63
    noise = noise_file(run, os.path.join(outdir, "noise_sweep.txt"), n + warm, 7)
    for dbfs in (-60, -50, -40, -30, -20, -12, -6, -3, -1):
        a = model(run, os.path.join(outdir, f"sine_{-dbfs}dbfs.txt"),
                  ["+mode=sine", f"+clocks={n + warm}", f"+bin={bin_}", f"+points={n}", f"+amp={fit.tone_amp_codes(dbfs):.9f}", *noise])
        rec = a[warm:]
        print(f"sndr_{-dbfs}dbfs_db = {fit.sndr_db(rec[:, 2], FS, 500e3, bin_):.3f}  "
              f"plain_split = {fit.sndr_db(rec[:, 3], FS, 500e3, bin_):.3f}")


def long_spectrum(run, outdir):
    n, warm, bin_ = 262144, 2048, 253                    # 61.8 kHz
    noise = noise_file(run, os.path.join(outdir, "noise_long.txt"), n + warm, 11)
    a = model(run, os.path.join(outdir, "sine_long.txt"),
              ["+mode=sine", f"+clocks={n + warm}", f"+bin={bin_}", f"+points={n}", f"+amp={fit.tone_amp_codes(-6):.9f}", *noise])
    rec = a[warm:]
    print(f"sndr_long_db = {fit.sndr_db(rec[:, 2], FS, 500e3, bin_):.3f}")
    print(f"sndr_long_plain_split_db = {fit.sndr_db(rec[:, 3], FS, 500e3, bin_):.3f}")


DELAY_SIGMA = 4.5e-12    # s, one element's crossing spread under mismatch (latch_skew_mc, 30 samples)
DELAY_DRAWS = 8


def spread_delays(params, sigma, seed, elements=22):
    """A copy of the parameters with each element's delay_p and delay_n moved by its own draw of
    N(0, sigma), fixed seed; nothing else moves, and a missing delay is an error."""
    rng = np.random.default_rng(seed)
    p = dict(params)
    for k in range(elements):
        for q in ("delay_p", "delay_n"):
            key = f"{q}_{k}"
            if key not in p:
                raise fit.FitError(f"no {key} in the parameters")
            p[key] += rng.normal(0.0, sigma)
    return p


def delay_spread(run, outdir):
    """The bench's -6 dBFS record with each element's delay to P and to N moved by its own draw of
    N(0, DELAY_SIGMA), P and N independently (a fixed seed a draw), noise samples on and off."""
    n, warm, bin_ = 65536, 2048, 63
    base = {}
    for line in open(os.path.join(run, "params.txt")):
        k, v = line.split()
        base[k] = float(v)
    noise = noise_file(run, os.path.join(outdir, "noise_spread.txt"), n + warm, 7)
    noisy, quiet = [], []
    for draw in range(DELAY_DRAWS):
        p = spread_delays(base, DELAY_SIGMA, 100 + draw)
        path = os.path.join(outdir, f"params_spread_{draw}.txt")
        with open(path, "w") as fh:
            fh.write("".join(f"{k} {v:.9e}\n" for k, v in p.items()))
        common = ["+mode=sine", f"+clocks={n + warm}", f"+bin={bin_}", f"+points={n}", f"+amp={fit.tone_amp_codes(-6):.9f}"]
        a = model(run, os.path.join(outdir, f"sine_spread_{draw}.txt"), common + list(noise), path)[warm:]
        q = model(run, os.path.join(outdir, f"sine_spread_quiet_{draw}.txt"), common, path)[warm:]
        noisy.append(fit.sndr_db(a[:, 2], FS, 500e3, bin_))
        quiet.append(fit.sndr_db(q[:, 2], FS, 500e3, bin_))
        print(f"sndr_spread_{draw}_db = {noisy[-1]:.3f}  noiseless = {quiet[-1]:.3f}")
    print(f"sndr_spread_worst_db = {min(noisy):.3f}")
    print(f"sndr_spread_noiseless_worst_db = {min(quiet):.3f}")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, outdir = argv[1], argv[2]
    os.makedirs(outdir, exist_ok=True)
    try:
        linearity(run, outdir)
        sndr_sweep(run, outdir)
        long_spectrum(run, outdir)
        delay_spread(run, outdir)
    except fit.FitError as exc:
        print(f"pacel_records: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
