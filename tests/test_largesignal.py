import io
import math

import numpy as np
import pytest

from conftest import figures, write_wrdata
from sacharvest import largesignal
from sacharvest.errors import InputError
from sacharvest.largesignal import parallel_rc

F0 = 915e6
OMEGA = 2 * math.pi * F0
R, C = 5500.0, 0.1e-12


def uneven_time(periods, per_period=100, seed=1):
    """Time points with ngspice-like uneven steps."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(periods * per_period))
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * periods / F0))


def drive(t, harmonic=0.3):
    """Sine plus a third harmonic across R parallel C; returns v and the current into it."""
    v = np.sin(OMEGA * t + 0.2) + harmonic * np.sin(3 * OMEGA * t + 0.4)
    dv = OMEGA * np.cos(OMEGA * t + 0.2) + 3 * OMEGA * harmonic * np.cos(3 * OMEGA * t + 0.4)
    return v, v / R + C * dv


def test_parallel_rc_with_harmonic():
    t = uneven_time(12)
    v, i = drive(t)
    result = parallel_rc(t, v, i, F0, 10)
    assert result["r_parallel"] == pytest.approx(R, rel=2e-3, abs=0)
    assert result["c_parallel"] == pytest.approx(C, rel=2e-3, abs=0)
    assert result["v_peak"] == pytest.approx(1.0, rel=2e-3, abs=0)
    assert result["p_in"] == pytest.approx((0.5 + 0.3 ** 2 / 2) / R, rel=2e-3)

    plain = parallel_rc(t, *drive(t, harmonic=0.0), F0, 10)
    assert result["r_parallel"] == pytest.approx(plain["r_parallel"], rel=1e-3, abs=0)
    assert result["c_parallel"] == pytest.approx(plain["c_parallel"], rel=1e-3, abs=0)


def test_swapped_current_shows():
    t = uneven_time(12)
    v, i = drive(t)
    result = parallel_rc(t, v, -i, F0, 10)
    assert result["r_parallel"] == pytest.approx(-R, rel=2e-3, abs=0)
    assert result["c_parallel"] == pytest.approx(-C, rel=2e-3, abs=0)
    assert result["p_in"] < 0


def test_double_current_halves_r():
    t = uneven_time(12)
    v, i = drive(t)
    result = parallel_rc(t, v, 2 * i, F0, 10)
    assert result["r_parallel"] == pytest.approx(R / 2, rel=2e-3, abs=0)
    assert result["c_parallel"] == pytest.approx(2 * C, rel=2e-3, abs=0)


def test_part_period_record():
    # A DC current would leak into the fundamental and the power over part of a period.
    t = uneven_time(12.37)
    v, i = drive(t)
    result = parallel_rc(t, v, i + 2e-4, F0, 10)
    assert result["r_parallel"] == pytest.approx(R, rel=2e-3, abs=0)
    assert result["c_parallel"] == pytest.approx(C, rel=2e-3, abs=0)
    assert result["p_in"] == pytest.approx((0.5 + 0.3 ** 2 / 2) / R, rel=2e-3)


def test_earlier_periods_are_ignored():
    t = uneven_time(15)
    v, i = drive(t)
    start = t < 5 / F0
    i[start] *= 3
    result = parallel_rc(t, v, i, F0, 10)
    assert result["r_parallel"] == pytest.approx(R, rel=2e-3, abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda t, v, i: (t, v, i[:-1]), "points"),
    (lambda t, v, i: (t, np.where(t > 1e-9, np.nan, v), i), "NaN"),
    (lambda t, v, i: (t[::-1], v, i), "does not increase"),
    (lambda t, v, i: (t, 0 * v, i), "no component"),
    (lambda t, v, i: (t[t < 8 / F0], v[t < 8 / F0], i[t < 8 / F0]), "fewer than"),
])
def test_bad_record_fails(change, message):
    t = uneven_time(12)
    v, i = drive(t)
    with pytest.raises(InputError, match=message):
        parallel_rc(*change(t, v, i), F0, 10)


@pytest.mark.parametrize("f0, periods", [(0.0, 10), (-F0, 10), (F0, 0), (F0, 2.5)])
def test_bad_settings_fail(f0, periods):
    t = uneven_time(12)
    with pytest.raises(InputError):
        parallel_rc(t, *drive(t), f0, periods)


def test_table():
    stream = io.StringIO()
    rows = [(-10.0, {"r_parallel": 5500.0, "c_parallel": 1e-13, "v_peak": 0.9, "p_in": 1e-4}),
            (5.0, {"r_parallel": 800.0, "c_parallel": 2e-13, "v_peak": 2.1, "p_in": 3e-3})]
    largesignal.table(rows, stream)
    lines = stream.getvalue().splitlines()
    assert lines[0].split() == ["p_dbm", "r_parallel", "c_parallel", "v_peak", "p_in"]
    assert [float(x) for x in lines[2].split()] == [5.0, 800.0, 2e-13, 2.1, 3e-3]


# Command line

@pytest.fixture
def run_file(tmp_path):
    t = uneven_time(12)
    return write_wrdata(tmp_path / "rf.txt", t, *drive(t))


def test_cli(cli, run_file):
    result = cli("sacharvest.largesignal", run_file, "--f0", "915e6", "--periods", "10")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["r_parallel"] == pytest.approx(R, rel=2e-3, abs=0)
    assert values["c_parallel"] == pytest.approx(C, rel=2e-3, abs=0)
    assert set(values) == {"r_parallel", "c_parallel", "v_peak", "p_in"}

    negated = cli("sacharvest.largesignal", run_file, "--f0", "915e6", "--periods", "10",
                  "--negate-current")
    assert figures(negated.stdout)["r_parallel"] == pytest.approx(-R, rel=2e-3, abs=0)


def test_cli_table(cli, run_file, tmp_path):
    output = tmp_path / "table.txt"
    result = cli("sacharvest.largesignal", "table", "--f0", "915e6", "--periods", "10",
                 "--run", "-10", run_file, "--run", "5", run_file, "--output", output)
    assert result.returncode == 0, result.stderr
    rows = output.read_text().splitlines()[1:]
    assert [float(row.split()[0]) for row in rows] == [-10.0, 5.0]
    assert float(rows[0].split()[1]) == pytest.approx(R, rel=2e-3, abs=0)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "no_such_file.txt", "wrdata_empty.txt"])
def test_cli_bad_file(cli, cases, name):
    result = cli("sacharvest.largesignal", cases / name, "--f0", "915e6", "--periods", "10")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1


def test_cli_too_few_periods(cli, cases):
    result = cli("sacharvest.largesignal", cases / "wrdata_interleaved.txt", "--f0", "915e6",
                 "--periods", "10")
    assert result.returncode != 0
    assert "fewer than" in result.stderr
