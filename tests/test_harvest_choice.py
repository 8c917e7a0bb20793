import sys
from pathlib import Path

import math

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import efficiency  # noqa: E402
import harvest  # noqa: E402
import rfbench  # noqa: E402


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


# Settled level from held runs

def surplus(level, settles=1.3375, gain=-20e-6, bend=-30e-6):
    """Concave surplus of a rectifier into 100 kohm, zero at settles."""
    return gain * (level - settles) + bend * (level - settles) ** 2


def point(level, function=surplus):
    return harvest.Point(level, function(level), -14.0 + level, -15.0 + level)


def test_crossing_of_a_line():
    low, high = harvest.Point(1.25, 2e-6, -14, -14), harvest.Point(1.35, -0.5e-6, -13, -13)
    assert harvest.crossing(low, high) == pytest.approx(1.33)
    assert harvest.crossing(high, low) == pytest.approx(1.33)


def test_operating_point_of_a_known_curve():
    levels = []

    def measure(level):
        levels.append(level)
        return point(level)

    level, points, slope = harvest.operating_point(measure, 1.25)
    assert level == pytest.approx(1.3375, abs=0.5e-3)
    # the chord of a concave surplus reads low
    assert level <= 1.3375
    assert slope == pytest.approx(-20e-6, rel=0.1)
    assert len(levels) <= 4

    # from above as well
    for guess in (1.6, 1.0, 1.34):
        level, _, _ = harvest.operating_point(point, guess)
        assert level == pytest.approx(1.3375, abs=0.5e-3)


def test_operating_point_with_a_steep_and_a_flat_curve():
    for gain in (-80e-6, -5e-6):
        function = lambda level, gain=gain: surplus(level, 1.1, gain, 0.0)
        level, _, _ = harvest.operating_point(lambda level: point(level, function), 1.3)
        assert level == pytest.approx(1.1, abs=0.2e-3)


def test_solved_needs_a_close_bracket():
    far = [point(1.0), point(1.6)]
    assert harvest.solved(far) is None
    close = [point(1.33), point(1.345)]
    level, low, high = harvest.solved(close)
    assert (low.level, high.level) == (1.33, 1.345)
    assert 1.3373 <= level <= 1.3375
    assert harvest.solved([point(1.2), point(1.25)]) is None


def test_surplus_rising_with_vout_fails():
    rising = [harvest.Point(1.2, -1e-6, -14, -14), harvest.Point(1.3, 1e-6, -14, -14)]
    with pytest.raises(ValueError, match="rises"):
        harvest.bracket(rising)


def test_no_level_above_the_floor():
    # a code that delivers less than the load at every level, as one that cycles
    starved = lambda level: -3e-6 - 10e-6 * level
    level, points, _ = harvest.operating_point(lambda level: point(level, starved), 1.3)
    assert level is None
    assert min(each.level for each in points) == pytest.approx(harvest.FLOOR)


def test_operating_point_above_the_ceiling_fails():
    strong = lambda level: 50e-6 - 1e-6 * level
    with pytest.raises(ValueError):
        harvest.operating_point(lambda level: point(level, strong), 1.3)


# Held run reading

def held_record(surplus_a, gamma, drift=0.0, span=0.3e-6):
    t = np.arange(0, span + 1e-12, 1 / (915e6 * 64))
    wave = np.cos(2 * np.pi * 915e6 * t)
    current = surplus_a + drift * t + 3e-6 * np.sin(4 * np.pi * 915e6 * t)
    vout = 1.3 + 0.002 * np.sin(2 * np.pi * 915e6 * t)
    return t, current, wave * (1 + gamma), wave * (1 - gamma) / 50, vout


def test_reading_of_a_known_run():
    for surplus_a, gamma in ((2e-6, 0.1), (-0.5e-6, -0.3)):
        held = harvest.reading(*held_record(surplus_a, gamma), "run")
        assert held.surplus == pytest.approx(surplus_a, rel=1e-2)
        assert held.level == pytest.approx(1.3, abs=1e-4)
        assert held.s11 == pytest.approx(20 * math.log10(abs(gamma)), abs=0.05)


def test_reading_of_a_moving_current_fails():
    # 0.2 uA/us over 0.15 us into 100 kohm is 3 mV still to go
    for sign in (1, -1):
        with pytest.raises(ValueError, match="moving"):
            harvest.reading(*held_record(1e-6, 0.1, sign * 0.2), "run")

    # within the bound, a falling surplus is taken on by its slope over TAU, a rising one not
    falling = harvest.reading(*held_record(1e-6, 0.1, -0.1), "run")
    assert falling.surplus == pytest.approx(1e-6 - 0.1 * 0.25e-6 - 0.1 * harvest.TAU, rel=2e-3)
    rising = harvest.reading(*held_record(1e-6, 0.1, 0.1), "run")
    assert rising.surplus == pytest.approx(1e-6 + 0.1 * 0.25e-6, rel=2e-3)


def test_reading_of_a_short_or_garbled_run_fails():
    t, current, port, into, vout = held_record(1e-6, 0.1, span=0.15e-6)
    with pytest.raises(ValueError):
        harvest.reading(t, current, port, into, vout, "run")
    t, current, port, into, vout = held_record(1e-6, 0.1)
    current[-100] = np.nan
    with pytest.raises(ValueError):
        harvest.reading(t, current, port, into, vout, "run")


def test_estimate_along_the_slope():
    # 2 uA to spare at 1.25 V on -20 uA/V settles 0.1 V higher, and a shortfall lower
    assert harvest.estimate(harvest.Point(1.25, 2e-6, -14, -14), -20e-6) == pytest.approx(1.35)
    assert harvest.estimate(harvest.Point(1.25, -1e-6, -14, -14), -20e-6) == pytest.approx(1.20)


# Efficiency

def test_efficiency_of_a_known_point():
    # 1.0 V into 100 kohm is 10 uW of the 100 uW that -10 dBm makes available
    available = 0.2 ** 2 / 8 / 50
    assert efficiency.efficiency(1.0, 100e3, available) == pytest.approx(10.0)
    assert efficiency.efficiency(1.0, 50e3, available) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        efficiency.efficiency(1.0, 0.0, available)
    assert rfbench.emf_peak(-10) == pytest.approx(0.2, rel=1e-6)


def test_efficiency_first_level():
    assert efficiency.first_level(50e3) == pytest.approx(math.sqrt(efficiency.P_OUT_GUESS * 50e3))
    assert efficiency.first_level(300e3) == efficiency.KNEE
