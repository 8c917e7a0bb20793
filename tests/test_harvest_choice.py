import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import harvest  # noqa: E402


def test_lowest_s11_among_settled_codes():
    results = {1: (1.08, -11.4, True, 1.08), 2: (1.12, -22.1, True, 1.12),
               3: (1.07, -16.5, True, 1.07)}
    assert harvest.best_settled(results) == 2


def test_best_in_both_orders():
    forward = {2: (1.12, -22.1, True, 1.12), 3: (1.07, -16.5, True, 1.07)}
    backward = {3: (1.07, -16.5, True, 1.07), 2: (1.12, -22.1, True, 1.12)}
    assert harvest.best_settled(forward) == 2
    assert harvest.best_settled(backward) == 2


def test_cycling_code_below_best_is_left_out():
    results = {2: (1.12, -22.1, True, 1.12), 4: (0.93, -9.7, True, 0.93),
               5: (0.69, None, False, 0.88)}
    assert harvest.best_settled(results) == 2


def test_unsettled_code_reaching_best_level_fails():
    results = {2: (1.05, -12.0, True, 1.05), 3: (1.10, None, False, 1.15)}
    with pytest.raises(ValueError, match="code 3"):
        harvest.best_settled(results)


def test_level_of_chosen_code_not_of_highest():
    # code 1 settles highest but code 2 has the lower S11, so the bar is code 2's 1.00 V
    results = {1: (1.20, -11.0, True, 1.20), 2: (1.00, -20.0, True, 1.00),
               5: (0.90, None, False, 1.05)}
    with pytest.raises(ValueError):
        harvest.best_settled(results)


def test_no_settled_code_fails():
    with pytest.raises(ValueError, match="no code"):
        harvest.best_settled({0: (0.7, None, False, 0.8), 1: (0.8, None, False, 0.9)})
    with pytest.raises(ValueError):
        harvest.best_settled({})
