import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clamp  # noqa: E402


def test_worst_of_takes_each_group_from_its_own_run():
    empty = {"device": (1.906, "xd8 gs (empty store)"), "body": (1.2, "xd1 sb (empty store)")}
    burst = {"device": (1.983, "xs2 dg (1.0 V)"), "body": (1.1, "xd1 sb (1.0 V)")}
    for order in ((empty, burst), (burst, empty)):
        merged = clamp.worst_of(dict(enumerate(order)))
        assert merged["device"] == (1.983, "xs2 dg (1.0 V)")
        assert merged["body"] == (1.2, "xd1 sb (empty store)")


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        clamp.worst_of({})


def test_worst_stress_reads_every_pair():
    pairs = {("rf", "0"): ("device", "rf to vss"), ("a", "b"): ("device", "xd1 gd"),
             ("a", "0"): ("body", "xd1 sb")}
    values = {"stress0": 1.5, "stress1": 1.7, "stress2": 0.9}
    worst = clamp.worst_stress(values, pairs, "1.2 V")
    assert worst == {"device": (1.7, "xd1 gd (1.2 V)"), "body": (0.9, "xd1 sb (1.2 V)")}
    del values["stress2"]
    with pytest.raises(ValueError):
        clamp.worst_stress(values, pairs, "1.2 V")


def test_burst_peak_is_the_maximum_of_a_settled_run():
    t = np.linspace(0, 1.3e-6, 130001)
    rise = 1.0 + 0.9 * np.clip((t - 0.1e-6) / 0.8e-6, 0, 1)
    overshoot = rise + 0.05 * np.exp(-((t - 0.9e-6) / 50e-9) ** 2)
    assert clamp.burst_peak(t, overshoot, 1.3e-6, "1.0 V") == pytest.approx(1.95, abs=1e-3)
    creeping = rise + 2e3 * t
    assert clamp.burst_peak(t, creeping, 1.3e-6, "1.0 V") == pytest.approx(1.9026, abs=1e-3)


def test_burst_peak_refuses_a_run_still_moving_either_way():
    t = np.linspace(0, 1.3e-6, 130001)
    for sign in (1, -1):
        moving = 1.8 + sign * 2e4 * t
        with pytest.raises(ValueError):
            clamp.burst_peak(t, moving, 1.3e-6, "1.0 V")


def test_check_bias_needs_a_running_settled_core():
    clamp.check_bias({"bias_start": 45e-9, "bias_rf_on": 45.3e-9}, "1.0 V")
    for values in ({"bias_start": 1e-12, "bias_rf_on": 1e-12},
                   {"bias_start": 30e-9, "bias_rf_on": 45e-9},
                   {"bias_start": 45e-9}):
        with pytest.raises(ValueError):
            clamp.check_bias(values, "1.0 V")
