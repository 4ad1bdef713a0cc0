"""Tests of the encoder bench's property checks (tests/encoder/encoder_props.py) and of the slope of a
mean spectrum (tests/encoder/shaping.py): known answers, broken sequences that must be counted, and
inputs that must be refused."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "encoder"))
import encoder_props as props  # noqa: E402
import shaping  # noqa: E402

FS = 64e6


def rotation(counts, start=0):
    """Enables of an ideal rotation (each run from where the last ended), written from its definition."""
    out, p = [], start
    for v in counts:
        out.append(sum(1 << ((p + k) % 11) for k in range(v)))
        p = (p + v) % 11
    return np.array(out)


def thermometer(counts):
    return np.array([(1 << v) - 1 for v in counts])


# ---- counts ----
def test_counts_of_a_good_split_pass():
    y = np.array([7, 39, 70, 12, 45])
    n1 = np.array([7, 3, 10, 6, 9])          # y mod 6 or that plus 6
    n2 = (y - n1) // 6
    assert props.count_failures(y, n1, n2) == {"sum": 0, "residue": 0, "range": 0}


def test_each_count_property_is_counted_alone():
    y = np.array([39, 39, 39, 75])
    n1 = np.array([3, 4, 9, 3])               # 4: wrong residue and sum; 9: right residue, sum off
    n2 = np.array([6, 6, 6, 12])              # 12: out of range (and 3 + 72 = 75 holds)
    got = props.count_failures(y, n1, n2)
    assert got == {"sum": 2, "residue": 1, "range": 1}


def test_counts_of_unequal_length_are_refused():
    with pytest.raises(ValueError):
        props.count_failures([39, 39], [3], [6])


# ---- the loop's integrated error ----
def test_bounded_error_passes_and_a_walk_is_caught_where_it_leaves():
    good = np.array([3, 8] * 50)              # sum of n1 - 5.5 swings -2.5, 0, -2.5, ...
    assert props.loop_bound_failures(good, np.ones(good.size, bool)) == 0
    walk = np.array([6] * 20)                 # +0.5 a clock: leaves +3 after the sixth clock
    assert props.loop_bound_failures(walk, np.ones(walk.size, bool)) == 14


def test_the_integrated_error_restarts_with_each_run():
    n1 = np.array([6] * 6 + [5] + [6] * 6)    # two runs of +3 each, power-down between
    running = np.array([True] * 6 + [False] + [True] * 6)
    assert props.loop_bound_failures(n1, running) == 0
    # as one run: 3.0, then 2.5, then 3.0 ... 5.5, five clocks past +3
    assert props.loop_bound_failures(n1, np.ones(n1.size, bool)) == 5


def test_runs_are_found():
    assert props.runs([0, 1, 1, 0, 1]) == [(1, 3), (4, 5)]
    assert props.runs([1, 1]) == [(0, 2)]
    assert props.runs([0, 0]) == []


# ---- data-weighted averaging ----
def test_a_rotation_is_balanced_and_a_thermometer_is_not():
    counts = np.random.default_rng(3).integers(0, 12, 400)
    running = np.ones(counts.size, bool)
    assert props.dwa_failures(rotation(counts), running) == 0
    assert props.dwa_failures(thermometer(counts), running) > 1000


def test_one_element_skipped_once_is_caught():
    counts = [5] * 40
    e = rotation(counts)
    e[10] &= ~(1 << ((10 * 5) % 11))          # one element left out on one clock
    assert props.dwa_failures(e, np.ones(len(e), bool)) > 0


def test_a_restart_from_element_0_is_not_a_failure():
    counts = [4] * 20
    e = np.concatenate([rotation(counts), [0b111], rotation(counts)])
    running = np.array([True] * 20 + [False] + [True] * 20)
    assert props.dwa_failures(e, running) == 0


def test_enables_out_of_range_are_refused():
    with pytest.raises(ValueError):
        props.dwa_failures([1 << 11], [True])


# ---- element-mismatch error ----
def test_element_error_known_answer():
    deltas = np.array([[1.0] + [0.0] * 10])   # element 0 one unit high; mean 1/11
    e = np.array([0b1, 0b10, 0b11])
    err = props.element_error(e, deltas)[:, 0]
    assert err == pytest.approx([1 - 1 / 11, -1 / 11, 1 - 2 / 11])


def test_element_error_refuses_the_wrong_number_of_elements():
    with pytest.raises(ValueError):
        props.element_error([1, 2], np.ones((1, 10)))


def test_rotation_shapes_element_mismatch_and_a_thermometer_does_not():
    counts = np.random.default_rng(5).integers(0, 12, 32768)
    deltas = np.random.default_rng(6).standard_normal((4, 11))
    shaped = shaping.mean_slope_db_per_decade(props.element_error(rotation(counts), deltas), FS)
    flat = shaping.mean_slope_db_per_decade(props.element_error(thermometer(counts), deltas), FS)
    assert shaped == pytest.approx(20.0, abs=1.5)
    assert flat == pytest.approx(0.0, abs=1.5)


def test_mean_slope_refuses_a_short_or_garbled_record():
    with pytest.raises(ValueError):
        shaping.mean_slope_db_per_decade(np.ones((100, 2)), FS)
    x = np.random.default_rng(1).standard_normal((20000, 2))
    x[5, 1] = np.nan
    with pytest.raises(ValueError):
        shaping.mean_slope_db_per_decade(x, FS)


def test_mean_slope_averages_every_column():
    rng = np.random.default_rng(9)
    flat = rng.standard_normal(32768)
    shaped = 3000 * np.diff(rng.standard_normal(32769))   # above the flat one over the band
    # the mean spectrum is the shaped column's, whichever column comes first
    for xs in (np.column_stack([flat, shaped]), np.column_stack([shaped, flat])):
        assert shaping.mean_slope_db_per_decade(xs, FS) == pytest.approx(20.0, abs=1.0)
