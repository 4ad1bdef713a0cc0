"""cocotb bench of rtl/pacel_encoder.sv: the algorithm's properties (encoder_props), and bit for bit
against the numpy reference (encoder_ref), a second and dependent check.

Failures are counted per check. Properties: unknown (an output bit not 0 or 1), sum (n1 + 6 n2 = y
with the word's latency), negative (the loop's counts for the next clock within 0..11 and v1 <= y),
residue (n1 = y mod 6), range (both counts 0..11), loop_bound (segment A's integrated error within
+/-3), dwa_balance (every element of a segment used equally often, to within one, over every window
of up to 64 clocks in a run). Against the reference: counts, dwa (the enables) and state (the loop
state and both pointers).

Figures beside the failures: each segment's error against its share of the input (its in-band
slope), and each segment's element-mismatch error sum_i delta_i e_i - mean(delta) n over four
fixed-seed mismatch draws (the slope of their mean spectrum), the worst of five records each: about
20 dB/dec when data-weighted averaging works, about 0 without it.
"""
import json
import os

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

import encoder_props as props
import encoder_ref as ref
import shaping

FS = 64e6
PERIOD_PS = 15625
SEED = 20261222
SINE_WORDS = 32768
MISMATCH_SEED = 20261224
MISMATCH_DRAWS = 4
SINES = [                      # (name, frequency in Hz, level in dBFS)
    ("sine_56k_m1dbfs", 56.25e3, -1.0),
    ("sine_437k_m1dbfs", 437.5e3, -1.0),
    ("sine_56k_m20dbfs", 56.25e3, -20.0),
    ("sine_437k_m20dbfs", 437.5e3, -20.0),
]


def stimulus(rng):
    """Per clock: (record, d, pd, rst_n). Records named 'sine_*' and 'random' feed the slope fit."""
    steps = []

    def words(name, codes, pd=0, rst_n=1):
        steps.extend((name, int(c), pd, rst_n) for c in codes)

    words("start", [32] * 8)
    words("random", rng.integers(0, 64, SINE_WORDS))
    for name, f, dbfs in SINES:
        words(name, ref.second_order_modulator(ref.sine_codes(SINE_WORDS, FS, f, dbfs)))
    words("hold_0", [0] * 256)
    words("hold_63", [63] * 256)
    words("steps_0_63", ([0] * 7 + [63] * 5) * 20)

    # power-down: a one-clock pulse, a two-clock pulse, a long hold, pulses back to back
    for width, gap in [(1, 40), (2, 40), (100, 60), (1, 1), (1, 2), (3, 1), (1, 40)]:
        words("pd", rng.integers(0, 64, width), pd=1)
        words("pd_release", rng.integers(0, 64, gap))

    # reset mid-stream: one clock, then a longer one with pd high, then one that ends in pd
    words("reset", rng.integers(0, 64, 1), rst_n=0)
    words("after_reset", rng.integers(0, 64, 60))
    words("reset", rng.integers(0, 64, 5), pd=1, rst_n=0)
    words("after_reset", rng.integers(0, 64, 60))
    words("reset", rng.integers(0, 64, 3), rst_n=0)
    words("pd", rng.integers(0, 64, 10), pd=1)
    words("after_reset", rng.integers(0, 64, 200))
    return steps


def popcount(x):
    return bin(x).count("1")


@cocotb.test()
async def encoder_against_reference(dut):
    rng = np.random.default_rng(SEED)
    steps = stimulus(rng)
    model = ref.Encoder()
    failures = {"unknown": 0, "sum": 0, "counts": 0, "negative": 0, "dwa": 0, "state": 0,
                "residue": 0, "range": 0, "loop_bound": 0, "dwa_balance": 0}
    first = {}
    records = {}
    seq = {"e1": [], "e2": [], "y": [], "running": []}    # for the property checks after the run
    words = {}                                           # each record's enables, for the mismatch slopes

    def fail(check, k, text):
        failures[check] += 1
        first.setdefault(check, f"clock {k} ({steps[k][0]}): {text}")

    # Reset at power-up with the clock running: the first compare follows the first step.
    dut.d.value = 32
    dut.pd.value = 1
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps", period_high=PERIOD_PS // 2).start())
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)

    # Outputs after rising edge k come from the word driven before edge k - 1 (d_q, then e1/e2).
    y_out = ref.D_MID + ref.OFFSET
    for k, (name, d, pd, rst_n) in enumerate(steps):
        dut.d.value = d
        dut.pd.value = pd
        dut.rst_n.value = rst_n
        word_before = model.d_q
        if rst_n:
            model.clock(d, pd)
        else:
            model.reset()
        y_out = word_before + ref.OFFSET if (rst_n and model.v1 is not None) else ref.D_MID + ref.OFFSET
        v1_ref = model.v1 if model.v1 is not None else popcount(ref.E1_MID)
        v2_ref = model.v2 if model.v2 is not None else popcount(ref.E2_MID)

        await FallingEdge(dut.clk)

        e1, e2 = dut.e1.value, dut.e2.value
        if not (e1.is_resolvable and e2.is_resolvable):
            fail("unknown", k, f"e1 {e1} e2 {e2}")
            for key, val in (("e1", 0), ("e2", 0), ("y", y_out), ("running", False)):
                seq[key].append(val)
            continue
        e1, e2 = int(e1), int(e2)
        n1, n2 = popcount(e1), popcount(e2)
        # the loop runs (not reset, not held by power-down) when the reference formed counts
        for key, val in (("e1", e1), ("e2", e2), ("y", y_out), ("running", bool(rst_n) and model.v1 is not None)):
            seq[key].append(val)

        # number is conserved with the word's latency, and the counts are the reference's
        if n1 + ref.WEIGHT_B * n2 != y_out:
            fail("sum", k, f"{n1} + 6*{n2} != {y_out}")
        if n1 != v1_ref or n2 != v2_ref:
            fail("counts", k, f"({n1}, {n2}) against ({v1_ref}, {v2_ref})")

        # The counts the loop forms for the next clock. v2 = (y - v1)/6 is negative when v1 > y, and
        # its 4 bits can wrap back into 0..11 (-1 reads 4), so the check is made before the division.
        loop = (dut.y.value, dut.v1.value, dut.v2.value)
        if not all(x.is_resolvable for x in loop):
            fail("negative", k, f"y, v1, v2 {loop}")
        else:
            y_loop, v1_loop, v2_loop = (int(x) for x in loop)
            if v1_loop > y_loop or v1_loop > 11 or v2_loop > 11 or v1_loop + ref.WEIGHT_B * v2_loop != y_loop:
                fail("negative", k, f"y {y_loop}, v1 {v1_loop}, v2 {v2_loop}")

        # DWA pointer rule: the run from the reference's pointer, and the pointers and state themselves
        if e1 != model.e1 or e2 != model.e2:
            fail("dwa", k, f"e1 {e1:011b} e2 {e2:011b} against {model.e1:011b} {model.e2:011b}")
        state = (dut.s_q.value, dut.pa_q.value, dut.pb_q.value)
        if not all(x.is_resolvable for x in state) or tuple(int(x) for x in state) != (model.s, model.pa, model.pb):
            fail("state", k, f"S, pa, pb {state} against {(model.s, model.pa, model.pb)}")

        if name.startswith("sine_") or name == "random":
            rec = records.setdefault(name, ([], []))
            rec[0].append(n1 - 5.5)
            rec[1].append(ref.WEIGHT_B * n2 - (y_out - 5.5))
            w = words.setdefault(name, ([], []))
            w[0].append(e1)
            w[1].append(e2)

    # the algorithm's properties over the whole run
    e1s, e2s = np.array(seq["e1"]), np.array(seq["e2"])
    n1s, n2s = props.popcounts(e1s), props.popcounts(e2s)
    running = np.array(seq["running"])
    by_prop = props.count_failures(np.array(seq["y"])[running], n1s[running], n2s[running])
    failures["residue"] += by_prop["residue"]
    failures["range"] += by_prop["range"]
    failures["loop_bound"] += props.loop_bound_failures(n1s, running)
    failures["dwa_balance"] += props.dwa_failures(e1s, running) + props.dwa_failures(e2s, running)
    for check in ("residue", "range", "loop_bound", "dwa_balance"):
        if failures[check]:
            first.setdefault(check, f"{failures[check]} clocks or windows over the run")

    # each segment's error against its share of the input; the first outputs of a record still
    # carry the record before it (two clocks of latency)
    slopes = {}
    for name, (err1, err2) in records.items():
        slopes[name] = (shaping.slope_db_per_decade(np.array(err1[2:]), FS),
                        shaping.slope_db_per_decade(np.array(err2[2:]), FS))
    seg1 = shaping.worst_slope([s[0] for s in slopes.values()])
    seg2 = shaping.worst_slope([s[1] for s in slopes.values()])

    # element mismatch: the same fixed-seed draws for every record and both segments
    deltas = np.random.default_rng(MISMATCH_SEED).standard_normal((MISMATCH_DRAWS, props.ELEMENTS))
    element_slopes = {}
    for name, (w1, w2) in words.items():
        element_slopes[name] = tuple(
            shaping.mean_slope_db_per_decade(props.element_error(np.array(w[2:]), deltas), FS) for w in (w1, w2))
    elem1 = shaping.worst_slope([s[0] for s in element_slopes.values()])
    elem2 = shaping.worst_slope([s[1] for s in element_slopes.values()])

    for check, text in first.items():
        dut._log.warning("first %s failure: %s", check, text)
    for name, (s1, s2) in slopes.items():
        dut._log.info("%s: segment A %.2f dB/dec, segment B %.2f dB/dec", name, s1, s2)
    for name, (s1, s2) in element_slopes.items():
        dut._log.info("%s: element mismatch, segment A %.2f dB/dec, segment B %.2f dB/dec", name, s1, s2)
    result = {
        "clocks": len(steps),
        "failures": sum(failures.values()),
        "by_check": failures,
        "first": first,
        "slopes": slopes,
        "seg1_slope_db_dec": seg1,
        "seg2_slope_db_dec": seg2,
        "element_slopes": element_slopes,
        "seg1_element_slope_db_dec": elem1,
        "seg2_element_slope_db_dec": elem2,
    }
    with open(os.environ["ENCODER_TB_RESULT"], "w") as fh:
        json.dump(result, fh, indent=1)
