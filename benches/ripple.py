#!/usr/bin/env python3
"""Settled VOUT ripple at -10 dBm, code 4, into light loads near the clamp's turn-on."""

import sys

import numpy as np

import rfbench

P_DBM = -10
LOADS = [300e3, 1e6]
START = 1.6
RELEASE = 0.4e-6
SETTLE = 2.5e-6
WINDOW = 0.6e-6
MOVING = 1e-3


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


def run_load(folder, head, load):
    peak = rfbench.emf_peak(P_DBM)
    name = f"ripple_{load / 1e3:.0f}k"
    end = SETTLE + WINDOW
    deck = head + f"""
bemf emf 0 v = {peak:.6f}*min(time/0.2u, 1)*sin(2*3.14159265358979*{rfbench.F0}*time)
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
* lose half its charge into the load during the 0.2 us rise
vprecharge precharge 0 {START:.3f}
sprecharge vout precharge release 0 precharge_switch
vrelease release 0 pwl(0 1 {RELEASE:g} 1 {RELEASE + 10e-9:g} 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
.ic v(xdut.xrect.hold3)={0.75 * START:.3f} v(xdut.xrect.hold2)={0.5 * START:.3f} v(xdut.xrect.hold1)={0.25 * START:.3f}
.options method=gear
.tran 10p {end:.4e} 0 50p
.control
save v(vout)
run
wrdata {name}.txt v(vout)
.endc
.end
"""
    rfbench.simulate(folder, name, deck)
    t, columns = rfbench.read(folder / f"{name}.txt", ["vout"])
    return ripple(t, columns["vout"], SETTLE, end)


def main():
    folder, head = rfbench.header("settled VOUT ripple at -10 dBm")
    results = {}
    for load in LOADS:
        try:
            results[load] = run_load(folder, head, load)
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
