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


def test_check_bias_needs_a_running_settled_core():
    clamp.check_bias({"bias_start": 45e-9, "bias_rf_on": 45.3e-9}, "1.0 V")
    for values in ({"bias_start": 1e-12, "bias_rf_on": 1e-12},
                   {"bias_start": 30e-9, "bias_rf_on": 45e-9},
                   {"bias_start": 45e-9}):
        with pytest.raises(ValueError):
            clamp.check_bias(values, "1.0 V")


def test_worst_code_in_both_orders():
    peaks = {0: 1.7912, 3: 1.8127, 5: 1.8031, 7: 1.7954}
    assert clamp.worst_code(peaks) == 3
    assert clamp.worst_code(dict(reversed(list(peaks.items())))) == 3
    stress = {4: 1.808, 1: 1.52, 6: 1.843}
    assert clamp.worst_code(stress) == 6
    assert clamp.worst_code(dict(sorted(stress.items(), reverse=True))) == 6
    assert clamp.worst_code({5: 1.8, 2: 1.8}) == 2
    with pytest.raises(ValueError):
        clamp.worst_code({})


def test_straps_follow_the_code():
    assert clamp.straps(0) == {"trim0": "0", "trim1": "0", "trim2": "0"}
    assert clamp.straps(5) == {"trim0": "vout", "trim1": "0", "trim2": "vout"}
    assert clamp.straps(2)["trim1"] == "vout"
    for code in (-1, 8):
        with pytest.raises(ValueError):
            clamp.straps(code)


def toy_cells():
    # a driver pfet between the unit's gate and its strap, and a unit switch on rf
    return {
        "sacharvest": (["rf", "vout", "vss", "vref", "trim0", "trim1", "trim2", "pgood"],
                       [("xbank", ["rf", "trim0", "trim1", "trim2", "vss"], "trim_bank")]),
        "trim_bank": (["rf", "trim0", "trim1", "trim2", "vss"],
                      [("x50", ["gate2", "enable_bar", "trim2", "trim2"],
                        "sky130_fd_pr__pfet_01v8_lvt"),
                       ("x16", ["vss", "gate2", "node2", "vss"], "sky130_fd_pr__nfet_01v8_lvt")]),
    }


def test_stress_pairs_use_the_straps_of_the_deck():
    # a pair read against vout while the deck ties the strap to vss would count VOUT
    # as a device voltage
    for code, strap in ((0, "0"), (3, "0"), (4, "vout"), (7, "vout")):
        devices = dict(clamp.stressed_devices(toy_cells(), code))
        assert devices["xsac.xbank.x50"]["s"] == strap
        pairs = clamp.stress_pairs(list(devices.items()))
        assert tuple(sorted(("xsac.xbank.gate2", strap))) in pairs
        tie = clamp.straps(code)
        assert f"vref {tie['trim0']} {tie['trim1']} {tie['trim2']} pgood" in \
            clamp.deck("t", "* head", clamp.SCREEN, code, "r.txt")


def test_peak_of_a_run_past_its_peak():
    t = np.linspace(0, 1.8e-6, 180001)
    catch = 1.79 + 0.01 * np.exp(-((t - 1.3e-6) / 50e-9) ** 2) - 4e3 * np.clip(t - 1.3e-6, 0, None)
    assert clamp.peak_of(t, catch, 1.8e-6, "empty") == pytest.approx(1.80, abs=1e-4)
    rising = 1.7 + 2e4 * t
    with pytest.raises(ValueError):
        clamp.peak_of(t, rising, 1.8e-6, "empty")


def test_droop_of_a_known_shunt_charge():
    t = np.linspace(0, 1.8e-6, 180001)
    # 0.2 mA for 50 ns after RF removal at 1.5 us: 10 pC, 100 mV on 100 pF
    shunt = np.where(t < 1.5e-6, 0.12e-3, np.where(t < 1.55e-6, 0.2e-3, 0.0))
    assert clamp.droop(t, shunt, 1.5e-6, 1.8e-6, "+5 dBm") == pytest.approx(100, rel=1e-2)
    still_on = np.where(t < 1.5e-6, 0.12e-3, 0.2e-3 * np.exp(-(t - 1.5e-6) / 0.3e-6))
    with pytest.raises(ValueError):
        clamp.droop(t, still_on, 1.5e-6, 1.8e-6, "+5 dBm")


def test_code_of_a_run_label():
    assert clamp.code_of("xsac.xrect.x9 dg (screen code 5)") == 5
    assert clamp.code_of("1.0 V, code 0") == 0
    with pytest.raises(ValueError):
        clamp.code_of("xsac.xrect.x9 dg (empty store)")


def test_phase_margin_of_a_known_step():
    from sacharvest import phase
    plan = dict(clamp.STRONG)
    t = np.linspace(0, plan["end"], 200001)
    after = np.clip(t - plan["step"], 0, None)
    response = phase.step_response(after, 0.42, 2 * np.pi * 20e6)
    v = 1.79 - 0.01 * np.where(t > plan["step"], response, 0.0)
    v += 3e-3 * np.sin(2 * np.pi * 915e6 * t)
    margin, bound = clamp.phase_margin(t, v, plan, "+5 dBm")
    assert margin == pytest.approx(phase.phase_margin(0.42), abs=2)
    assert not bound
    with pytest.raises(ValueError):
        clamp.phase_margin(t, np.full_like(t, 1.79), plan, "+5 dBm")
