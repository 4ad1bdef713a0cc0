#!/usr/bin/env python3
"""The model's output spectrum (a model bench run's sine_model.txt) as a small PNG for the datasheet.

    plot_spectrum.py RUN_DIR/sine_model.txt OUT.png "caption"
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FS, WARM, N = 64e6, 2048, 65536


def main(argv):
    a = np.loadtxt(argv[1])
    if a.shape[0] != WARM + N:
        print("plot_spectrum: record length is not the model bench's", file=sys.stderr)
        return 1
    w = np.hanning(N + 1)[:N]
    for col, label in ((3, "plain split"), (2, "shaped split (PACEL)")):
        x = a[WARM:, col]
        s = np.abs(np.fft.rfft((x - x.mean()) * w)) / (np.sum(w) / 2)
        f = np.fft.rfftfreq(N, 1 / FS)
        plt.semilogx(f[1:], 20 * np.log10(s[1:] / 0.5 + 1e-12), lw=0.6, label=label)
    plt.axvline(500e3, color="k", ls=":", lw=0.8)
    plt.xlim(1e4, 32e6)
    plt.ylim(-160, 0)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("dBFS (Hann window)")
    plt.title(argv[3], fontsize=8)
    plt.legend(fontsize=7, loc="lower right")
    plt.gcf().set_size_inches(6, 3.2)
    plt.tight_layout()
    plt.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
