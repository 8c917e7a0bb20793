#!/usr/bin/env python3
"""Settled VOUT ripple at -10 dBm, code 4, into light loads near the clamp's turn-on."""

import os
import sys

import numpy as np

import rfbench

P_DBM = -10
LOADS = [300e3, 1e6]

# VOUT starts a little above where each load settles at the corner, held until the RF is
# up in 20 ns, because a start 0.1 V off leaves a tail of about 0.4 us that the window can't
# wait for. The window holds a whole period of the 0.28 us saw-tooth that the row was made
# for, and a slower one shows as drift, which the slope and drift checks refuse, as they
# refuse a start that no longer suits the corner.
STARTS = {"tt": {300e3: 1.545, 1e6: 1.588}, "ss_cold": {300e3: 1.61, 1e6: 1.66},
          "ff_hot": {300e3: 1.435, 1e6: 1.485}}
RAMP = 20e-9
RELEASE = 0.05e-6
SETTLE = 0.3e-6
WINDOW = 0.35e-6
MOVING = 1e-3

# slowest time constant of the free runs, VOUT's on the hold capacitance near the clamp
TAU = 0.4e-6


def ripple(t, v, start, stop, moving=MOVING):
    """Peak-to-peak of the RF-period means of v from start to stop, and their mean.

    A record whose first and second halves differ in mean by more than moving is still
    settling, and is refused.
    """
    means = rfbench.period_means(t, v, start, stop)
    half = len(means) // 2
    if half < 2:
        raise ValueError("the window holds too few RF periods")
    drift = abs(float(np.mean(means[half:])) - float(np.mean(means[:half])))
    if drift > moving:
        raise ValueError(f"VOUT still moves by {drift * 1e3:.2f} mV across the window")
    return float(np.ptp(means)), float(np.mean(means))


def worst(results):
    """Key of the entry with the largest peak-to-peak; the first one on a tie."""
    if not results:
        raise ValueError("no results to choose from")
    return max(results, key=lambda key: results[key][0])


def ripple_deck(head, load, record, corner="tt"):
    peak = rfbench.emf_peak(P_DBM)
    start = STARTS.get(corner, STARTS["tt"])[load]
    return head + f"""
bemf emf 0 v = {peak:.6f}*min(time/{RAMP:g}, 1)*sin(2*3.14159265358979*{rfbench.F0}*time)
xpkg emf port rf 0 package
xdut rf vout 0 vref trim0 trim1 trim2 pgood sacharvest
rload vout 0 {load:.6g}
cpgood pgood 0 50f
vref_source vref_bench 0 {{vref}}
rref vref_bench vref 10k
rstrap2 vout trim2 1k
rstrap1 trim1 0 1k
rstrap0 trim0 0 1k

* VOUT is held until the RF envelope is up, since the hold capacitance alone would
* lose half its charge into the load during the rise
{rfbench.precharge(start, RELEASE)}
.option noopiter
.ic v(xdut.xrect.hold3)={0.75 * start:.3f} v(xdut.xrect.hold2)={0.5 * start:.3f} v(xdut.xrect.hold1)={0.25 * start:.3f}
{rfbench.transient(SETTLE + WINDOW)}
.control
save v(vout)
run
wrdata {record} v(vout)
.endc
.end
"""


def measure(t, vout, run):
    """(peak-to-peak, level) over the window, once VOUT has settled."""
    end = SETTLE + WINDOW
    rfbench.settled(t, vout, end, WINDOW, TAU, run)
    return ripple(t, vout, SETTLE, end)


def main():
    folder, head = rfbench.header("settled VOUT ripple at -10 dBm")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    results = {}
    for load in LOADS:
        name = f"ripple_{load / 1e3:.0f}k"
        rfbench.simulate(folder, name, ripple_deck(head, load, f"{name}.txt", corner))
        t, columns = rfbench.read(folder / f"{name}.txt", ["vout"])
        try:
            results[load] = measure(t, columns["vout"], name)
        except ValueError as failure:
            sys.exit(f"ripple into {load:g} ohm: {failure}")
        swing, level = results[load]
        print(f"vout_{load / 1e3:.0f}k_v = {level:.4f}")
        print(f"ripple_{load / 1e3:.0f}k_mv = {swing * 1e3:.3f}")
    load = worst(results)
    print(f"worst_load_kohm = {load / 1e3:.0f}")
    print(f"ripple_mv = {results[load][0] * 1e3:.3f}")


if __name__ == "__main__":
    main()
