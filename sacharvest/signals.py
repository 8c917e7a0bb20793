"""Signal helpers for records taken over whole RF periods."""

import math

import numpy as np

from .errors import InputError

MIN_POINTS_PER_PERIOD = 512


def check_record(t, *signals):
    """Return the record as float arrays after checking shape, values and time order."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise InputError("the record needs at least two time points")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise InputError(f"a signal has {signal.size} points for {t.size} time points")
        arrays.append(signal)
    if not all(np.isfinite(array).all() for array in (t, *arrays)):
        raise InputError("the record holds NaN or infinite values")
    if (np.diff(t) <= 0).any():
        raise InputError("time does not increase")
    return t, arrays


def window(t, f0, periods, skip=0):
    """Start and stop of `periods` whole periods that end `skip` periods before the record end."""
    if not (math.isfinite(f0) and f0 > 0):
        raise InputError(f"f0 must be a positive frequency, got {f0:g}")
    if int(periods) != periods or periods < 1:
        raise InputError(f"periods must be a whole number of at least 1, got {periods}")
    stop = t[-1] - skip / f0
    start = stop - periods / f0
    # allow for the rounding of the time column
    if start < t[0] - 1e-6 / f0:
        raise InputError(f"the record spans {(t[-1] - t[0]) * f0:.4g} periods of f0, "
                         f"fewer than the {periods + skip} needed")
    return max(start, t[0]), stop


def resample(t, signals, f0, periods, skip=0):
    """Put signals on a uniform grid over whole periods, since ngspice steps are uneven."""
    start, stop = window(t, f0, periods, skip)
    inside = np.count_nonzero((t >= start) & (t <= stop))
    per_period = max(MIN_POINTS_PER_PERIOD, 2 * math.ceil(inside / periods))
    count = per_period * int(periods)
    grid = start + np.arange(count) * ((stop - start) / count)
    return grid, [np.interp(grid, t, signal) for signal in signals]


def phasor(grid, samples, f0):
    """Peak phasor of the f0 component of samples on a uniform whole-period grid."""
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * f0 * grid))


def fundamentals(t, signals, f0, periods, skip=0):
    t, signals = check_record(t, *signals)
    grid, samples = resample(t, signals, f0, periods, skip)
    return [phasor(grid, sample, f0) for sample in samples]


def average_product(t, a, b, f0, periods, skip=0):
    """Mean of a*b over whole periods, e.g. power from voltage and current."""
    t, (a, b) = check_record(t, a, b)
    _, (a, b) = resample(t, [a, b], f0, periods, skip)
    return float(np.mean(a * b))
