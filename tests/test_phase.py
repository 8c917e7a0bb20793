import math

import numpy as np
import pytest

from conftest import figures, write_wrdata
from sacharvest.errors import InputError
from sacharvest.phase import BOUND_DEG, measure, phase_margin, step_response

F0 = 915e6
T_STEP = 2e-6


def clamp_step(zeta, step=-31e-3, f_natural=4e6, t_end=3.2e-6, ripple=3e-3, per_period=30, seed=3):
    """VOUT of a second-order loop stepping at T_STEP, with RF ripple and uneven time steps."""
    count = int(t_end * F0 * per_period)
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    t = np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * t_end))
    after = np.clip(t - T_STEP, 0, None)
    v = 1.2 + step * step_response(after, zeta, 2 * math.pi * f_natural) * (t >= T_STEP)
    v += ripple * np.sin(2 * math.pi * F0 * t + 0.3) + ripple / 3 * np.sin(4 * math.pi * F0 * t)
    return t, v


def test_phase_margin_formula():
    assert phase_margin(0.42) == pytest.approx(44.96, abs=0.01)
    assert phase_margin(0.6) == pytest.approx(59.19, abs=0.01)
    assert phase_margin(1.0) == pytest.approx(76.35, abs=0.01)


def test_step_response_is_continuous_at_critical_damping():
    time = np.linspace(0, 2e-6, 50)
    values = [step_response(time, zeta, 2.5e7) for zeta in (1 - 2e-6, 1.0, 1 + 2e-6)]
    assert np.allclose(values[0], values[1], atol=1e-5)
    assert np.allclose(values[2], values[1], atol=1e-5)


@pytest.mark.parametrize("zeta, margin", [(0.42, 45.0), (0.6, 59.2)])
@pytest.mark.parametrize("step", [-31e-3, 31e-3])
def test_underdamped(zeta, margin, step):
    result = measure(*clamp_step(zeta, step), T_STEP, F0, window=1e-6)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=2)
    assert result["damping"] == pytest.approx(zeta, abs=0.02)
    assert result["v_step"] == pytest.approx(step, rel=0.02)
    assert result["phase_margin_bound"] is False
    expected_overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert result["overshoot_pct"] == pytest.approx(expected_overshoot, abs=1)


@pytest.mark.parametrize("zeta", [1.0, 1.5])
def test_no_overshoot_gives_bound(zeta):
    result = measure(*clamp_step(zeta), T_STEP, F0, window=1e-6)
    assert result["phase_margin_deg"] == BOUND_DEG
    assert result["phase_margin_bound"] is True


def test_hidden_overshoot_bound_stays_below_fit():
    # zeta 0.8 overshoots by 1.5 %, under the 2 % floor
    result = measure(*clamp_step(0.8), T_STEP, F0, window=1e-6)
    assert result["phase_margin_bound"] is True
    assert result["phase_margin_deg"] == pytest.approx(phase_margin(0.8), abs=2)
    assert result["phase_margin_deg"] < BOUND_DEG


def test_whole_record_by_default():
    result = measure(*clamp_step(0.42), T_STEP, F0)
    assert result["phase_margin_deg"] == pytest.approx(45.0, abs=2)


def test_sustained_oscillation_fails():
    t, v = clamp_step(0.6)
    v += 10e-3 * np.sin(2 * math.pi * 20e6 * t) * (t >= T_STEP)
    with pytest.raises(InputError, match="second-order"):
        measure(t, v, T_STEP, F0, window=1e-6)


def test_no_step_fails():
    t, v = clamp_step(0.42, step=0.0)
    with pytest.raises(InputError, match="no step"):
        measure(t, v, T_STEP, F0, window=1e-6)


def test_step_outside_record_fails():
    t, v = clamp_step(0.42)
    with pytest.raises(InputError, match="before the step"):
        measure(t, v, 1e-9, F0)
    with pytest.raises(InputError, match="fewer than 20"):
        measure(t, v, t[-1] - 5e-9, F0)


@pytest.mark.parametrize("t_end, message", [(2.01e-6, "fewer than 20"), (2.15e-6, "too short"),
                                            (2.5e-6, "window ends")])
def test_short_record_fails(t_end, message):
    t, v = clamp_step(0.42, t_end=t_end)
    with pytest.raises(InputError, match=message):
        measure(t, v, T_STEP, F0, window=1e-6 if message == "window ends" else None)


def test_bad_settings_fail():
    t, v = clamp_step(0.42)
    with pytest.raises(InputError):
        measure(t, v, T_STEP, -F0)
    with pytest.raises(InputError):
        measure(t, v, T_STEP, F0, window=-1e-6)
    with pytest.raises(InputError):
        measure(t, v[:-1], T_STEP, F0)


# Command line

@pytest.fixture
def step_file(tmp_path):
    t, v = clamp_step(0.42, f_natural=8e6, t_end=2.6e-6, per_period=20)
    return write_wrdata(tmp_path / "vout.txt", t, v)


def test_cli(cli, step_file):
    result = cli("sacharvest.phase", step_file, "--t-step", "2e-6", "--f0", "915e6",
                 "--window", "0.6e-6")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["phase_margin_deg"] == pytest.approx(45.0, abs=2)
    assert values["phase_margin_bound"] == 0
    assert {"damping", "overshoot_pct"} <= set(values)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "no_such_file.txt", "wrdata_interleaved.txt"])
def test_cli_bad_file(cli, cases, name):
    result = cli("sacharvest.phase", cases / name, "--t-step", "2e-6", "--f0", "915e6")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_cli_missing_option(cli, step_file):
    result = cli("sacharvest.phase", step_file, "--f0", "915e6")
    assert result.returncode != 0
    assert "--t-step" in result.stderr
