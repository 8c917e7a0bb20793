import math

import pytest

from conftest import figures
from sacharvest.errors import InputError
from sacharvest.match import l_network, parallel_load, pi_network, t_network

F = 915e6
OMEGA = 2 * math.pi * F


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def inductor(l, r=0.0):
    return r + 1j * OMEGA * l


def capacitor(c):
    return 1 / (1j * OMEGA * c)


# Known cases, 200 ohm parallel 1 pF to 50 ohm

def test_lowpass_known_case():
    result = l_network(50, parallel_load(200, 1e-12, F), F)
    assert round(result["q"], 3) == 1.732
    assert round(result["l_series"] * 1e9, 2) == 15.06
    assert round(result["c_shunt_added"] * 1e12, 3) == 0.506
    assert result["c_shunt_total"] - result["c_shunt_added"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert result["loss_db"] == 0


def test_highpass_known_case():
    result = l_network(50, parallel_load(200, 1e-12, F), F, form="highpass")
    assert round(result["q"], 3) == 1.732
    assert round(result["l_shunt"] * 1e9, 2) == 12.07
    assert round(result["c_series"] * 1e12, 2) == 2.01


def test_lossless_networks_give_50_ohm():
    load = parallel(200, capacitor(1e-12))
    low = l_network(50, load, F)
    high = l_network(50, load, F, form="highpass")
    z_low = inductor(low["l_series"]) + parallel(load, capacitor(low["c_shunt_added"]))
    z_high = capacitor(high["c_series"]) + parallel(load, inductor(high["l_shunt"]))
    assert abs(z_low - 50) < 1e-6
    assert abs(z_high - 50) < 1e-6


def test_t_known_case():
    result = t_network(40 - 20j, 200, 10, F)
    assert round(result["q2"], 3) == 4.382
    # Exactly -280.911 ohm. A hand calculation that carries Q2 as 4.382 gives -280.907.
    assert result["x_shunt"] == pytest.approx(-280.907, abs=0.005)
    assert result["x_shunt"] == pytest.approx(-4040 / (10 + math.sqrt(19.2)), rel=1e-9)

    z_in = 1j * result["x_series1"] + parallel(1j * result["x_shunt"], 200 + 1j * result["x_series2"])
    assert abs(z_in - (40 + 20j)) < 1e-6


def test_t_highpass_conjugate_match():
    result = t_network(40 - 20j, 200, 10, F, form="highpass")
    assert result["x_series1"] < 0 < result["x_shunt"]
    z_in = 1j * result["x_series1"] + parallel(1j * result["x_shunt"], 200 + 1j * result["x_series2"])
    assert abs(z_in - (40 + 20j)) < 1e-6


def test_pi_conjugate_match():
    source, load = 50 - 10j, 5500 - 1000j
    result = pi_network(source, load, 3, F)
    assert result["r_virtual"] == pytest.approx((1 / (1 / source).real) / 10)
    z_in = parallel(1j * result["x_shunt1"],
                    1j * result["x_series"] + parallel(1j * result["x_shunt2"], load))
    assert abs(z_in - source.conjugate()) < 1e-6


# Loss-aware solutions

def test_lossy_lowpass_matches_and_shifts_values():
    load = parallel_load(5500, 0.1e-12, F)
    lossless = l_network(50, load, F)
    lossy = l_network(50, load, F, q_inductor=50)

    assert lossy["r_inductor"] == pytest.approx(OMEGA * lossy["l_series"] / 50)
    z_in = (inductor(lossy["l_series"], lossy["r_inductor"])
            + parallel(5500, capacitor(0.1e-12), capacitor(lossy["c_shunt_added"])))
    assert abs(z_in - 50) < 0.01

    c_ratio = lossy["c_shunt_total"] / lossless["c_shunt_total"]
    l_ratio = lossy["l_series"] / lossless["l_series"]
    assert 1.10 < c_ratio < 1.12
    assert 0.89 < l_ratio < 0.91

    # closed form: 50 q^2 - (5500 / 50) q - 5450 = 0, with q = omega C R
    q = (110 + math.sqrt(110 ** 2 + 4 * 50 * 5450)) / 100
    assert OMEGA * lossy["c_shunt_total"] * 5500 == pytest.approx(q, rel=1e-9)

    delivered = 1 - lossy["r_inductor"] / 50
    assert lossy["loss_db"] == pytest.approx(-10 * math.log10(delivered), rel=1e-6)


def test_lossy_highpass_matches():
    load = parallel_load(5500, 0.1e-12, F)
    result = l_network(50, load, F, form="highpass", q_inductor=50)
    z_in = capacitor(result["c_series"]) + parallel(load, inductor(result["l_shunt"], result["r_inductor"]))
    assert abs(z_in - 50) < 0.01
    assert result["loss_db"] > 0.5


def test_lossy_t_and_pi_match():
    t = t_network(40 - 20j, 200, 10, F, q_inductor=50)
    z_t = (inductor(t["l_series1"], t["r_series1"])
           + parallel(capacitor(t["c_shunt"]), 200 + inductor(t["l_series2"], t["r_series2"])))
    assert abs(z_t - (40 + 20j)) < 0.01
    assert t["x_shunt"] == t_network(40 - 20j, 200, 10, F)["x_shunt"]

    pi = pi_network(50, 5500, 3, F, q_inductor=20)
    z_pi = parallel(capacitor(pi["c_shunt1"]),
                    inductor(pi["l_series"], pi["r_series"]) + parallel(capacitor(pi["c_shunt2"]), 5500))
    assert abs(z_pi - 50) < 0.01


def test_loss_grows_as_q_falls():
    load = parallel_load(5500, 0.1e-12, F)
    losses = [l_network(50, load, F, q_inductor=q)["loss_db"] for q in (100, 50, 25)]
    assert losses[0] < losses[1] < losses[2]


# Bad input

@pytest.mark.parametrize("call, message", [
    (lambda: l_network(-50, 200, F), "source resistance"),
    (lambda: l_network(50, -200, F), "load resistance"),
    (lambda: l_network(50, 30, F), "must exceed"),
    (lambda: l_network(50, 200, -F), "frequency"),
    (lambda: l_network(50, 200, F, q_inductor=0), "inductor Q"),
    (lambda: l_network(50, 200, F, q_inductor=-5), "inductor Q"),
    (lambda: l_network(50, 200, F, form="bandpass"), "form"),
    (lambda: l_network(50, parallel_load(200, 5e-12, F), F), "own capacitance"),
    (lambda: parallel_load(-200, 1e-12, F), "load resistance"),
    (lambda: t_network(40 - 20j, 200, 1.5, F), "too small"),
    (lambda: t_network(40 - 20j, 200, 0, F), "Q1"),
    (lambda: t_network(-40 - 20j, 200, 10, F), "source resistance"),
    (lambda: t_network(40 - 20j, 200, 10, F, q_inductor=3), "inductor Q is too low"),
    (lambda: pi_network(500, 50, 2, F), "too small"),
    (lambda: pi_network(50, 5500, -1, F), "Q1"),
    (lambda: pi_network(50, 5500, 3, F, q_inductor=5), "inductor Q is too low"),
])
def test_bad_input_fails(call, message):
    with pytest.raises(InputError, match=message):
        call()


# Command line

def test_cli_lowpass(cli):
    result = cli("sacharvest.match", "l", "--load-r", "200", "--load-c", "1p", "--f", "915e6")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["l_series"] == pytest.approx(15.06e-9, abs=0.005e-9)
    assert values["c_shunt_added"] == pytest.approx(0.506e-12, abs=0.0005e-12)
    assert {"q", "c_shunt_total", "r_inductor", "loss_db"} <= set(values)


def test_cli_t(cli):
    result = cli("sacharvest.match", "t", "--source", "40-20j", "--load", "200", "--q1", "10",
                 "--f", "915e6", "--q-inductor", "50")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["q2"] == pytest.approx(4.382, abs=5e-4)
    assert values["loss_db"] > 0


@pytest.mark.parametrize("args", [
    ["l", "--load-r", "5k5x", "--f", "915e6"],
    ["l", "--load-r", "-200", "--f", "915e6"],
    ["l", "--load", "40-20j", "--load-c", "1p", "--f", "915e6"],
    ["t", "--source", "40-20j", "--load", "200", "--q1", "1.5", "--f", "915e6"],
    ["pi", "--load", "200", "--f", "915e6"],
])
def test_cli_bad_input(cli, args):
    result = cli("sacharvest.match", *args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
