#!/usr/bin/env python3
"""Efficiency at -10 dBm, code 4, against load: output power over available power."""

import math
import sys

import harvest
import rfbench
from sacharvest import waves

CODE = 4

LOADS = [50e3, 100e3, 150e3, 200e3, 300e3]

# A load's first held level is sqrt(P R), and loads from 150 kohm up settle near the knee
# of the clamp current, at 1.46 to 1.54 V at tt.
P_OUT_GUESS = 17.5e-6
KNEE = 1.5

# A bracket of up to 1e-3 V2 reads VOUT at most about 2 mV low, 0.3% of the efficiency.
CLOSE = 1e-3
NEARBY = 0.1


def efficiency(level, load, available):
    """Output power into load at level, in percent of the available power."""
    if not (level > 0 and load > 0 and available > 0):
        raise ValueError("level, load and available power must be positive")
    return 100 * level ** 2 / load / available


def first_level(load):
    """First held level for a load: sqrt(P R), but no higher than the clamp current's knee."""
    return min(KNEE, math.sqrt(P_OUT_GUESS * load))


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
            delivered.append((point.level, point.surplus + point.level / load))
            return point

        guess = first_level(load)
        known = [harvest.Point(level, current - level / load, 0.0, 0.0)
                 for level, current in delivered if abs(level - guess) <= NEARBY]
        try:
            level, _, slope = harvest.operating_point(measure, guess, slope, known, CLOSE)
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
