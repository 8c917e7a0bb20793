import math
import random
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clamp_step  # noqa: E402
import power_sweep  # noqa: E402
from sacharvest.phase import step_response  # noqa: E402
from settling import settling, window_means  # noqa: E402


# settling

def test_window_means_of_a_ramp_weight_time_not_samples():
    # dense samples in the first half would pull a plain sample mean low
    t = np.concatenate((np.linspace(0, 0.5, 5001), np.linspace(0.51, 1, 50)))
    means = window_means(t, 2 * t, [0.0, 0.5, 1.0])
    assert means == pytest.approx([0.5, 1.5], abs=1e-9)


def test_window_means_refuse_a_short_or_broken_record():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        window_means(t, t, [0.5, 1.2])
    with pytest.raises(ValueError):
        window_means(t, t, [-0.1, 0.5])
    broken = t.copy()
    broken[3] = math.nan
    with pytest.raises(ValueError):
        window_means(t, broken, [0.2, 0.8])
    with pytest.raises(ValueError):
        window_means(t[::-1], t, [0.2, 0.8])
    with pytest.raises(ValueError):
        window_means(t, t[:5], [0.2, 0.8])


def test_settling_gives_the_signed_change_of_an_exponential():
    t = np.linspace(0, 1e-3, 20001)
    tau, window = 0.1e-3, 0.1e-3
    for sign in (1, -1):
        v = 1.0 + sign * 0.1 * (1 - np.exp(-t / tau))
        level, drift = settling(t, v, 1e-3, window)

        def mean(start, stop):
            return 1.0 + sign * 0.1 * (1 - tau * (np.exp(-start / tau) - np.exp(-stop / tau))
                                       / (stop - start))

        assert level == pytest.approx(mean(0.9e-3, 1e-3), abs=1e-7)
        assert drift == pytest.approx(mean(0.9e-3, 1e-3) - mean(0.8e-3, 0.9e-3), abs=1e-7)
        assert math.copysign(1, drift) == sign
        assert abs(drift) == pytest.approx(0.1 * math.exp(-8) * (1 - math.exp(-1)) ** 2, rel=1e-3)


def test_settling_needs_a_positive_window():
    t = np.linspace(0, 1, 11)
    for window in (0, -0.1, math.nan):
        with pytest.raises(ValueError):
            settling(t, t, 1, window)


# power sweep

def staircase_record(steps, levels, taus, start=0.0):
    """VOUT settling exponentially towards each step's level from where the step before left it."""
    t = np.linspace(0, steps[-1][2], 200001)
    v = np.empty_like(t)
    level = start
    for (_, begin, end), target, tau in zip(steps, levels, taus):
        inside = (t >= begin) & (t <= end)
        v[inside] = target + (level - target) * np.exp(-(t[inside] - begin) / tau)
        level = target + (level - target) * math.exp(-(end - begin) / tau)
    return t, v


def test_staircase_is_contiguous_with_a_longer_first_step():
    steps = power_sweep.staircase([-20, -19, -18], first=3e-3, dwell=1e-3)
    assert steps == [(-20, 0.0, 3e-3), (-19, 3e-3, 4e-3), (-18, 4e-3, 5e-3)]
    assert power_sweep.envelope(steps) == "0 -60 1e-06 -20 0.003 -20 0.003001 -19 0.004 -19 0.004001 -18"


def test_step_rows_keep_an_unsettled_step_and_give_known_figures():
    steps = power_sweep.staircase([-12, -11, -10], first=3e-3, dwell=1.5e-3)
    levels = [0.7, 0.9, 1.0]
    # the middle step is too slow to settle
    t, vout = staircase_record(steps, levels, [0.1e-3, 2e-3, 0.1e-3])
    columns = {"vout": vout, "iout": vout / 100e3 + 1e-6, "s11": np.full_like(t, -14.5)}
    rows = power_sweep.step_rows(t, columns, steps)
    assert [row["pav_dbm"] for row in rows] == [-12, -11, -10]
    assert [row["settled"] for row in rows] == [True, False, True]
    assert rows[1]["drift_mv"] > 0.5
    assert rows[2]["vout_v"] == pytest.approx(1.0, abs=1e-4)
    # 1.0 V into 100 kohm from 0.1 mW available
    assert rows[2]["efficiency_pct"] == pytest.approx(10.0, abs=0.01)
    assert rows[2]["iout_ua"] == pytest.approx(11.0, abs=0.01)
    assert rows[0]["s11_db"] == pytest.approx(-14.5)


def test_step_rows_a_falling_step_that_still_moves_is_unsettled():
    steps = power_sweep.staircase([-5, -4], first=3e-3, dwell=1.5e-3)
    t, vout = staircase_record(steps, [1.7, 1.6], [0.1e-3, 2e-3])
    columns = {"vout": vout, "iout": vout / 100e3, "s11": np.zeros_like(t)}
    rows = power_sweep.step_rows(t, columns, steps)
    assert rows[1]["settled"] is False
    assert rows[1]["drift_mv"] < -0.5


def test_step_rows_need_every_column_over_every_step():
    steps = power_sweep.staircase([-12, -11], first=3e-3, dwell=1.5e-3)
    t, vout = staircase_record(steps, [0.7, 0.9], [0.1e-3, 0.1e-3])
    with pytest.raises(KeyError):
        power_sweep.step_rows(t, {"vout": vout, "iout": vout}, steps)
    short = t < 4e-3
    columns = {name: vout[short] for name in ("vout", "iout", "s11")}
    with pytest.raises(ValueError):
        power_sweep.step_rows(t[short], columns, steps)


def test_extrapolation_names_the_inputs_outside_the_grid():
    assert power_sweep.extrapolation(-10, 1.0) == "no"
    assert power_sweep.extrapolation(-14, 0.5) == "power"
    assert power_sweep.extrapolation(3, 1.78) == "vout"
    assert power_sweep.extrapolation(-20, 0.09) == "power and vout"


def rows_of(levels, unsettled=()):
    return [{"pav_dbm": p_dbm, "vout_v": vout, "settled": p_dbm not in unsettled}
            for p_dbm, vout in levels.items()]


def test_least_power_in_any_order():
    levels = {-14: 0.44, -13: 0.55, -12: 0.68, -11: 1.16, -10: 1.35}
    rows = rows_of(levels)
    assert power_sweep.least_power(rows) == -11
    assert power_sweep.least_power(rows[::-1]) == -11
    random.Random(1).shuffle(rows)
    assert power_sweep.least_power(rows) == -11
    assert power_sweep.least_power(rows, level=0.6) == -12


def test_least_power_skips_a_dip_above_it():
    levels = {-13: 0.55, -12: 1.02, -11: 0.98, -10: 1.35}
    assert power_sweep.least_power(rows_of(levels)) == -10


def test_least_power_needs_settled_deciding_steps():
    levels = {-13: 0.55, -12: 0.68, -11: 1.16, -10: 1.35}
    for step in (-12, -11):
        with pytest.raises(ValueError):
            power_sweep.least_power(rows_of(levels, unsettled=(step,)))
    assert power_sweep.least_power(rows_of(levels, unsettled=(-13, -10))) == -11


def test_least_power_fails_when_the_sweep_does_not_bracket_it():
    with pytest.raises(ValueError):
        power_sweep.least_power(rows_of({-12: 0.6, -11: 0.9}))
    with pytest.raises(ValueError):
        power_sweep.least_power(rows_of({-12: 1.1, -11: 1.2}))
    with pytest.raises(ValueError):
        power_sweep.least_power([])


def test_at_power_needs_exactly_one_step():
    rows = rows_of({-11: 1.16, -10: 1.35})
    assert power_sweep.at_power(rows, -10)["vout_v"] == 1.35
    with pytest.raises(ValueError):
        power_sweep.at_power(rows, 5)
    with pytest.raises(ValueError):
        power_sweep.at_power(rows + rows, -10)


def test_sweep_table_round_trip(tmp_path):
    steps = power_sweep.staircase([-1, 0], first=3e-3, dwell=1.5e-3)
    t, vout = staircase_record(steps, [1.765, 1.770], [0.1e-3, 0.1e-3])
    columns = {"vout": vout, "iout": np.full_like(t, 80e-6), "s11": np.full_like(t, -4.4)}
    power_sweep.write_table(tmp_path / "sweep.csv", power_sweep.step_rows(t, columns, steps))
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0] == ",".join(power_sweep.COLUMNS)
    assert lines[2] == "0,1.7700,80.000,3.133,-4.40,yes,0.000,vout"


# clamp step

def test_settled_level_refuses_a_record_moving_either_way():
    t = np.linspace(0, 4e-3, 40001)
    flat = np.full_like(t, 1.789)
    assert clamp_step.settled_level(t, flat, 4e-3, "p5dbm") == pytest.approx(1.789)
    # 1 mV/ms still moves 0.2 mV between windows, inside the 0.5 mV
    assert clamp_step.settled_level(t, flat + 1.0 * t, 4e-3, "p5dbm") == pytest.approx(1.7929, abs=1e-4)
    for sign in (1, -1):
        with pytest.raises(ValueError):
            clamp_step.settled_level(t, flat + sign * 5.0 * t, 4e-3, "p5dbm")


def test_peak_before_ignores_the_step_and_takes_the_highest_either_way():
    t = np.linspace(0, 5e-3, 5001)
    early = 1.78 + 0.03 * np.exp(-((t - 1e-3) / 0.1e-3) ** 2)
    late = 1.78 + 0.03 * np.exp(-((t - 3e-3) / 0.1e-3) ** 2)
    after = 1.78 + 0.3 * (t > 4.2e-3)
    for vout in (early, late):
        assert clamp_step.peak_before(t, vout + after - 1.78, 4e-3) == pytest.approx(1.81, abs=1e-4)
    with pytest.raises(ValueError):
        clamp_step.peak_before(t + 1, early, 4e-3)


def test_decimated_bins_a_ramp():
    t = np.linspace(3e-3, 6e-3, 30001)
    time, means = clamp_step.decimated(t, 1.0 + 1e3 * (t - 4e-3), 4e-3, before=0.1e-3,
                                       after=1e-3, points=11)
    assert len(time) == 11
    assert time[0] == pytest.approx(-0.05e-3)
    assert time[-1] == pytest.approx(0.95e-3)
    assert means == pytest.approx(1.0 + 1e3 * time, abs=1e-9)
    with pytest.raises(ValueError):
        clamp_step.decimated(t, t, 5.5e-3, before=0.1e-3, after=1e-3, points=11)


def test_margin_of_a_known_second_order_step():
    step = 4e-3
    t = np.linspace(3e-3, step + clamp_step.AFTER, 200001)
    after = np.clip(t - step, 0, None)
    for zeta, expected in ((0.42, 45.0), (0.6, 59.2)):
        for amplitude in (-18e-3, 18e-3):
            vout = 1.78 + amplitude * step_response(after, zeta, 2 * math.pi * 20e3)
            result = clamp_step.margin(t, vout, step, "p5dbm")
            assert result["phase_margin_deg"] == pytest.approx(expected, abs=2)
            assert result["v_step"] == pytest.approx(amplitude, rel=0.02)
            assert result["phase_margin_bound"] is False


def test_margin_of_a_flat_or_short_record_fails():
    t = np.linspace(3e-3, 5e-3, 20001)
    with pytest.raises(ValueError):
        clamp_step.margin(t, np.full_like(t, 1.78), 4e-3, "m3dbm")
    with pytest.raises(ValueError):
        clamp_step.margin(t[t < 4.5e-3], np.full(np.count_nonzero(t < 4.5e-3), 1.78), 4e-3, "m3dbm")


def test_response_table_layout(tmp_path):
    clamp_step.write_table(tmp_path / "step.csv", [-1e-6, 2.5e-6],
                           {"p5dbm": [1.78891, 1.7711], "m3dbm": [1.74941, 1.7440]})
    assert (tmp_path / "step.csv").read_text().splitlines() == [
        "time_us,vout_p5dbm_v,vout_m3dbm_v", "-1.00,1.78891,1.74941", "2.50,1.77110,1.74400"]
