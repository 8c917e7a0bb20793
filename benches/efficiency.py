#!/usr/bin/env python3
"""Efficiency at -10 dBm, code 4, against load: output power over available power."""

import math
import sys

import harvest
import rfbench
from sacharvest import waves

CODE = 4
LOADS = [50e3, 100e3, 150e3, 200e3, 300e3]

# sets each load's first held level, sqrt(P R), below the clamp
P_OUT_GUESS = 16e-6


def efficiency(level, load, available):
    """Output power into load at level, in percent of the available power."""
    if not (level > 0 and load > 0 and available > 0):
        raise ValueError("level, load and available power must be positive")
    return 100 * level ** 2 / load / available


def main():
    folder, head = rfbench.header("efficiency at -10 dBm against load, VOUT held")
    available = waves.available_power(rfbench.emf_peak(harvest.P_DBM), rfbench.Z0)
    results = {}
    slope = harvest.SLOPE

    # Every held run gives what the IP delivers at its level whatever the load, so each
    # load starts from the runs of the loads before it.
    delivered = []
    for load in LOADS:
        tag = f"{load / 1e3:.0f}k"

        def measure(level):
            point = harvest.hold(folder, head, CODE, level, load, f"efficiency_{tag}")
            delivered.append((point, point.surplus + point.level / load))
            return point

        known = [harvest.Point(point.level, current - point.level / load, point.s11, point.least)
                 for point, current in delivered]
        guess = min(1.7, math.sqrt(P_OUT_GUESS * load))
        try:
            level, _, slope = harvest.operating_point(measure, guess, slope, known)
        except ValueError as error:
            sys.exit(f"efficiency into {load:g} ohm: {error}")
        print(f"settled_{tag} = {int(level is not None)}")
        if level is None:
            print(f"efficiency: the IP delivers less than {load:g} ohm takes at VOUT "
                  f"{harvest.FLOOR} V", file=sys.stderr)
            slope = harvest.SLOPE
            continue
        results[load] = efficiency(level, load, available)
        print(f"vout_{tag}_v = {level:.4f}")
        print(f"efficiency_{tag}_pct = {results[load]:.2f}")
    if not results:
        sys.exit("efficiency: VOUT settled into no load")

    # A load whose VOUT has no level above the floor is left out of the best, and its
    # settled_ flag says so.
    best = rfbench.lowest({load: (-value,) for load, value in results.items()}, 0)
    print(f"best_load_kohm = {best / 1e3:.0f}")
    print(f"efficiency_pct = {results[best]:.2f}")


if __name__ == "__main__":
    main()
