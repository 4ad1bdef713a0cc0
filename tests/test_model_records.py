"""Tests of the model records' delay spread (model/pacel_records.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import pacel_fit as fit  # noqa: E402
import pacel_records as rec  # noqa: E402


def params():
    p = {"r_f": 1562.4, "c_f": 5.1e-11}
    for k in range(22):
        p.update({f"current_{k}": 5e-6, f"delay_p_{k}": 700e-12, f"delay_n_{k}": 690e-12,
                  f"tau_p_{k}": 20e-12, f"tau_n_{k}": 21e-12})
    return p


def test_only_delays_move_by_sigma():
    base = params()
    moved = rec.spread_delays(base, 4.5e-12, 3)
    shifts = []
    for key, value in base.items():
        if key.startswith("delay_"):
            shifts.append(moved[key] - value)
        else:
            assert moved[key] == value
    shifts = np.array(shifts)
    assert shifts.size == 44 and np.all(shifts != 0)
    # the sample spread of 44 draws lies well inside a factor of 2 of sigma
    assert 3.0e-12 < np.std(shifts) < 6.4e-12
    # P and N of one element draw on their own
    assert moved["delay_p_0"] - base["delay_p_0"] != moved["delay_n_0"] - base["delay_n_0"]


def test_fixed_seed_repeats_and_seeds_differ():
    base = params()
    assert rec.spread_delays(base, 4.5e-12, 5) == rec.spread_delays(base, 4.5e-12, 5)
    assert rec.spread_delays(base, 4.5e-12, 5) != rec.spread_delays(base, 4.5e-12, 6)
    assert base["delay_p_3"] == 700e-12


def test_missing_delay_fails():
    base = params()
    del base["delay_n_21"]
    with pytest.raises(fit.FitError):
        rec.spread_delays(base, 4.5e-12, 1)
