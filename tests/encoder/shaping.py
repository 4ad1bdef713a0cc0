"""In-band slope of a shaped error sequence: Welch-averaged PSD, straight-line fit in dB against log f."""
import numpy as np
from scipy.signal import welch

F_LO = 30e3
F_HI = 3e6
NPERSEG = 8192
TARGET = 20.0                 # dB/dec of first-order shaping


def slope_db_per_decade(x, fs, f_lo=F_LO, f_hi=F_HI, nperseg=NPERSEG):
    """Slope of one sequence's Welch PSD over the band, in dB per decade."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError("the error sequence must be one finite row of numbers")
    return mean_slope_db_per_decade(x[:, None], fs, f_lo, f_hi, nperseg)


def mean_slope_db_per_decade(xs, fs, f_lo=F_LO, f_hi=F_HI, nperseg=NPERSEG):
    """Slope of the mean of several sequences' Welch PSDs (one sequence a column: for example one
    element-mismatch draw each), in dB per decade."""
    xs = np.asarray(xs, dtype=float)
    if xs.ndim != 2 or xs.shape[1] < 1 or not np.all(np.isfinite(xs)):
        raise ValueError("the error sequences must be finite columns of numbers")
    # Welch needs several segments to average; fewer than three is one noisy periodogram.
    if xs.shape[0] < 2 * nperseg:
        raise ValueError(f"{xs.shape[0]} samples: at least {2 * nperseg} needed for segments of {nperseg}")
    if not 0 < f_lo < f_hi <= fs / 2:
        raise ValueError(f"band {f_lo:g}-{f_hi:g} Hz does not fit below fs/2 = {fs / 2:g} Hz")

    f, psd = welch(xs, fs=fs, window="hann", nperseg=nperseg, noverlap=nperseg // 2, detrend="constant",
                   axis=0)
    psd = psd.mean(axis=1)
    band = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(band) < 10:
        raise ValueError(f"only {np.count_nonzero(band)} bins in {f_lo:g}-{f_hi:g} Hz")
    if np.any(psd[band] <= 0):
        raise ValueError("the error sequence has no power in part of the band")
    slope, _ = np.polyfit(np.log10(f[band]), 10 * np.log10(psd[band]), 1)
    return float(slope)


def worst_slope(slopes, target=TARGET):
    """The slope farthest from the target."""
    slopes = [float(s) for s in slopes]
    if not slopes or not all(np.isfinite(slopes)):
        raise ValueError("no slopes, or one that is not a number")
    return max(slopes, key=lambda s: abs(s - target))
