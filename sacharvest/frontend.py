"""Envelope model of the front end, the same equations as model/frontend.va, and its fit."""

import math

import numpy as np
from scipy.optimize import brentq, least_squares

from .errors import InputError

F0 = 915e6
OMEGA = 2 * math.pi * F0
R0 = 50.0
STAGES = 4
BOLTZMANN_OVER_Q = 8.617333262e-5

# package defaults, as in benches/package.spice
NETWORK = {"f0": F0, "r0": R0, "l1": 77.62e-9, "q": 50.0, "cpad": 50e-15}

MAX_EVALUATIONS = 60

# ranges of the law in its first fit (ispec as itself here)
LAW_RANGE = {"ispec": (1e-18, 1.0), "von": (-1.0, 2.0), "n": (0.5, 5.0), "m": (0.5, 6.0),
             "alpha": (0.1, 1.5)}
LAW = ("ispec", "von", "n", "m", "alpha")
ADMITTANCE = ("g0", "gv", "kg", "c0", "cv", "kc")
BANK = ("gbank", "cbank", "cswitched", "vswitch", "vsnap", "rvolt", "vgate")


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def emf_peak(p_dbm, r0=R0):
    """EMF peak of a source of resistance r0 that makes p_dbm available."""
    return math.sqrt(8 * r0 * 1e-3 * 10 ** (p_dbm / 10))


def softplus(x):
    """ln(1 + e^x), written so that it neither overflows nor flattens at large x."""
    x = np.asarray(x, dtype=float)
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def law(u, p, vt):
    """Diode law of the pump: exponential at low drive, a power of the overdrive at high."""
    return p["ispec"] * softplus((np.asarray(u, dtype=float) - p["von"]) / (2 * p["n"] * vt)) ** p["m"]


def output_current(p, vp, vout, vt):
    """Current into VOUT at RF peak vp on rf: every diode sees alpha*vp less its share of VOUT."""
    drive = p["alpha"] * np.asarray(vp, dtype=float) - np.asarray(vout, dtype=float) / (2 * STAGES)
    return law(drive, p, vt) - law(0.0, p, vt)


def bank_admittance(p, vout, omega=OMEGA):
    """Trim bank: a fixed part, and the strapped units behind switches gated from VOUT."""
    vout = np.asarray(vout, dtype=float)
    enable = 1 / (1 + np.exp(-np.clip((vout - p["vswitch"]) / p["vsnap"], -80, 80)))
    overdrive = softplus((vout - p["vgate"]) / 0.02) * 0.02
    conductance = enable * overdrive / p["rvolt"]

    # unit behind its switch, jwC g / (g + jwC), which is open while g is zero
    susceptance = omega * p["cswitched"]
    branch = susceptance * conductance * (susceptance + 1j * conductance) / (
        conductance ** 2 + susceptance ** 2 + 1e-300)
    return p["gbank"] + 1j * omega * p["cbank"] + branch


def rectifier_admittance(p, vp, vout, current, omega=OMEGA):
    ratio = np.asarray(current, dtype=float) / np.maximum(np.asarray(vp, dtype=float), 1e-3)
    g = p["g0"] + p["gv"] * vout + p["kg"] * ratio
    c = p["c0"] + p["cv"] * vout + p["kc"] * ratio
    return g + 1j * omega * c


def block_admittance(p, vp, vout, vt):
    current = output_current(p, vp, vout, vt)
    omega = 2 * math.pi * p["f0"]
    return (rectifier_admittance(p, vp, vout, current, omega) + bank_admittance(p, vout, omega),
            current)


def series_arm(p):
    omega = 2 * math.pi * p["f0"]
    return p["r0"] + omega * p["l1"] / p["q"] + 1j * omega * p["l1"]


def solve_many(p, p_dbm, vout, temp_c, iterations=44):
    """Operating points at arrays of available power and VOUT, by bisection on the rf peak.

    Returns a dict of arrays: peak, iout, rp, cp and s11_db.
    """
    p_dbm, vout = np.broadcast_arrays(np.asarray(p_dbm, dtype=float),
                                      np.asarray(vout, dtype=float))
    vt = thermal_voltage(temp_c)
    omega = 2 * math.pi * p["f0"]
    emf = np.sqrt(8 * p["r0"] * 1e-3 * 10 ** (p_dbm / 10))
    arm = series_arm(p)

    fixed = bank_admittance(p, vout, omega) + 1j * omega * p["cpad"]

    def shunt(vp):
        current = output_current(p, vp, vout, vt)
        return fixed + rectifier_admittance(p, vp, vout, current, omega), current

    # the rf peak is what the divider of series arm and shunt leaves of the EMF
    def residual(vp):
        return vp * np.abs(1 + arm * shunt(vp)[0]) - emf

    low = np.zeros_like(emf)
    high = emf.copy()
    for _ in range(12):
        short = residual(high) < 0
        if not short.any():
            break
        high = np.where(short, 2 * high, high)
    if (residual(high) < 0).any():
        raise InputError("no rf peak found at some operating points")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = residual(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    vp = 0.5 * (low + high)

    admittance, current = shunt(vp)
    block = admittance - 1j * omega * p["cpad"]
    z_in = arm - p["r0"] + 1 / admittance
    gamma = np.abs((z_in - p["r0"]) / (z_in + p["r0"]))
    return {"peak": vp, "iout": current, "rp": 1 / block.real, "cp": block.imag / omega,
            "s11_db": 20 * np.log10(np.maximum(gamma, 1e-15))}


def solve(p, p_dbm, vout, temp_c):
    """Operating point at one available power and VOUT: dict of peak, iout, rp, cp, s11_db."""
    point = solve_many(p, [p_dbm], [vout], temp_c)
    return {key: float(value[0]) for key, value in point.items()}


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise InputError(f"{name}: no values")
    if not np.isfinite(values).all():
        raise InputError(f"{name}: not every value is finite")
    return values


def fit_bank(vout, admittance, omega=OMEGA):
    """Bank parameters from its admittance on rf against VOUT (a small-signal sweep)."""
    vout = _finite("bank sweep VOUT", vout)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != vout.shape or not np.isfinite(admittance).all():
        raise InputError("bank sweep: admittance and VOUT do not match")
    if vout.size < 8 or (np.diff(vout) <= 0).any():
        raise InputError("bank sweep: at least 8 rising VOUT levels are needed")
    cap = admittance.imag / omega
    if (cap <= 0).any():
        raise InputError("bank sweep: the bank is not capacitive")

    # the switches snap on at one VOUT, seen as the largest step in capacitance
    steps = np.diff(cap)
    jump = int(np.argmax(steps))
    if steps[jump] < 2e-15:
        return {"gbank": float(np.median(admittance.real)), "cbank": float(np.median(cap)),
                "cswitched": 0.0, "vswitch": 1.0, "vsnap": 0.01, "rvolt": 1e3, "vgate": 0.0}
    off = slice(0, jump + 1)
    on = slice(jump + 1, None)
    gbank = float(np.median(admittance.real[off]))
    cbank = float(np.median(cap[off]))
    if vout[on].size < 3:
        raise InputError("bank sweep: fewer than 3 levels above the switches' turn-on")

    # each on level gives the branch's series R: Y = jwC/(1 + jwCR)
    branch = admittance[on] - (gbank + 1j * omega * cbank)
    impedance = 1 / branch
    cswitched = float(np.median(-1 / (omega * impedance.imag)))
    resistance = impedance.real
    if cswitched <= 0 or (resistance <= 0).any():
        raise InputError("bank sweep: the switched branch is not a capacitor behind a resistor")

    # switch conductance grows with its overdrive above vgate
    slope, intercept = np.polyfit(vout[on], 1 / resistance, 1)
    if slope <= 0:
        raise InputError("bank sweep: the switches do not strengthen with VOUT")
    return {"gbank": gbank, "cbank": cbank, "cswitched": cswitched,
            "vswitch": float(0.5 * (vout[jump] + vout[jump + 1])),
            "vsnap": float(max(0.25 * (vout[jump + 1] - vout[jump]), 1e-3)),
            "rvolt": float(1 / slope), "vgate": float(-intercept / slope)}


def fit(points, bank, temp_c, network=None):
    """Model parameters from block runs.

    points holds one row a run: available power (dBm), VOUT, current delivered into VOUT,
    rf peak, and the parallel R and C seen on rf (bank and rectifier together).
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 6 or len(points) < 8:
        raise InputError("the fit needs at least 8 runs of 6 figures each")
    if not np.isfinite(points).all():
        raise InputError("a run's figures are not all finite")
    _, vout, current, vp, rp, cp = points.T
    if (vp <= 0).any() or (rp <= 0).any() or (cp <= 0).any():
        raise InputError("an rf peak, R or C is not positive")

    p = dict(NETWORK if network is None else network)
    p.update(bank)
    vt = thermal_voltage(temp_c)

    # output law: relative error, with a floor so that leakage points do not dominate
    weight = 1 / np.maximum(np.abs(current), 1e-6)

    def residual(theta):
        trial = dict(zip(LAW, (math.exp(theta[0]), *theta[1:])))
        return (output_current(trial, vp, vout, vt) - current) * weight

    best = None
    for alpha in (0.5, 0.7, 0.9):
        for von in (0.1, 0.3, 0.5):
            result = least_squares(residual, [math.log(1e-6), von, 1.5, 2.0, alpha],
                                   bounds=([-40, -1, 0.5, 0.5, 0.1], [0, 2, 5, 6, 1.5]))
            if best is None or result.cost < best.cost:
                best = result
    p.update(zip(LAW, (math.exp(best.x[0]), *best.x[1:])))

    # rectifier admittance: what is left on rf once the bank's share is taken off
    omega = 2 * math.pi * p["f0"]
    rectifier = 1 / rp + 1j * omega * cp - bank_admittance(p, vout, omega)
    ratio = current / np.maximum(vp, 1e-3)
    basis = np.column_stack([np.ones_like(vout), vout, ratio])
    rows = basis / rectifier.real[:, None]
    (p["g0"], p["gv"], p["kg"]), *_ = np.linalg.lstsq(rows, np.ones_like(vout), rcond=None)
    rows = basis / (rectifier.imag / omega)[:, None]
    (p["c0"], p["cv"], p["kc"]), *_ = np.linalg.lstsq(rows, np.ones_like(vout), rcond=None)

    # The network turns a small error in the block's admittance into a larger one in the rf
    # peak, and the current follows the peak about ninefold, so the parts are refitted
    # together on what the whole model predicts from the available power.
    powers = points[:, 0]
    keys = LAW + ADMITTANCE + ("rvolt", "vgate")
    scale = np.array([abs(p[key]) if p[key] != 0 else 1.0 for key in keys])
    start = np.array([p[key] for key in keys]) / scale

    def whole(theta):
        trial = dict(p)
        trial.update(zip(keys, theta * scale))
        try:
            point = solve_many(trial, powers, vout, temp_c)
        except (InputError, FloatingPointError):
            return np.full(4 * len(points), 1e3)
        errors = np.concatenate([(point["iout"] - current) / np.maximum(np.abs(current), 1e-6),
                                 (point["peak"] - vp) / vp,
                                 (point["rp"] - rp) / rp,
                                 10 * (point["cp"] - cp) / cp])
        return np.where(np.isfinite(errors), errors, 1e3)

    # the law keeps the ranges of its first fit, so that no parameter can change sign
    low = np.full(len(keys), -np.inf)
    high = np.full(len(keys), np.inf)
    for index, key in enumerate(keys):
        if key in LAW_RANGE:
            low[index], high[index] = np.array(LAW_RANGE[key]) / scale[index]
    refined = least_squares(whole, np.clip(start, low, high), bounds=(low, high),
                            x_scale=1.0, max_nfev=MAX_EVALUATIONS)
    p.update(zip(keys, refined.x * scale))
    return {key: float(value) for key, value in p.items()}


def model_card(name, p):
    """A .model line for the compiled Verilog-A module frontend."""
    keys = list(NETWORK) + ["stages"] + list(LAW) + list(ADMITTANCE) + list(BANK)
    values = dict(p, stages=STAGES)
    return f".model {name} frontend " + " ".join(f"{key}={values[key]:.9g}" for key in keys)
