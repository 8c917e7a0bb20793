"""Settling of records that carry no RF, such as those of the front-end model."""

import math

import numpy as np

from sacharvest.phase import period_averages


def window_means(t, v, edges):
    """Time-weighted means of the piecewise-linear v between consecutive edges."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("the record needs matching time and value columns of two points or more")
    if not (np.isfinite(t).all() and np.isfinite(v).all() and np.isfinite(edges).all()):
        raise ValueError("the record holds NaN or infinite values")
    if (np.diff(t) <= 0).any() or (np.diff(edges) <= 0).any():
        raise ValueError("time does not increase")

    # allow for the rounding of the time column
    slack = 1e-9 * (t[-1] - t[0])
    if edges[0] < t[0] - slack or edges[-1] > t[-1] + slack:
        raise ValueError(f"the record ({t[0]:g} to {t[-1]:g} s) does not cover "
                         f"{edges[0]:g} to {edges[-1]:g} s")
    return period_averages(t, v, np.clip(edges, t[0], t[-1]))


def settling(t, v, end, window):
    """(mean over the last window before end, its change from the window before).

    The change is signed: positive while v still rises.
    """
    if not (math.isfinite(window) and window > 0):
        raise ValueError(f"the window must be positive, got {window:g}")
    early, late = window_means(t, v, [end - 2 * window, end - window, end])
    return float(late), float(late - early)
