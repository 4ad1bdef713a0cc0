"""numpy reference of the PACEL encoder, and the host's second-order modulator that feeds the bench."""
import numpy as np

ELEMENTS = 11                 # per segment
WEIGHT_B = 6
OFFSET = 7                    # y = D + 7
S_RESET = 11                  # twice the loop state
D_MID = 32
E1_MID = 0b000_0000_0111      # mid-scale pattern: three A and six B elements on
E2_MID = 0b000_0011_1111


def split(y, s):
    """One step of the modular-quantizer loop on y = D + 7: counts (v1, v2) and the next state.

    s is twice the loop state, so the constant input c = 5.5 adds 11 a clock.
    """
    r = y % WEIGHT_B
    v1 = r if s < 2 * r + WEIGHT_B else r + WEIGHT_B
    v2 = (y - v1) // WEIGHT_B
    return v1, v2, s + 11 - 2 * v1


def dwa(v, p):
    """v elements on from pointer p, wrapping at 11; the pointer moves to the first element left off."""
    mask = 0
    for k in range(v):
        mask |= 1 << ((p + k) % ELEMENTS)
    return mask, (p + v) % ELEMENTS


class Encoder:
    """Cycle model: state after each rising edge, in the registers' own order."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.pd_meta = self.pd_sync = 1
        self.d_q = D_MID
        self.s = S_RESET
        self.pa = self.pb = 0
        self.e1, self.e2 = E1_MID, E2_MID
        self.v1 = self.v2 = None

    def clock(self, d, pd):
        """Rising edge with the word d and the pin pd as they stand before it."""
        if self.pd_sync:
            s, pa, pb, e1, e2 = S_RESET, 0, 0, E1_MID, E2_MID
            self.v1 = self.v2 = None
        else:
            v1, v2, s = split(self.d_q + OFFSET, self.s)
            e1, pa = dwa(v1, self.pa)
            e2, pb = dwa(v2, self.pb)
            self.v1, self.v2 = v1, v2
        self.pd_meta, self.pd_sync = pd, self.pd_meta
        self.d_q = d
        self.s, self.pa, self.pb, self.e1, self.e2 = s, pa, pb, e1, e2


def second_order_modulator(x, levels=64):
    """Host word from x (in codes, 0..levels-1 nominal): second-order error feedback, NTF (1 - z^-1)^2."""
    out = np.empty(x.size, dtype=int)
    e1 = e2 = 0.0
    for n, u in enumerate(x):
        w = u - 2.0 * e1 + e2            # w = u - (2 z^-1 - z^-2) e
        q = int(min(max(np.floor(w + 0.5), 0), levels - 1))
        e2, e1 = e1, q - w
        out[n] = q
    return out


def sine_codes(n, fs, f, dbfs, levels=64):
    """A sine of amplitude dbfs (0 dBFS: the full code range) about mid-scale, in codes."""
    amp = (levels - 1) / 2 * 10 ** (dbfs / 20)
    t = np.arange(n) / fs
    return (levels - 1) / 2 + amp * np.sin(2 * np.pi * f * t)
