#!/usr/bin/env python3
"""-10 dBm into 100 kohm at the trim codes near the tune: VOUT and large-signal S11."""

import math
import sys
from dataclasses import dataclass

import numpy as np

import rfbench
import trim
from sacharvest import waves
from sacharvest.errors import InputError

P_DBM = -10
LOAD_OHM = 100e3
PERIODS = 20

# Each held run starts from hold nodes set for its level, so the RF rises in 20 ns and the
# current is read over the last 0.1 us of 0.3 us.
RAMP = "20n"
DWELL = 0.3e-6
WINDOW = 0.1e-6

# Slowest time constant of a held run: the pump and hold nodes took about 70 ns at a code
# one off the tune at tt, so twice that bounds how far a held current still has to go.
TAU = 0.15e-6

# level search
GUESS = 1.3
SLOPE = -20e-6
BEYOND = 0.008
STEP_LIMIT = 0.3
CLOSE = 3e-4
FLOOR = 0.8
CEILING = 1.9
TURNS = 5
NEAR = 3e-3
CONTENDER = 0.5


@dataclass
class Point:
    level: float
    surplus: float
    s11: float
    least: float


# VOUT is held through the tester's 100 ohm with the 100 kohm load in place, so the tester
# current is what the IP delivers beyond the load, and it is zero where VOUT settles.

def held_deck(head, code, level, record, load=LOAD_OHM):
    return head + f"""
{trim.rf_source(P_DBM, RAMP)}
xdut rf vout 0 vref trim0 trim1 trim2 pgood sacharvest
rload vout 0 {load:.6g}
cpgood pgood 0 50f
vref_source vref_bench 0 {{vref}}
rref vref_bench vref 10k
{trim.straps(code)}

* The plain Newton steps of the operating point found a false one (pgood's tap at 2.3 V
* with VOUT at 1.34 V) for code 5 at tt, and an .ic on vout for code 3, each stopping the
* transient at its first step. The operating point goes straight to gmin stepping, and
* only the hold nodes are set.
.option noopiter
vtester tester 0 {level:.4f}
rtester tester vout {trim.SOURCE_OHM}
.ic {trim.hold_nodes(level)}
{rfbench.transient(DWELL)}
.control
save i(vtester) v(emf) v(port) v(vout)
run
let iport = (v(emf) - v(port))/50
wrdata {record} i(vtester) v(port) iport v(vout)
.endc
.end
"""


def reading(t, surplus, port, current, vout, run, load=LOAD_OHM):
    """Point of a held run: VOUT, settled surplus current, S11 and the least S11 of any window.

    The surplus is checked as the VOUT error it makes across 100 kohm. A surplus still
    falling is taken as far as its slope goes in TAU, so that a run cut short reads low.
    """
    level = rfbench.period_mean(t, vout, DWELL - WINDOW, DWELL)
    rfbench.settled(t, surplus * LOAD_OHM, DWELL, WINDOW, TAU, run)
    mean, gradient = rfbench.slope(t, surplus, DWELL, WINDOW)
    surplus = mean + min(gradient, 0.0) * TAU
    try:
        s11 = waves.s11(t, port, current, rfbench.F0, PERIODS)["s11_db"]
        least = waves.s11(t, port, current, rfbench.F0, PERIODS, tolerance=math.inf)["s11_db"]
    except InputError as error:
        raise ValueError(f"{run}: {error}") from None
    return Point(level, surplus, s11, least)


def hold(folder, head, code, level, load=LOAD_OHM, prefix="harvest"):
    name = f"{prefix}_code{code}_{round(level * 1e4):05d}"
    rfbench.simulate(folder, name, held_deck(head, code, level, f"{name}.txt", load))
    t, columns = rfbench.read(folder / f"{name}.txt", ["i", "v", "iport", "vout"])
    return reading(t, columns["i"], columns["v"], columns["iport"], columns["vout"], name, load)


def crossing(low, high):
    """Level at which the surplus, linear between two points, is zero."""
    return low.level + low.surplus * (high.level - low.level) / (low.surplus - high.surplus)


def bracket(points):
    """(highest point with surplus >= 0, lowest point above it with surplus < 0), or None."""
    rising = [point for point in points if point.surplus >= 0]
    falling = [point for point in points if point.surplus < 0]
    if not rising or not falling:
        return None
    low = max(rising, key=lambda point: point.level)
    above = [point for point in falling if point.level > low.level]
    if not above:
        raise ValueError(f"the surplus rises with VOUT between {low.level:.4f} V and the "
                         "levels below it")
    return low, min(above, key=lambda point: point.level)


def solved(points, close=CLOSE):
    """Settled VOUT from the held points, or None while the nearest two are too far apart.

    The surplus falls ever faster with VOUT, so a chord between two levels crosses zero
    below the curve, and the level is read low by about (V - low)(high - V) times 2 per volt.
    """
    pair = bracket(points)
    if pair is None:
        return None
    low, high = pair
    level = crossing(low, high)
    if (level - low.level) * (high.level - level) > close:
        return None
    return level, low, high


def predicted(points, low, high):
    """Level of zero surplus inside a bracket: the quadratic through the three points nearest
    the chord's crossing where it has one root there, otherwise the chord's crossing."""
    chord = crossing(low, high)
    near = sorted(points, key=lambda point: abs(point.level - chord))[:3]
    if len({point.level for point in near}) == 3:
        coefficients = np.polyfit([point.level for point in near],
                                  [point.surplus for point in near], 2)
        roots = [root.real for root in np.roots(coefficients)
                 if abs(root.imag) < 1e-12 and low.level < root.real < high.level]
        if len(roots) == 1:
            return float(roots[0])
    return chord


def next_level(points, slope):
    """Where to hold VOUT next: a little beyond the predicted level, so that the next run
    lands on the far side of it from the nearer point."""
    pair = bracket(points)
    if pair is None:
        last = points[-1]
        if len(points) > 1:
            before = min(points[:-1], key=lambda point: abs(point.level - last.level))
            if before.level != last.level:
                local = (last.surplus - before.surplus) / (last.level - before.level)
                if local < 0:
                    slope = local
        step = -last.surplus / slope
        return last.level + math.copysign(min(abs(step) + BEYOND, STEP_LIMIT), step)

    low, high = pair
    level = predicted(points, low, high)
    if level - low.level < high.level - level:
        return min(level + BEYOND, (level + high.level) / 2)
    return max(level - BEYOND, (level + low.level) / 2)


def operating_point(measure, guess=GUESS, slope=SLOPE, known=(), close=CLOSE):
    """(settled VOUT or None, held points, surplus slope) by held runs from guess, or from
    the known points where they already hold a close bracket.

    None means that the surplus is negative at FLOOR: VOUT has no level above it, as with a
    code whose VOUT cycles across the trim drivers' turn-on.
    """
    points = list(known)
    if len(points) < 2:
        points.append(measure(guess))
    for _ in range(TURNS):
        result = solved(points, close)
        if result is not None:
            level, low, high = result
            return level, points, (high.surplus - low.surplus) / (high.level - low.level)
        level = next_level(points, slope)
        if level < FLOOR:
            if any(point.level <= FLOOR for point in points):
                return None, points, slope
            level = FLOOR
        if level > CEILING:
            raise ValueError(f"VOUT would settle above {CEILING} V")
        points.append(measure(level))
    raise ValueError(f"no settled level after {len(points)} held runs")


def best_settled(results):
    """Code with the lowest S11 among those whose VOUT settled; results maps a code to
    (vout, s11, settled, highest VOUT, lowest S11 of any window).

    A code far from the tune can leave VOUT cycling across the drivers' turn-on, with no
    steady S11, and such a code can't be the one strapped. It is left out only while none
    of its runs reaches the chosen code's S11 and its VOUT stays below the chosen code's
    level, since otherwise the bench can't tell which code is best.
    """
    settled = {code: result for code, result in results.items() if result[2]}
    if not settled:
        raise ValueError("VOUT settled at no code")
    best = rfbench.lowest(settled, 1)
    vout_best, s11_best = settled[best][0], settled[best][1]
    for code, (_, _, done, peak, least) in results.items():
        if done:
            continue
        if least <= s11_best:
            raise ValueError(f"code {code} did not settle and reads {least:.2f} dB in a "
                             f"held run, no worse than code {best}")
        if peak >= vout_best:
            raise ValueError(f"code {code} did not settle and reaches {peak:.4f} V, "
                             f"no lower than code {best}")
    return best


def estimate(point, slope):
    """Settled VOUT that one held point predicts along the surplus slope."""
    return point.level - point.surplus / slope


def main():
    folder, head = rfbench.header("harvest at -10 dBm, VOUT held")
    held = {}
    state = {"guess": GUESS, "slope": SLOPE}

    def run(code, level):
        try:
            point = hold(folder, head, code, level)
        except ValueError as error:
            sys.exit(f"harvest, code {code} at {level:.4f} V: {error}")
        held.setdefault(code, []).append(point)
        return point

    def solve(code):
        guess = min(max(estimate(held[code][0], state["slope"]), FLOOR), CEILING)
        try:
            level, _, slope = operating_point(lambda level: run(code, level), guess,
                                              state["slope"], held[code])
        except ValueError as error:
            sys.exit(f"harvest, code {code}: {error}")
        if level is not None:
            state["slope"] = slope
        return level

    # The climb takes one held run a code at the level that the code before predicts. S11
    # moves by up to 0.3 dB over the 40 mV that such a level can be off, so every code within
    # CONTENDER of the lowest, and code 4, is then solved to its settled level before the
    # choice.
    def probe(code):
        point = run(code, state["guess"])
        state["guess"] = min(max(estimate(point, state["slope"]), FLOOR), CEILING)
        return -point.s11

    trim.climb(probe, trim.NOMINAL, trim.CODES)

    results, settled = {}, set()
    for code, points in sorted(held.items()):
        least = min(point.least for point in points)
        level = estimate(points[0], state["slope"])
        if level < FLOOR:
            level = solve(code)
            settled.add(code)
        if level is None:
            peak = max([point.level for point in held[code] if point.surplus >= 0], default=FLOOR)
            results[code] = (None, None, False, peak, least)
            print(f"harvest: code {code} did not settle, the IP delivers less than the load "
                  f"at VOUT {FLOOR} V, S11 down to {least:.2f} dB")
        else:
            results[code] = (level, points[0].s11, True, level, least)
    try:
        best = best_settled(results)
    except ValueError as error:
        sys.exit(f"harvest: {error}")

    contenders = {code for code, result in results.items()
                  if result[2] and result[1] <= results[best][1] + CONTENDER}
    for code in sorted(contenders | ({trim.NOMINAL} & set(results))):
        if results[code][2]:
            level = solve(code)
            if level is None:
                sys.exit(f"harvest: code {code} has no level above {FLOOR} V once solved")
            near = min(held[code], key=lambda point: abs(point.level - level))
            results[code] = (level, near.s11, True, level, results[code][4])
            settled.add(code)
    try:
        best = best_settled(results)
    except ValueError as error:
        sys.exit(f"harvest: {error}")

    # S11 of the chosen code from a run within NEAR of its level
    level = results[best][0]
    nearest = min(held[best], key=lambda point: abs(point.level - level))
    if abs(nearest.level - level) > NEAR:
        nearest = run(best, level)
        result = solved(held[best])
        if result is None:
            sys.exit(f"harvest, code {best}: the run at {level:.4f} V left no close bracket")
        level = result[0]

    # the climb's reading of each code at the level that it was held at
    for code, points in sorted(held.items()):
        print(f"code{code}_held_v = {points[0].level:.4f}")
        print(f"code{code}_held_s11_db = {points[0].s11:.2f}")
    for code in sorted(settled):
        if results[code][2]:
            print(f"code{code}_vout_v = {results[code][0]:.4f}")
            print(f"code{code}_s11_db = {results[code][1]:.2f}")
    print(f"best_code = {best}")
    print(f"vout_v = {level:.4f}")
    print(f"s11_db = {nearest.s11:.2f}")
    print(f"s11_level_v = {nearest.level:.4f}")
    if results.get(trim.NOMINAL, (None, None, False))[2]:
        print(f"vout_code4_v = {results[trim.NOMINAL][0]:.4f}")


if __name__ == "__main__":
    main()
