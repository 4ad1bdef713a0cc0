"""The encoder's algorithm as properties: what PACEL's encoder must do, stated without its registers.

The numpy reference (encoder_ref) steps the same state as the RTL and is compared bit for bit; a
misreading that both share passes that comparison. These checks ask only what the algorithm
promises (PACEL architecture, "The encoder"), on the outputs and the words alone:

- number is conserved: n1 + 6 n2 = y, y = D + 7 the word in force;
- the modular rule: n1 = y (mod 6), so the two choices the loop has are r and r + 6;
- both counts within the segments: 0 <= n1, n2 <= 11;
- the loop's integrated error is bounded: the running sum of n1 - 5.5 (segment A's count less its
  mean share of y, the constant c = 5.5 of the loop) since the loop restarted stays within +/-3,
  half a segment-B weight; a loop that chose r or r + 6 badly would walk away;
- data-weighted averaging: over every window of consecutive clocks inside a run (no reset or
  power-down in it), the 11 elements of a segment were each used the same number of times to
  within one.

Each check returns how many clocks or windows broke it.
"""
import numpy as np

ELEMENTS = 11
WEIGHT_B = 6
SHARE_A = 5.5           # segment A's mean count: the loop's constant input
LOOP_BOUND = 3.0        # half a segment-B weight
DWA_WINDOWS = 64        # window lengths 1..64 clocks, from every clock of a run


def popcounts(e):
    """Number of elements on in each word of a sequence of 11-bit enables."""
    return bits(e).sum(axis=1).astype(int)


def bits(e):
    """Rows of 0/1, element 0 first."""
    e = np.asarray(e, dtype=np.int64)
    if e.ndim != 1 or np.any(e < 0) or np.any(e >= 1 << ELEMENTS):
        raise ValueError("enables must be one row of 11-bit words")
    return ((e[:, None] >> np.arange(ELEMENTS)) & 1).astype(np.int64)


def count_failures(y, n1, n2):
    """Clocks that break conservation, the modular rule or the range, each counted per property."""
    y, n1, n2 = (np.asarray(a, dtype=np.int64) for a in (y, n1, n2))
    if not (y.shape == n1.shape == n2.shape) or y.ndim != 1:
        raise ValueError("y, n1 and n2 must be rows of one length")
    return {
        "sum": int(np.count_nonzero(n1 + WEIGHT_B * n2 != y)),
        "residue": int(np.count_nonzero((n1 - y) % WEIGHT_B != 0)),
        "range": int(np.count_nonzero((n1 < 0) | (n1 > ELEMENTS) | (n2 < 0) | (n2 > ELEMENTS))),
    }


def runs(running):
    """(start, stop) of each stretch of consecutive clocks with running True."""
    running = np.asarray(running, dtype=bool)
    edges = np.diff(np.concatenate(([False], running, [False])).astype(int))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)))


def loop_bound_failures(n1, running, bound=LOOP_BOUND):
    """Clocks at which the running sum of n1 - 5.5 since the run began leaves +/-bound."""
    n1 = np.asarray(n1, dtype=float)
    bad = 0
    for a, b in runs(running):
        bad += int(np.count_nonzero(np.abs(np.cumsum(n1[a:b] - SHARE_A)) > bound + 1e-9))
    return bad


def dwa_failures(e, running, windows=DWA_WINDOWS):
    """Windows (every length up to `windows`, from every clock of each run) whose element usage
    spreads by more than one."""
    b = bits(e)
    bad = 0
    for a, z in runs(running):
        c = np.vstack([np.zeros(ELEMENTS, dtype=np.int64), np.cumsum(b[a:z], axis=0)])
        for length in range(1, min(windows, z - a) + 1):
            use = c[length:] - c[:-length]
            bad += int(np.count_nonzero(use.max(axis=1) - use.min(axis=1) > 1))
    return bad


def element_error(e, deltas):
    """Each clock's error from element mismatch: sum_i delta_i e_i - mean(delta) n, for each row of
    deltas (one mismatch draw a row); the mean's part is a gain error, not shaped by anyone."""
    b = bits(e).astype(float)
    d = np.atleast_2d(np.asarray(deltas, dtype=float))
    if d.shape[1] != ELEMENTS:
        raise ValueError("each mismatch draw needs 11 values")
    return b @ d.T - b.sum(axis=1)[:, None] * d.mean(axis=1)[None, :]
