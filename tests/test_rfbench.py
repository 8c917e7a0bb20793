import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rfbench  # noqa: E402


def test_emf_peak_of_known_powers():
    assert rfbench.emf_peak(-10) == pytest.approx(0.2, rel=1e-6)
    assert rfbench.emf_peak(5) == pytest.approx(1.1247, rel=1e-4)
    assert rfbench.emf_peak(-3) == pytest.approx(0.4477, rel=1e-3)


def test_drift_of_a_settled_and_a_moving_record():
    t = np.linspace(0, 1e-6, 1001)
    settled = np.full_like(t, 1.05)
    level, change = rfbench.drift(t, settled, 1e-6)
    assert level == pytest.approx(1.05)
    assert change == pytest.approx(0, abs=1e-12)

    # 20 mV/us ramp: the two 0.1 us windows differ by 2 mV, in either direction
    for sign in (1, -1):
        ramp = 1.0 + sign * 0.02e6 * t
        level, change = rfbench.drift(t, ramp, 1e-6)
        assert change == pytest.approx(2e-3, rel=0.02)
        assert level == pytest.approx(1.0 + sign * 0.02e6 * 0.95e-6, rel=1e-3)


def test_drift_needs_two_windows():
    t = np.linspace(0, 0.15e-6, 100)
    with pytest.raises(ValueError):
        rfbench.drift(t, np.ones_like(t), 0.15e-6)


def test_lowest_in_both_orders():
    assert rfbench.lowest({3: (1.07, -16.7), 4: (1.06, -19.7)}, 1) == 4
    assert rfbench.lowest({4: (1.06, -19.7), 3: (1.07, -16.7)}, 1) == 4
    assert rfbench.lowest({4: (1.06, -19.7), 3: (1.07, -16.7)}, 0) == 4
    assert rfbench.lowest({3: (1.07, -16.7), 4: (1.06, -19.7)}, 0) == 4


def test_lowest_of_nothing_fails():
    with pytest.raises(ValueError):
        rfbench.lowest({}, 0)
