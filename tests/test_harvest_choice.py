import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import harvest  # noqa: E402


def test_lowest_s11_among_settled_codes():
    results = {1: (1.08, -11.4, True, 1.08, -11.4), 2: (1.12, -22.1, True, 1.12, -22.1),
               3: (1.07, -16.5, True, 1.07, -16.5)}
    assert harvest.best_settled(results) == 2


def test_best_in_both_orders():
    forward = {2: (1.12, -22.1, True, 1.12, -22.1), 3: (1.07, -16.5, True, 1.07, -16.5)}
    backward = {3: (1.07, -16.5, True, 1.07, -16.5), 2: (1.12, -22.1, True, 1.12, -22.1)}
    assert harvest.best_settled(forward) == 2
    assert harvest.best_settled(backward) == 2


def test_cycling_code_below_best_is_left_out():
    results = {2: (1.12, -22.1, True, 1.12, -22.1), 4: (0.93, -9.7, True, 0.93, -9.7),
               5: (0.69, None, False, 0.88, -12.5)}
    assert harvest.best_settled(results) == 2


def test_unsettled_code_reaching_best_level_fails():
    results = {2: (1.05, -12.0, True, 1.05, -12.0), 3: (1.10, None, False, 1.15, -10.0)}
    with pytest.raises(ValueError, match="code 3"):
        harvest.best_settled(results)


def test_level_of_chosen_code_not_of_highest():
    # code 1 settles highest but code 2 has the lower S11, so the bar is code 2's 1.00 V
    results = {1: (1.20, -11.0, True, 1.20, -11.0), 2: (1.00, -20.0, True, 1.00, -20.0),
               5: (0.90, None, False, 1.05, -15.0)}
    with pytest.raises(ValueError):
        harvest.best_settled(results)


def test_no_settled_code_fails():
    with pytest.raises(ValueError, match="no code"):
        harvest.best_settled({0: (0.7, None, False, 0.8, -5.0), 1: (0.8, None, False, 0.9, -6.0)})
    with pytest.raises(ValueError):
        harvest.best_settled({})


def test_slow_code_with_better_s11_fails():
    # code 5 is still moving but a late window already reads a lower S11 than code 4
    results = {4: (0.975, -19.4, True, 0.975, -19.4), 5: (0.96, None, False, 0.970, -22.0)}
    with pytest.raises(ValueError, match="code 5"):
        harvest.best_settled(results)


def reflected(gammas):
    """Port voltage and current of a 915 MHz wave whose reflection steps through gammas."""
    t = np.arange(0, harvest.DWELL, 1 / (915e6 * 64))
    wave = np.cos(2 * np.pi * 915e6 * t)
    gamma = np.where(t < harvest.DWELL - 0.5e-6, gammas[0], gammas[1])
    return t, wave * (1 + gamma), wave * (1 - gamma) / 50


def test_least_s11_in_both_orders():
    for gammas in ((0.5, 0.1), (0.1, 0.5), (-0.5, -0.1)):
        t, v, i = reflected(gammas)
        assert harvest.least_s11(t, v, i) == pytest.approx(-20.0, abs=0.3)


def test_least_s11_of_a_short_record_fails():
    t, v, i = reflected((0.5, 0.1))
    kept = t > harvest.DWELL - 0.01e-6
    with pytest.raises(ValueError):
        harvest.least_s11(t[kept], v[kept], i[kept])
