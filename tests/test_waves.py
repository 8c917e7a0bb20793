import math

import numpy as np
import pytest
import skrf

from conftest import figures, write_wrdata
from sacharvest import waves
from sacharvest.errors import InputError
from sacharvest.waves import NotPeriodicError, available_power, efficiency, s11

F0 = 915e6
OMEGA = 2 * math.pi * F0


def uneven_time(periods, per_period=100, seed=2):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(periods * per_period))
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * periods / F0))


def source_into(load, t, emf=0.2, growth=0.0):
    """Port voltage and current of a 50 ohm source of peak EMF emf driving a complex load.

    growth is the relative rise of the EMF over the record, to mimic a run still settling.
    """
    load = np.asarray(load, dtype=complex) * np.ones_like(t)
    amplitude = emf * (1 + growth * t / t[-1])
    current = amplitude * np.exp(1j * (OMEGA * t + 0.3)) / (50 + load)
    return (current * load).real, current.real


def test_100_ohm():
    t = uneven_time(45)
    result = s11(t, *source_into(100, t), F0, 20)
    assert round(result["s11_db"], 2) == -9.54
    assert result["gamma_deg"] == pytest.approx(0, abs=0.5)


def test_25_ohm_has_opposite_phase():
    t = uneven_time(45)
    result = s11(t, *source_into(25, t), F0, 20)
    assert round(result["s11_db"], 2) == -9.54
    assert abs(result["gamma_deg"]) == pytest.approx(180, abs=0.5)


def test_matched_load():
    t = uneven_time(45)
    assert s11(t, *source_into(50, t), F0, 20)["s11_db"] < -40


def test_complex_load():
    t = uneven_time(45)
    load = 1 / (1 / 5500 + 1j * OMEGA * 0.1e-12)
    result = s11(t, *source_into(load, t), F0, 20)
    gamma = (load - 50) / (load + 50)
    assert result["gamma"] == pytest.approx(gamma, abs=2e-3)
    assert result["gamma_deg"] < 0


def test_swapped_current_shows():
    t = uneven_time(45)
    v, i = source_into(100, t)
    assert s11(t, v, -i, F0, 20)["s11_db"] == pytest.approx(9.54, abs=0.01)


def test_reverse_current_into_match_fails():
    t = uneven_time(45)
    v, i = source_into(50, t)
    with pytest.raises(InputError, match="incident"):
        s11(t, v, -i, F0, 20)


def test_growing_amplitude_is_not_periodic():
    t = uneven_time(45)
    with pytest.raises(NotPeriodicError, match="not periodic"):
        s11(t, *source_into(100, t, growth=0.1), F0, 20)
    assert s11(t, *source_into(100, t, growth=0.1), F0, 20, tolerance=0.2)["s11_db"] < -9


def test_drifting_load_is_not_periodic():
    t = uneven_time(45)
    load = 100 + 20 * t / t[-1]
    with pytest.raises(NotPeriodicError):
        s11(t, *source_into(load, t), F0, 20)


def test_short_record_fails():
    t = uneven_time(30)
    with pytest.raises(InputError, match="fewer than the 40"):
        s11(t, *source_into(100, t), F0, 20)


def test_network():
    result = waves.network(0.3 - 0.1j, F0)
    assert result.nports == 1
    assert result.f[0] == F0
    assert result.s[0, 0, 0] == 0.3 - 0.1j


def test_efficiency_dc():
    t = uneven_time(25)
    v = np.ones_like(t)
    result = efficiency(t, v, v / 100e3, 100e-6, 20, F0)
    assert result["efficiency_pct"] == pytest.approx(10.0, rel=1e-9)
    assert result["p_out"] == pytest.approx(10e-6, rel=1e-9)


def test_efficiency_ignores_ripple_out_of_phase():
    t = uneven_time(25)
    v = 1 + 0.05 * np.sin(OMEGA * t)
    i = 1e-5 + 1e-6 * np.cos(OMEGA * t)
    assert efficiency(t, v, i, 100e-6, 20, F0)["efficiency_pct"] == pytest.approx(10.0, rel=1e-4)


def test_available_power():
    assert available_power(0.2, 50) == pytest.approx(1e-4)
    with pytest.raises(InputError):
        available_power(0.2, -50)


@pytest.mark.parametrize("p_available", [0.0, -1e-4, math.nan])
def test_bad_available_power_fails(p_available):
    t = uneven_time(25)
    with pytest.raises(InputError):
        efficiency(t, np.ones_like(t), np.ones_like(t), p_available, 20, F0)


# Command line

def test_cli_s11_touchstone(cli, tmp_path):
    t = uneven_time(45)
    path = write_wrdata(tmp_path / "port.txt", t, *source_into(25, t))
    touchstone = tmp_path / "port.s1p"
    result = cli("sacharvest.waves", "s11", path, "--f0", "915e6", "--periods", "20",
                 "--touchstone", touchstone)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"s11_db", "gamma_mag", "gamma_deg"}
    assert values["s11_db"] == pytest.approx(-9.542, abs=0.01)

    written = skrf.Network(str(touchstone))
    assert written.f[0] == pytest.approx(F0)
    assert written.s[0, 0, 0] == pytest.approx(-1 / 3, abs=1e-3)


def test_cli_efficiency(cli, tmp_path):
    t = uneven_time(25)
    path = write_wrdata(tmp_path / "out.txt", t, np.ones_like(t), np.full_like(t, 1e-5))
    result = cli("sacharvest.waves", "efficiency", path, "--f0", "915e6", "--periods", "20",
                 "--vs-peak", "0.2")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["efficiency_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("args", [
    ["s11", "wrdata_garbled.txt", "--f0", "915e6", "--periods", "20"],
    ["s11", "no_such_file.txt", "--f0", "915e6", "--periods", "20"],
    ["efficiency", "wrdata_ragged.txt", "--f0", "915e6", "--periods", "20", "--p-available", "1e-4"],
    ["efficiency", "wrdata_interleaved.txt", "--f0", "915e6", "--periods", "2x",
     "--p-available", "1e-4"],
])
def test_cli_bad_input(cli, cases, args):
    args[1] = cases / args[1]
    result = cli("sacharvest.waves", *args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_cli_not_periodic(cli, tmp_path):
    t = uneven_time(45)
    path = write_wrdata(tmp_path / "port.txt", t, *source_into(100, t, growth=0.1))
    result = cli("sacharvest.waves", "s11", path, "--f0", "915e6", "--periods", "20")
    assert result.returncode != 0
    assert "not periodic" in result.stderr
