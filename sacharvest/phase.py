"""Clamp-loop phase margin from the VOUT response to a small reference step."""

import math
import sys

import numpy as np
from scipy import optimize

from . import wrdata
from .cli import Parser, number_argument, print_figures, run
from .errors import InputError
from .signals import check_record

BOUND_DEG = 76.0
PERIODS_BEFORE = 100
MIN_PERIODS_AFTER = 20


def phase_margin(zeta):
    """Phase margin in degrees of a unity-feedback loop whose closed loop has damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def step_response(time, zeta, omega):
    """Unit step response of omega^2 / (s^2 + 2 zeta omega s + omega^2)."""
    x = omega * np.asarray(time, dtype=float)
    if zeta < 1 - 1e-6:
        damped = math.sqrt(1 - zeta ** 2)
        return 1 - np.exp(-zeta * x) * (np.cos(damped * x) + zeta / damped * np.sin(damped * x))
    if zeta > 1 + 1e-6:
        spread = math.sqrt(zeta ** 2 - 1)
        slow, fast = -(zeta - spread), -(zeta + spread)
        return 1 + (fast * np.exp(slow * x) - slow * np.exp(fast * x)) / (slow - fast)
    return 1 - np.exp(-x) * (1 + x)


def period_averages(t, v, edges):
    """Mean of the piecewise-linear v between consecutive edges."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    index = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, len(t) - 2)
    at_edges = np.interp(edges, t, v)
    cumulative = integral[index] + (edges - t[index]) * (v[index] + at_edges) / 2
    return np.diff(cumulative) / np.diff(edges)


def _fit(time, response, baseline, amplitude_guess, omega_limits):
    scale = abs(amplitude_guess)

    def residual(params):
        zeta, log_omega, amplitude = params
        model = baseline + amplitude * step_response(time, zeta, math.exp(log_omega))
        return (model - response) / scale

    normalised = (response - baseline) / amplitude_guess
    crossing = np.argmax(normalised >= 0.5)
    t_half = time[crossing] if normalised[crossing] >= 0.5 else time[-1] / 2
    omega_guess = np.clip(1.6 / max(t_half, time[0]), *omega_limits)

    lower = [0.01, math.log(omega_limits[0]), -10 * scale]
    upper = [20.0, math.log(omega_limits[1]), 10 * scale]
    best = None
    for zeta in (0.2, 0.5, 0.8, 1.5, 3.0):
        start = [zeta, math.log(omega_guess), amplitude_guess]
        result = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
        if best is None or result.cost < best.cost:
            best = result
    zeta, log_omega, amplitude = best.x
    rms = math.sqrt(2 * best.cost / len(time)) * scale
    return zeta, math.exp(log_omega), amplitude, rms


def measure(t, vout, t_step, f0, window=None, overshoot_floor=0.5e-3, overshoot_fraction=0.02,
            min_step=1e-3):
    """Fit a second-order response to VOUT after t_step and turn its damping into phase margin.

    VOUT is first averaged over whole RF periods to remove the ripple at f0. When no
    overshoot shows above the larger of overshoot_floor (V) and overshoot_fraction of
    the step, only the bound of BOUND_DEG is reported.
    """
    t, (vout,) = check_record(t, vout)
    if not (math.isfinite(f0) and f0 > 0):
        raise InputError(f"f0 must be a positive frequency, got {f0:g}")
    if not math.isfinite(t_step):
        raise InputError("the step time must be finite")
    if window is not None and not (math.isfinite(window) and window > 0):
        raise InputError(f"the window must be positive, got {window:g}")
    period = 1.0 / f0

    # periods around the step
    before = min(PERIODS_BEFORE, math.floor((t_step - t[0]) * f0 + 1e-9))
    if before < 3:
        raise InputError(f"the record needs at least 3 RF periods before the step at {t_step:g} s")
    end = t[-1] if window is None else t_step + window
    if end > t[-1] + 1e-6 * period:
        raise InputError(f"the record ends at {t[-1]:g} s, before the window ends at {end:g} s")
    after = math.floor((end - t_step) * f0 + 1e-9)
    if after < MIN_PERIODS_AFTER:
        raise InputError(f"the record holds {max(after, 0)} RF periods after the step, "
                         f"fewer than {MIN_PERIODS_AFTER}")

    baseline_averages = period_averages(t, vout, t_step - np.arange(before, -1, -1) * period)
    baseline = float(np.mean(baseline_averages))
    edges = t_step + np.arange(after + 1) * period
    response = period_averages(t, vout, edges)
    time = (edges[:-1] + edges[1:]) / 2 - t_step

    tail = response[-max(5, after // 10):]
    change = float(np.mean(tail)) - baseline
    noise = float(np.std(baseline_averages))
    if abs(change) < max(min_step, 10 * noise):
        raise InputError(f"no step in VOUT after {t_step:g} s (it moves {change:.3g} V)")

    duration = after * period
    zeta, omega, amplitude, rms = _fit(time, response, baseline, change,
                                       (0.3 / duration, 2 * math.pi * f0 / 20))
    if rms > 0.1 * abs(amplitude):
        raise InputError(f"VOUT does not follow a second-order step (rms error {rms:.3g} V)")
    decay = zeta * omega if zeta < 1 else omega * (zeta - math.sqrt(zeta ** 2 - 1))
    if duration < 3 / decay:
        raise InputError(f"the record is too short after the step: the response settles in "
                         f"about {3 / decay:.3g} s, beyond the {duration:.3g} s analysed")

    overshoot = max(0.0, float(np.max((response - baseline) / amplitude)) - 1)
    floor = max(overshoot_floor, overshoot_fraction * abs(amplitude))
    bound = bool(zeta >= 1 or overshoot * abs(amplitude) < floor)
    margin = phase_margin(zeta)
    if bound:
        # Cap the bound at the fitted damping's margin, because a 2 % floor already
        # hides the overshoot of zeta = 0.78 (69 degrees).
        margin = min(BOUND_DEG, margin)
    return {
        "phase_margin_deg": margin,
        "damping": float(zeta),
        "overshoot_pct": 100 * overshoot,
        "phase_margin_bound": bound,
        "f_natural": omega / (2 * math.pi),
        "v_step": float(amplitude),
    }


def main(argv=None):
    parser = Parser(prog="python3 -m sacharvest.phase",
                    description="Clamp-loop phase margin from a VOUT step response.")
    parser.add_argument("file", help="wrdata file with v(vout)")
    parser.add_argument("--t-step", type=number_argument, required=True,
                        help="time of the reference step in s")
    parser.add_argument("--f0", type=number_argument, required=True, help="RF frequency in Hz")
    parser.add_argument("--window", type=number_argument,
                        help="time after the step to fit, in s (default to the end of the run)")
    args = parser.parse_args(argv)

    t, columns = wrdata.read(args.file, ["vout"])
    print_figures(measure(t, columns["vout"], args.t_step, args.f0, args.window))
    return 0


if __name__ == "__main__":
    sys.exit(run(main, "phase"))
