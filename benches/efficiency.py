#!/usr/bin/env python3
"""Efficiency at -10 dBm, code 4, against load: output power over available power."""

import sys

import rfbench
from sacharvest import waves

P_DBM = -10
LOADS = [50e3, 100e3, 150e3, 200e3, 300e3]
DWELL = 3e-6
PERIODS = 20
MOVING = 2e-3
P_OUT_GUESS = 12e-6    # sets each load's start level, sqrt(P R), below the clamp


def run_load(folder, head, load):
    peak = rfbench.emf_peak(P_DBM)
    name = f"efficiency_{load / 1e3:.0f}k"
    start = min(1.7, (P_OUT_GUESS * load) ** 0.5)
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

* VOUT is held near its settled level until the RF envelope is up, since the hold
* capacitance alone would lose half its charge into the load during the 0.2 us rise
vprecharge precharge 0 {start:.3f}
sprecharge vout precharge release 0 precharge_switch
vrelease release 0 pwl(0 1 0.4u 1 0.41u 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
.ic v(xdut.xrect.hold3)={0.75 * start:.3f} v(xdut.xrect.hold2)={0.5 * start:.3f} v(xdut.xrect.hold1)={0.25 * start:.3f}
.options method=gear
.tran 10p {DWELL:.4e} 0 50p
.control
save v(vout)
run
let iload = v(vout)/{load:.6g}
wrdata {name}.txt v(vout) iload
.endc
.end
"""
    rfbench.simulate(folder, name, deck)
    t, columns = rfbench.read(folder / f"{name}.txt", ["vout", "iload"])
    _, drift = rfbench.drift(t, columns["vout"], DWELL)
    if drift > MOVING:
        print(f"efficiency: VOUT still moving by {drift * 1e3:.2f} mV into {load:g} ohm",
              file=sys.stderr)
        return None
    return waves.efficiency(t, columns["vout"], columns["iload"],
                            waves.available_power(peak, rfbench.Z0), PERIODS, rfbench.F0)


def main():
    folder, head = rfbench.header("efficiency at -10 dBm against load")
    results = {}
    for load in LOADS:
        figures = run_load(folder, head, load)
        print(f"settled_{load / 1e3:.0f}k = {int(figures is not None)}")
        if figures is not None:
            results[load] = figures["efficiency_pct"]
            print(f"efficiency_{load / 1e3:.0f}k_pct = {results[load]:.2f}")
    if not results:
        sys.exit("efficiency: VOUT settled into no load")

    # A load whose VOUT never settles is left out of the best, and its settled_ flag says so.
    best = rfbench.lowest({load: (-value,) for load, value in results.items()}, 0)
    print(f"best_load_kohm = {best / 1e3:.0f}")
    print(f"efficiency_pct = {results[best]:.2f}")


if __name__ == "__main__":
    main()
