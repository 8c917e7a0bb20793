import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import harvest  # noqa: E402


def test_lowest_s11_among_settled_codes():
    results = {1: (1.08, -11.4, True), 2: (1.12, -22.1, True), 3: (1.07, -16.5, True)}
    assert harvest.best_settled(results) == 2


def test_best_in_both_orders():
    forward = {2: (1.12, -22.1, True), 3: (1.07, -16.5, True)}
    backward = {3: (1.07, -16.5, True), 2: (1.12, -22.1, True)}
    assert harvest.best_settled(forward) == 2
    assert harvest.best_settled(backward) == 2


def test_unsettled_code_worse_than_best_is_left_out():
    results = {2: (1.12, -22.1, True), 4: (0.93, -9.7, True), 5: (0.69, -8.0, False)}
    assert harvest.best_settled(results) == 2


def test_unsettled_code_better_than_best_fails():
    results = {2: (1.12, -12.0, True), 3: (1.05, -20.0, False)}
    with pytest.raises(ValueError, match="code 3"):
        harvest.best_settled(results)


def test_unsettled_code_would_win_alone():
    # the best settled code would be 4 at -9.7 dB, while unsettled code 2 reads -22.1 dB
    results = {2: (1.12, -22.1, False), 4: (0.93, -9.7, True)}
    with pytest.raises(ValueError):
        harvest.best_settled(results)


def test_no_settled_code_fails():
    with pytest.raises(ValueError, match="no code"):
        harvest.best_settled({0: (0.7, -5.0, False), 1: (0.8, -6.0, False)})
    with pytest.raises(ValueError):
        harvest.best_settled({})
