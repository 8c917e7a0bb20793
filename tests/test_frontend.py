import math
import re

import numpy as np
import pytest

from conftest import ROOT
from sacharvest import frontend
from sacharvest.errors import InputError

OMEGA = 2 * math.pi * 915e6
TEMP = -40

# a set close to what the fit gives at ss_cold
BANK = {"gbank": 7e-8, "cbank": 77.5e-15, "cswitched": 51.5e-15, "vswitch": 0.7225,
        "vsnap": 0.00125, "rvolt": 140.0, "vgate": 0.5}
RECTIFIER = {"ispec": 3.07e-7, "von": 0.119, "n": 2.54, "m": 4.19, "alpha": 0.658,
             "g0": 11e-6, "gv": -2.28e-6, "kg": 12.6, "c0": 195e-15, "cv": -9.5e-15, "kc": 0.99e-9}
KNOWN = {**frontend.NETWORK, **BANK, **RECTIFIER}

# fit grid as in benches/modelfit.py, with the check point left out
POWERS = [-13, -11, -7, 5]
LEVELS = [0.3, 0.8, 1.2, 1.7]
CHECK = (-10, 1.0)

SWEEP = np.round(np.arange(0, 1.955, 0.005), 3)


def block_runs(p=KNOWN, temp=TEMP):
    powers, levels = (grid.ravel() for grid in np.meshgrid(POWERS, LEVELS, indexing="ij"))
    point = frontend.solve_many(p, powers, levels, temp)
    return np.column_stack([powers, levels, point["iout"], point["peak"], point["rp"],
                            point["cp"]])


def worst_error(parameters, runs, temp=TEMP):
    point = frontend.solve_many(parameters, runs[:, 0], runs[:, 1], temp)
    return np.max(np.abs(point["iout"] - runs[:, 2]) / np.maximum(np.abs(runs[:, 2]), 1e-6))


@pytest.fixture(scope="module")
def runs():
    return block_runs()


@pytest.fixture(scope="module")
def reference():
    return frontend.solve(KNOWN, *CHECK, TEMP)


# Operating points

def test_solve_and_solve_many_agree():
    powers = np.array([-13, -10, -7, 5, -20])
    levels = np.array([0.3, 1.0, 0.72, 1.7, 0.1])
    many = frontend.solve_many(KNOWN, powers, levels, TEMP)
    for index, (p_dbm, level) in enumerate(zip(powers, levels)):
        one = frontend.solve(KNOWN, p_dbm, level, TEMP)
        for key, value in one.items():
            assert value == pytest.approx(many[key][index], rel=1e-9, abs=0), key


def test_solve_many_broadcasts_one_power_over_levels():
    many = frontend.solve_many(KNOWN, -10, LEVELS, TEMP)
    assert many["iout"].shape == (len(LEVELS),)
    assert many["iout"][1] == pytest.approx(frontend.solve(KNOWN, -10, 0.8, TEMP)["iout"],
                                            rel=1e-9, abs=0)


def test_rf_peak_solves_the_network():
    powers = np.array([-13, -10, 5])
    levels = np.array([0.3, 1.0, 1.7])
    point = frontend.solve_many(KNOWN, powers, levels, TEMP)
    peak = point["peak"]
    current = frontend.output_current(KNOWN, peak, levels, frontend.thermal_voltage(TEMP))
    assert point["iout"] == pytest.approx(current, rel=1e-12, abs=0)

    # shunt from the read-outs and the pad, series arm written out again
    shunt = 1 / point["rp"] + 1j * OMEGA * (point["cp"] + KNOWN["cpad"])
    arm = 50 + OMEGA * KNOWN["l1"] / KNOWN["q"] + 1j * OMEGA * KNOWN["l1"]
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (powers / 10))
    residual = peak * np.abs(1 + arm * shunt) - emf
    assert np.abs(residual / emf).max() < 1e-9

    # the network steps the EMF up at the design point
    assert peak[1] > 2 * emf[1]


def test_s11_matches_the_power_balance():
    # what the port does not reflect is spent in the inductor loss and in the shunt
    powers = np.array([-13, -10, 5])
    levels = np.array([0.3, 1.0, 1.7])
    point = frontend.solve_many(KNOWN, powers, levels, TEMP)
    shunt = 1 / point["rp"] + 1j * OMEGA * (point["cp"] + KNOWN["cpad"])
    peak = point["peak"]
    loss = OMEGA * KNOWN["l1"] / KNOWN["q"]
    absorbed = 0.5 * peak ** 2 * (shunt.real + np.abs(shunt) ** 2 * loss)
    available = 1e-3 * 10 ** (powers / 10)
    accepted = available * (1 - 10 ** (point["s11_db"] / 10))
    assert absorbed == pytest.approx(accepted, rel=1e-6, abs=0)
    assert point["s11_db"][1] < -10


def test_s11_of_a_block_of_tiny_admittance():
    tiny = dict(KNOWN, ispec=1e-18, g0=1e-12, gv=0.0, kg=0.0, c0=1e-20, cv=0.0, kc=0.0,
                gbank=0.0, cbank=1e-20, cswitched=0.0, cpad=1e-20)
    point = frontend.solve(tiny, -10, 1.0, TEMP)
    assert -0.01 < point["s11_db"] <= 0
    assert point["peak"] == pytest.approx(frontend.emf_peak(-10), rel=1e-3, abs=0)
    assert abs(point["iout"]) < 1e-12


def test_current_rises_with_power_and_falls_with_vout():
    by_power = frontend.solve_many(KNOWN, [-13, -10, -7], 1.0, TEMP)["iout"]
    by_level = frontend.solve_many(KNOWN, -10, [0.3, 1.0, 1.7], TEMP)["iout"]
    assert np.all(np.diff(by_power) > 0)
    assert np.all(np.diff(by_level) < 0)
    assert by_power[1] > 0


# Trim bank

def unit_conductance(p, level):
    """Conductance of the switch behind the strapped units, from the bank's admittance."""
    branch = frontend.bank_admittance(p, level) - p["gbank"] - 1j * OMEGA * p["cbank"]
    return 1 / (1 / branch).real


def test_bank_switch_conductance_follows_its_overdrive():
    assert unit_conductance(BANK, 1.5) == pytest.approx(1.0 / BANK["rvolt"], rel=1e-3, abs=0)
    assert unit_conductance(BANK, 1.0) == pytest.approx(0.5 / BANK["rvolt"], rel=1e-3, abs=0)
    fixed = BANK["gbank"] + 1j * OMEGA * BANK["cbank"]
    assert frontend.bank_admittance(BANK, 0.6) == pytest.approx(fixed, rel=1e-9, abs=0)


def test_bank_switch_conductance_beyond_1v6_of_overdrive():
    low = dict(BANK, vgate=0.1)
    assert unit_conductance(low, 1.9) == pytest.approx(1.8 / low["rvolt"], rel=1e-3, abs=0)


@pytest.mark.parametrize("change", [{}, {"cswitched": 103e-15}, {"cbank": 155e-15},
                                    {"rvolt": 280.0}, {"vswitch": 0.9225},
                                    {"vswitch": 0.5225, "vgate": 0.3}, {"gbank": 14e-8}])
def test_fit_bank_recovers_a_known_bank(change):
    bank = dict(BANK, **change)
    fitted = frontend.fit_bank(SWEEP, frontend.bank_admittance(bank, SWEEP))
    assert fitted["gbank"] == pytest.approx(bank["gbank"], rel=0.02, abs=0)
    assert fitted["cbank"] == pytest.approx(bank["cbank"], rel=0.02, abs=0)
    assert fitted["cswitched"] == pytest.approx(bank["cswitched"], rel=0.05, abs=0)
    assert fitted["vswitch"] == pytest.approx(bank["vswitch"], abs=0.006)
    assert fitted["vsnap"] <= 0.005
    assert fitted["rvolt"] == pytest.approx(bank["rvolt"], rel=0.1, abs=0)
    assert fitted["vgate"] == pytest.approx(bank["vgate"], abs=0.03)


def test_fit_bank_takes_the_larger_step_in_either_order():
    # a 3 fF step of the fixed part, below the switches' snap or above it
    for extra_at, snap in ((0.4, 0.9225), (1.4, 0.6225)):
        bank = dict(BANK, vswitch=snap)
        admittance = frontend.bank_admittance(bank, SWEEP) + 1j * OMEGA * 3e-15 * (SWEEP > extra_at)
        fitted = frontend.fit_bank(SWEEP, admittance)
        assert fitted["vswitch"] == pytest.approx(snap, abs=0.006)
        assert fitted["cswitched"] == pytest.approx(BANK["cswitched"], rel=0.1, abs=0)


def test_fit_bank_without_a_step():
    fixed = frontend.bank_admittance(dict(BANK, cswitched=0.0), SWEEP)
    fitted = frontend.fit_bank(SWEEP, fixed)
    assert fitted["cswitched"] == 0.0
    assert fitted["cbank"] == pytest.approx(BANK["cbank"], rel=1e-6, abs=0)
    assert fitted["gbank"] == pytest.approx(BANK["gbank"], rel=1e-6, abs=0)

    # a fixed part that grows 20 fF over the sweep has no step either
    fitted = frontend.fit_bank(SWEEP, fixed + 1j * OMEGA * 10e-15 * SWEEP)
    assert fitted["cswitched"] == 0.0
    assert fitted["cbank"] == pytest.approx(BANK["cbank"] + 10e-15, rel=0.01, abs=0)


def test_fit_bank_rejects_bad_sweeps():
    admittance = frontend.bank_admittance(BANK, SWEEP)
    with pytest.raises(InputError):
        frontend.fit_bank(SWEEP[::-1], admittance[::-1])
    with pytest.raises(InputError):
        frontend.fit_bank(np.where(SWEEP == 1.0, 0.995, SWEEP), admittance)
    with pytest.raises(InputError):
        frontend.fit_bank(SWEEP[:7], admittance[:7])
    with pytest.raises(InputError):
        frontend.fit_bank(SWEEP, admittance[:-1])
    with pytest.raises(InputError):
        frontend.fit_bank(SWEEP, admittance.conj())
    with pytest.raises(InputError):
        frontend.fit_bank(SWEEP, np.where(SWEEP == 1.0, np.nan, admittance))
    with pytest.raises(InputError):
        frontend.fit_bank(np.where(SWEEP == 1.0, np.nan, SWEEP), admittance)
    with pytest.raises(InputError):
        frontend.fit_bank([], [])

    # switches that snap on at the top of the sweep leave too few levels to fit
    late = frontend.bank_admittance(dict(BANK, vswitch=1.9475), SWEEP)
    with pytest.raises(InputError):
        frontend.fit_bank(SWEEP, late)

    # switches that weaken as VOUT rises
    on = SWEEP > BANK["vswitch"]
    conductance = (2.5 - SWEEP[on]) / BANK["rvolt"]
    susceptance = OMEGA * BANK["cswitched"]
    weakening = frontend.bank_admittance(dict(BANK, cswitched=0.0), SWEEP)
    weakening[on] += 1j * susceptance * conductance / (conductance + 1j * susceptance)
    with pytest.raises(InputError):
        frontend.fit_bank(SWEEP, weakening)


# Fit

@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_fit_predicts_the_check_point(temp):
    runs = block_runs(temp=temp)
    reference = frontend.solve(KNOWN, *CHECK, temp)
    fitted = frontend.fit(runs, BANK, temp)
    predicted = frontend.solve(fitted, *CHECK, temp)
    assert predicted["iout"] == pytest.approx(reference["iout"], rel=0.03, abs=0)
    assert predicted["peak"] == pytest.approx(reference["peak"], rel=0.01, abs=0)
    assert predicted["rp"] == pytest.approx(reference["rp"], rel=0.03, abs=0)
    assert predicted["cp"] == pytest.approx(reference["cp"], rel=0.01, abs=0)
    assert worst_error(fitted, runs, temp) < 0.01


def test_fit_through_noisy_runs(runs, reference):
    noise = 1 + 0.02 * np.random.default_rng(7).standard_normal((len(runs), 4))
    noisy = runs.copy()
    noisy[:, 2:] *= noise
    fitted = frontend.fit(noisy, BANK, TEMP)
    assert frontend.solve(fitted, *CHECK, TEMP)["iout"] == pytest.approx(reference["iout"],
                                                                         rel=0.03, abs=0)


def test_fit_follows_doubled_currents(runs, reference):
    doubled = runs * [1, 1, 2, 1, 1, 1]
    fitted = frontend.fit(doubled, BANK, TEMP)
    predicted = frontend.solve(fitted, *CHECK, TEMP)["iout"]
    assert predicted == pytest.approx(2 * reference["iout"], rel=0.03, abs=0)


def test_fit_cannot_follow_negated_currents(runs, reference):
    negated = runs * [1, 1, -1, 1, 1, 1]
    fitted = frontend.fit(negated, BANK, TEMP)
    predicted = frontend.solve(fitted, *CHECK, TEMP)["iout"]
    assert predicted > -0.1 * reference["iout"]
    assert worst_error(fitted, negated) > 0.5


def test_fit_rejects_bad_runs(runs):
    with pytest.raises(InputError):
        frontend.fit(runs[:7], BANK, TEMP)
    with pytest.raises(InputError):
        frontend.fit(runs[:, :5], BANK, TEMP)
    with pytest.raises(InputError):
        frontend.fit(runs.ravel(), BANK, TEMP)
    with pytest.raises(InputError):
        frontend.fit([], BANK, TEMP)
    for column in range(6):
        garbled = runs.copy()
        garbled[3, column] = np.nan
        with pytest.raises(InputError):
            frontend.fit(garbled, BANK, TEMP)
    for column in (3, 4, 5):
        for value in (0.0, -1.0):
            garbled = runs.copy()
            garbled[5, column] = value * runs[5, column]
            with pytest.raises(InputError):
                frontend.fit(garbled, BANK, TEMP)


# Model card

def test_model_card_sets_every_parameter_of_the_module():
    text = (ROOT / "model" / "frontend.va").read_text()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", text))
    card = frontend.model_card("frontend_fit", KNOWN)
    words = card.split()
    assert words[:3] == [".model", "frontend_fit", "frontend"]
    values = dict(word.split("=") for word in words[3:])
    assert set(values) == declared
    assert float(values["cswitched"]) == pytest.approx(BANK["cswitched"], rel=1e-8, abs=0)
    assert float(values["stages"]) == frontend.STAGES
