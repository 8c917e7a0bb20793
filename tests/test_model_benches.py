import math
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_wrdata
from sacharvest import frontend
from test_frontend import KNOWN

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import coldstart  # noqa: E402
import modelfit  # noqa: E402

OMEGA = 2 * math.pi * 915e6


# Cold start trip

def ramp(count=1001, top=1.5):
    """10 ms ramp of VOUT to top, and a mask that is true from sample 600 on."""
    t = np.linspace(0, 10e-3, count)
    return t, top * t / t[-1], np.arange(count) >= 600


def test_trip_of_a_known_edge():
    t, vout, late = ramp()
    pgood = np.where(late, vout, 0.0)
    assert coldstart.trip(t, vout, pgood) == 600

    # the first rise counts, not a later one
    pgood = np.where(late & ((t < 7e-3) | (t > 8e-3)), vout, 0.0)
    assert coldstart.trip(t, vout, pgood) == 600


def test_trip_is_at_half_of_vout():
    t, vout, late = ramp()
    assert coldstart.trip(t, vout, np.where(late, 0.55 * vout, 0.45 * vout)) == 600
    with pytest.raises(ValueError):
        coldstart.trip(t, vout, 0.45 * vout)


def test_trip_ignores_pgood_that_rides_a_low_vout():
    # below 0.5 V the comparator output follows VOUT and means nothing
    t, vout, late = ramp()
    riding = vout < 0.5
    assert coldstart.trip(t, vout, np.where(riding | late, vout, 0.0)) == 600
    with pytest.raises(ValueError):
        coldstart.trip(t, vout, np.where(riding, vout, 0.0))


def test_trip_without_a_rise():
    t, vout, _ = ramp()
    with pytest.raises(ValueError):
        coldstart.trip(t, vout, np.zeros_like(t))


# Block run measures

def block_record(path, delivered, peak, resistance, capacitance, start=0.12e-6,
                 stop=modelfit.STOP):
    """Forced-VOUT current with a 2f0 ripple, rf voltage and the current into R parallel C."""
    t = np.arange(start, stop + 1e-15, 5e-12)
    current = delivered + 0.5 * abs(delivered) * np.sin(2 * OMEGA * t)
    phase = OMEGA * t + 0.3
    voltage = peak * np.cos(phase)
    into = peak * (np.cos(phase) / resistance - OMEGA * capacitance * np.sin(phase))
    return write_wrdata(path, t, current, voltage, into)


def test_measure_of_a_known_block_run(tmp_path):
    path = block_record(tmp_path / "run.txt", 14.6e-6, 0.795, 3786.0, 330e-15)
    delivered, peak, resistance, capacitance = modelfit.measure(path, modelfit.STOP)
    assert delivered == pytest.approx(14.6e-6, rel=1e-3, abs=0)
    assert peak == pytest.approx(0.795, rel=1e-3, abs=0)
    assert resistance == pytest.approx(3786.0, rel=2e-3, abs=0)
    assert capacitance == pytest.approx(330e-15, rel=2e-3, abs=0)


def test_measure_keeps_the_signs(tmp_path):
    # a block that draws from VOUT, and an rf current taken the wrong way round
    path = block_record(tmp_path / "run.txt", -2e-6, 0.5, 8000.0, 250e-15)
    delivered, _, resistance, capacitance = modelfit.measure(path, modelfit.STOP)
    assert delivered == pytest.approx(-2e-6, rel=1e-3, abs=0)
    assert resistance == pytest.approx(8000.0, rel=2e-3, abs=0)
    assert capacitance == pytest.approx(250e-15, rel=2e-3, abs=0)

    # negative R and C give the negated rf current
    path = block_record(tmp_path / "flipped.txt", 14.6e-6, 0.795, -3786.0, -330e-15)
    _, _, resistance, capacitance = modelfit.measure(path, modelfit.STOP)
    assert resistance < 0
    assert capacitance < 0


def test_measure_rejects_a_short_record(tmp_path):
    # 10 ns is less than the 20 periods measured
    path = block_record(tmp_path / "short.txt", 14.6e-6, 0.795, 3786.0, 330e-15, start=0.15e-6)
    with pytest.raises(ValueError):
        modelfit.measure(path, modelfit.STOP)

    # a run that stopped early
    path = block_record(tmp_path / "early.txt", 14.6e-6, 0.795, 3786.0, 330e-15,
                        stop=0.14e-6)
    with pytest.raises(ValueError):
        modelfit.measure(path, modelfit.STOP)


def test_measure_rejects_a_garbled_record(tmp_path):
    path = block_record(tmp_path / "run.txt", 14.6e-6, 0.795, 3786.0, 330e-15)
    lines = path.read_text().splitlines()
    lines[-40] = lines[-40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        modelfit.measure(path, modelfit.STOP)

    with pytest.raises(ValueError):
        modelfit.measure(tmp_path / "missing.txt", modelfit.STOP)


# Fit errors

def test_fit_errors_of_known_runs():
    runs = np.array([[-10, 1.0, 0.0], [-7, 0.8, 0.0], [-30, 1.7, 0.0]])
    for run in runs:
        run[2] = frontend.solve(KNOWN, run[0], run[1], -40)["iout"]
    runs[0, 2] *= 1.1
    runs[1, 2] *= 0.8

    # a run below 1 uA is judged against 1 uA
    runs[2, 2] = 0.5e-6
    predicted = frontend.solve(KNOWN, -30, 1.7, -40)["iout"]
    errors = modelfit.fit_errors(KNOWN, runs, -40)
    assert errors[0] == pytest.approx(100 * (1 / 1.1 - 1), rel=1e-6, abs=0)
    assert errors[1] == pytest.approx(25.0, rel=1e-6, abs=0)
    assert errors[2] == pytest.approx(100 * (predicted - 0.5e-6) / 1e-6, rel=1e-6, abs=0)


def test_check_run_must_have_settled(tmp_path):
    # a current still falling by 2 uA/us reads 10 mV across 100 kohm over 50 ns
    t = np.arange(0.05e-6, modelfit.CHECK_STOP + 1e-15, 5e-12)
    phase = OMEGA * t
    voltage = 0.75 * np.cos(phase)
    into = 0.75 * np.cos(phase) / 3300.0
    for drift in (2e-6 / 1e-6, -2e-6 / 1e-6):
        current = 16e-6 + drift * (t - t[0]) + 8e-6 * np.sin(2 * phase)
        path = write_wrdata(tmp_path / "moving.txt", t, current, voltage, into)
        assert modelfit.measure(path, modelfit.CHECK_STOP)[0] == pytest.approx(
            16e-6 + drift * (modelfit.CHECK_STOP - t[0]), rel=0.01)
        with pytest.raises(ValueError, match="moving"):
            modelfit.measure(path, modelfit.CHECK_STOP, settled=True)

    current = 16e-6 + 8e-6 * np.sin(2 * phase)
    path = write_wrdata(tmp_path / "settled.txt", t, current, voltage, into)
    assert modelfit.measure(path, modelfit.CHECK_STOP, settled=True)[0] == pytest.approx(
        16e-6, rel=1e-3)
