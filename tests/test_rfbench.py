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


# measures and their checks

def test_measures_of_a_log():
    log = ("vout_peak           =  1.960533e+00 at=  9.646150e-07\n"
           "stress0 = 1.25\n"
           "Warning: x = not a number\n"
           "bias_start = -4.5e-08\n"
           "stress0 = 1.5\n")
    values = rfbench.measures(log)
    assert values == {"vout_peak": pytest.approx(1.960533), "stress0": 1.5,
                      "bias_start": pytest.approx(-4.5e-8)}


def test_need_refuses_missing_and_nan():
    values = {"vmax": 1.9, "bad": float("nan")}
    assert rfbench.need(values, "vmax", "burst") == 1.9
    for name in ("bad", "absent"):
        with pytest.raises(ValueError):
            rfbench.need(values, name, "burst")


# RF-period means

def period_record(level, ripple, slope=0.0, f0=rfbench.F0, span=1e-6):
    t = np.linspace(0, span, 400001)
    return t, level + slope * t + ripple * np.sin(2 * np.pi * f0 * t)


def test_period_means_remove_the_rf_ripple():
    t, v = period_record(1.5, 0.05)
    means = rfbench.period_means(t, v, 0.2e-6, 1e-6)
    assert len(means) == int(0.8e-6 * rfbench.F0)
    assert np.ptp(means) < 1e-5
    assert rfbench.period_mean(t, v, 0.2e-6, 1e-6) == pytest.approx(1.5, abs=1e-5)


def test_period_means_follow_a_ramp_in_either_direction():
    for sign in (1, -1):
        t, v = period_record(1.5, 0.05, slope=sign * 1e4)
        means = rfbench.period_means(t, v, 0.5e-6, 1e-6)
        # 10 mV/us over the 0.5 us window: first and last period 5 mV apart
        assert (means[-1] - means[0]) == pytest.approx(sign * 5e-3, rel=0.01)


def test_period_means_need_the_record_and_a_period():
    t, v = period_record(1.5, 0.05)
    with pytest.raises(ValueError):
        rfbench.period_means(t, v, 0.5e-6, 1.2e-6)
    with pytest.raises(ValueError):
        rfbench.period_means(t, v, 0.9e-6, 0.9e-6 + 0.5 / rfbench.F0)


def periods(count, points=64):
    return np.linspace(0, count * rfbench.PERIOD, count * points + 1)


def test_slope_of_a_ramp_under_ripple():
    t = periods(400)
    ripple = 0.05 * np.sin(2 * np.pi * rfbench.F0 * t)
    for sign in (1, -1):
        v = 1.0 + sign * 2e3 * t + ripple
        level, gradient = rfbench.slope(t, v, t[-1], 100 * rfbench.PERIOD)
        assert gradient == pytest.approx(sign * 2e3, rel=0.01)
        assert level == pytest.approx(1.0 + sign * 2e3 * (t[-1] - 50 * rfbench.PERIOD), abs=1e-4)


def test_settled_passes_a_flat_record_and_refuses_a_moving_one():
    t = periods(400)
    ripple = 0.05 * np.sin(2 * np.pi * rfbench.F0 * t)
    window = 100 * rfbench.PERIOD
    assert rfbench.settled(t, 1.05 + ripple, t[-1], window, 1e-6, "flat") == pytest.approx(
        1.05, abs=1e-5)

    # 1.5 mV/us with tau 1 us is 1.5 mV to go, and with tau 2 us 3 mV, in either direction
    for sign in (1, -1):
        v = 1.05 + sign * 1.5e3 * t + ripple
        rfbench.settled(t, v, t[-1], window, 1e-6, "slow")
        with pytest.raises(ValueError, match="still moving"):
            rfbench.settled(t, v, t[-1], window, 2e-6, "slow")


def test_settled_refuses_a_bad_record_or_time_constant():
    t = periods(400)
    v = np.full_like(t, 1.0)
    with pytest.raises(ValueError):
        rfbench.settled(t, v, t[-1], 2 * rfbench.PERIOD, 1e-6, "short window")
    with pytest.raises(ValueError):
        rfbench.settled(t, v, t[-1], 100 * rfbench.PERIOD, 0.0, "no tau")
    with pytest.raises(ValueError):
        rfbench.settled(t[:100], v[:100], t[-1], 100 * rfbench.PERIOD, 1e-6, "short record")
    garbled = v.copy()
    garbled[-10] = np.nan
    with pytest.raises(ValueError):
        rfbench.settled(t, garbled, t[-1], 100 * rfbench.PERIOD, 1e-6, "nan")


def test_transient_lines():
    lines = rfbench.transient(2e-6)
    assert f"method={rfbench.METHOD}" in lines
    assert lines.splitlines()[1].split()[-1] == f"{rfbench.MAX_STEP:.4g}"
