import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rfbench  # noqa: E402
import ripple  # noqa: E402


def record(saw_mv, f_saw=1 / 0.28e-6, slope=0.0):
    t = np.linspace(0, 1e-6, 400001)
    saw = saw_mv * 1e-3 * (np.mod(t * f_saw, 1) - 0.5)
    return t, 1.6 + slope * t + saw + 0.03 * np.sin(2 * np.pi * rfbench.F0 * t)


def test_ripple_of_a_saw_tooth_under_the_rf():
    # 210 mV saw-tooth at 0.28 us, as in the light-load relaxation; each RF period's
    # mean loses at most 210 mV / 306 of a period from the tooth's edges
    t, v = record(210)
    swing, level = ripple.ripple(t, v, 0, 1e-6, moving=0.1)
    assert swing == pytest.approx(0.21, rel=0.02)
    assert level == pytest.approx(1.6, abs=0.01)


def test_ripple_of_a_settled_record_is_near_zero():
    t, v = record(0)
    swing, level = ripple.ripple(t, v, 0, 1e-6)
    assert swing < 1e-4
    assert level == pytest.approx(1.6, abs=1e-4)


def test_ripple_refuses_a_record_still_moving_either_way():
    for sign in (1, -1):
        t, v = record(0, slope=sign * 5e3)
        with pytest.raises(ValueError):
            ripple.ripple(t, v, 0, 1e-6)


def test_worst_in_both_orders():
    assert ripple.worst({300e3: (0.004, 1.5), 1e6: (0.002, 1.8)}) == 300e3
    assert ripple.worst({1e6: (0.002, 1.8), 300e3: (0.004, 1.5)}) == 300e3
    assert ripple.worst({1e6: (0.006, 1.8), 300e3: (0.004, 1.5)}) == 1e6
    with pytest.raises(ValueError):
        ripple.worst({})


def test_measure_needs_a_settled_window():
    t, v = record(0)
    swing, level = ripple.measure(t, v, "run")
    assert swing < 1e-4
    assert level == pytest.approx(1.6, abs=1e-4)

    # 6 mV/us over the 0.4 us time constant is 2.4 mV still to go, in either direction
    for sign in (1, -1):
        t, v = record(0, slope=sign * 6e3)
        with pytest.raises(ValueError, match="moving"):
            ripple.measure(t, v, "run")
