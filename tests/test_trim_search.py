import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import startup  # noqa: E402
import trim  # noqa: E402
import whole  # noqa: E402


def test_straps_set_the_code_bits():
    lines = trim.straps(5).splitlines()
    assert lines == ["rstrap0 vout trim0 1k", "rstrap1 trim1 0 1k", "rstrap2 vout trim2 1k"]
    assert trim.straps(2).splitlines()[1] == "rstrap1 vout trim1 1k"


def test_delivered_of_a_known_current():
    # 12 uA with a 915 MHz ripple of 8 uA averages to 12 uA over whole periods
    t = np.linspace(0, 1.2e-6, 24001)
    current = 12e-6 + 8e-6 * np.sin(2 * np.pi * 915e6 * t)
    assert trim.delivered(t, current, 1.2e-6, 0.3e-6) == pytest.approx(12e-6, rel=2e-3)
    assert trim.delivered(t, -current, 1.2e-6, 0.3e-6) == pytest.approx(-12e-6, rel=2e-3)


def test_delivered_takes_the_last_window():
    t = np.linspace(0, 1.2e-6, 12001)
    current = np.where(t > 0.9e-6, 5e-6, 20e-6)
    assert trim.delivered(t, current, 1.2e-6, 0.3e-6) == pytest.approx(5e-6, rel=1e-2)


def test_delivered_refuses_a_short_or_broken_record():
    t = np.linspace(0, 0.5e-6, 1000)
    with pytest.raises(ValueError):
        trim.delivered(t, np.ones_like(t), 1.2e-6, 0.3e-6)
    t = np.linspace(0, 1.2e-6, 1000)
    current = np.ones_like(t)
    current[-5] = np.nan
    with pytest.raises(ValueError):
        trim.delivered(t, current, 1.2e-6, 0.3e-6)


def test_best_code_in_both_orders():
    assert trim.best({2: 3e-6, 5: 7e-6, 6: -1e-6}) == 5
    assert trim.best({6: -1e-6, 5: 7e-6, 2: 3e-6}) == 5
    assert trim.best({4: 2e-6, 3: 2e-6}) == 3
    with pytest.raises(ValueError):
        trim.best({})


def climb_on(curve, start=4):
    calls = []

    def measure(code):
        calls.append(code)
        return curve[code]

    currents = trim.climb(measure, start)
    return trim.best(currents), calls


def test_climb_finds_the_peak_in_either_direction():
    # measured currents of the search at ss_cold, tt and ff_hot
    assert climb_on([7.0, 9.05, 9.93, 9.74, 8.64, 6.75, 4.31, 1.82]) == (2, [3, 4, 5, 2, 1])
    assert climb_on([4.88, 7.57, 9.58, 10.62, 10.95, 10.49, 9.41, 7.83]) == (4, [3, 4, 5])
    assert climb_on([2.0, 4.53, 7.24, 9.16, 10.87, 11.56, 11.81, 11.56]) == (6, [3, 4, 5, 6, 7])


def test_climb_stops_at_either_end_of_the_range():
    assert climb_on([8, 7, 6, 5, 4, 3, 2, 1]) == (0, [3, 4, 5, 2, 1, 0])
    assert climb_on([1, 2, 3, 4, 5, 6, 7, 8]) == (7, [3, 4, 5, 6, 7])
    assert climb_on([5, 4, 3, 2, 1, 0, 0, 0], start=0) == (0, [0, 1])


def test_climb_takes_the_lower_code_on_a_tie():
    assert climb_on([1, 2, 3, 5, 5, 4, 3, 2]) == (3, [3, 4, 5, 2])
    assert climb_on([1, 2, 3, 4, 6, 6, 3, 2]) == (4, [3, 4, 5])
    assert climb_on([1, 2, 5, 5, 5, 4, 3, 2]) == (2, [3, 4, 5, 2, 1])


def test_climb_agrees_with_a_full_search_on_one_peak():
    for peak in range(8):
        curve = [10 - abs(code - peak) * (1 + 0.1 * code) for code in range(8)]
        assert climb_on(curve)[0] == trim.best(dict(enumerate(curve)))


def test_trip_time_interpolates_the_first_rise():
    t = np.linspace(0, 10e-6, 1001)
    vout = np.full_like(t, 1.0)
    pgood = np.interp(t, [0, 6e-6, 6.1e-6, 10e-6], [0, 0, 1.0, 1.0])
    assert whole.trip_time(t, vout, pgood) == pytest.approx(6.05e-6, rel=1e-3)


def test_trip_time_ignores_a_fall_and_reports_no_trip():
    t = np.linspace(0, 10e-6, 1001)
    vout = np.full_like(t, 1.0)
    assert whole.trip_time(t, vout, np.zeros_like(t)) is None
    with pytest.raises(ValueError):
        whole.trip_time(t, vout, np.interp(t, [0, 3e-6, 3.1e-6, 10e-6], [1, 1, 0, 0]))


def test_trip_time_refuses_a_ragged_record():
    t = np.linspace(0, 1e-6, 10)
    with pytest.raises(ValueError):
        whole.trip_time(t, np.ones(9), np.zeros(10))
    with pytest.raises(ValueError):
        whole.trip_time(t, np.full(10, np.nan), np.zeros(10))


def test_margin_of_one_level():
    assert startup.margin((4e-6, 0.0), 0.6) == pytest.approx(4e-6 - 6e-6)
    assert startup.margin((4e-6, 0.0), 0.2) == pytest.approx(4e-6 - 2e-6)
    assert startup.margin((-4e-6, 0.0), 0.2) == pytest.approx(-4e-6 - 2e-6)


def test_margin_takes_off_a_slow_fall_only():
    # 0.05 uA/us: a fall loses 0.15 uA over DRIFT_TAU, a rise gains nothing
    assert startup.margin((10e-6, -0.05), 0.5) == pytest.approx(10e-6 - 0.05 * trim.DRIFT_TAU - 5e-6)
    assert startup.margin((10e-6, 0.05), 0.5) == pytest.approx(10e-6 - 5e-6)


def held_record(dwell, slope):
    t = np.linspace(0, dwell, 30001)
    return t, 10e-6 + slope * t + 3e-6 * np.sin(2 * np.pi * 915e6 * t)


def test_settled_run_reruns_a_moving_level_once():
    dwells = []

    def settling(dwell):
        dwells.append(dwell)
        # 1 uA/us is 20 mV across 100 kohm over 0.2 us; 0.01 uA/us passes
        return held_record(dwell, -1.0 if dwell == trim.DWELL else -0.01)

    value, gradient = trim.settled_run(settling, "level")
    assert dwells == [trim.DWELL, 2 * trim.DWELL]
    assert gradient == pytest.approx(-0.01, rel=0.05)
    assert value == pytest.approx(10e-6, rel=1e-3)

    dwells.clear()
    with pytest.raises(ValueError):
        trim.settled_run(lambda dwell: dwells.append(dwell) or held_record(dwell, 1.0), "level")
    assert dwells == [trim.DWELL, 2 * trim.DWELL]


def test_settled_run_refuses_a_short_record():
    with pytest.raises(ValueError):
        trim.settled_run(lambda dwell: held_record(dwell / 4, 0.0), "level")


def test_held_current_of_a_known_level():
    t = np.linspace(0, trim.DWELL, 20001)
    current = 12e-6 + 8e-6 * np.sin(2 * np.pi * 915e6 * t)
    value, gradient = trim.held_current(t, current, "test")
    assert value == pytest.approx(12e-6, rel=2e-3)
    assert abs(gradient) < 1e-3
    current[-3] = np.nan
    with pytest.raises(ValueError):
        trim.held_current(t, current, "test")


def test_low_bound_lowers_a_fall_only():
    assert trim.low_bound(5e-6, -0.02, 3e-6) == pytest.approx(5e-6 - 0.06e-6)
    assert trim.low_bound(5e-6, 0.02, 3e-6) == 5e-6


def test_levels_step_finely_around_the_turn_on():
    steps = np.diff([level for level in startup.LEVELS if 0.6 <= level <= 0.85])
    assert len(steps) and steps.max() <= 0.05 + 1e-9
    assert startup.LEVELS[0] == 0.1 and startup.LEVELS[-1] == 1.0


def test_worst_in_both_orders():
    assert startup.worst({0.1: 3.0, 0.7: -1.0, 1.0: 2.0}) == (0.7, -1.0)
    assert startup.worst({1.0: 2.0, 0.7: -1.0, 0.1: 3.0}) == (0.7, -1.0)
    with pytest.raises(ValueError):
        startup.worst({})


def test_levels_near_the_turn_on_dwell_longer():
    assert startup.dwells(0.6) == startup.dwells(0.75) == startup.TURN_ON_DWELLS
    assert startup.dwells(0.1) == startup.dwells(0.8) == startup.DWELLS
    assert startup.TURN_ON_DWELLS[0] > startup.DWELLS[0]
