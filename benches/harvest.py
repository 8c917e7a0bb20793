#!/usr/bin/env python3
"""-10 dBm into 100 kohm through every trim code: VOUT and large-signal S11."""

import math
import sys

import rfbench
from sacharvest import waves

P_DBM = -10
DWELL = 2.0e-6           # over 6 time constants of VOUT, about 0.3 us on the hold capacitance
PERIODS = 20
MOVING = 2e-3            # VOUT change over the last 0.1 us that counts as still moving
START = 1.25             # VOUT and the hold nodes start near their settled level
LATE = 1.0e-6            # end of the run in which a code that does not settle is watched

# Every code gets its own run from the same start. With the straps on VOUT a detuned
# code pulls VOUT down and weakens its own switches, so a reading in one long run
# would depend on the code before it.


def run_code(folder, head, code):
    peak = rfbench.emf_peak(P_DBM)
    levels = [f"{(code >> bit) & 1}" for bit in range(3)]
    deck = head + f"""
bemf emf 0 v = {peak:.6f}*min(time/0.2u, 1)*sin(2*3.14159265358979*{rfbench.F0}*time)
xpkg emf port rf 0 package
xdut rf vout 0 vref trim0 trim1 trim2 pgood sacharvest
rload vout 0 100k
cpgood pgood 0 50f
vref_source vref_bench 0 {{vref}}
rref vref_bench vref 10k

* straps tied to vout or vss through 1 kohm
bstrap0 strap0 0 v = v(vout)*{levels[0]}
bstrap1 strap1 0 v = v(vout)*{levels[1]}
bstrap2 strap2 0 v = v(vout)*{levels[2]}
rstrap0 strap0 trim0 1k
rstrap1 strap1 trim1 1k
rstrap2 strap2 trim2 1k

* VOUT is held near its settled level until the RF envelope is up, since the hold
* capacitance alone would lose half its charge into the load during the 0.2 us rise
vprecharge precharge 0 {START}
sprecharge vout precharge release 0 precharge_switch
vrelease release 0 pwl(0 1 0.4u 1 0.41u 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
.ic v(xdut.xrect.hold3)={0.75 * START} v(xdut.xrect.hold2)={0.5 * START} v(xdut.xrect.hold1)={0.25 * START}
.options method=gear
.tran 10p {DWELL:.4e} 0 50p
.control
save v(emf) v(port) v(vout)
run
let iport = (v(emf) - v(port))/50
wrdata harvest_code{code}.txt v(port) iport v(vout)
.endc
.end
"""
    rfbench.simulate(folder, f"harvest_code{code}", deck)
    t, columns = rfbench.read(folder / f"harvest_code{code}.txt", ["v", "i", "vout"])
    vout, drift = rfbench.drift(t, columns["vout"], DWELL)
    late = t > DWELL - LATE
    peak = float(columns["vout"][late].max())
    if drift <= MOVING:
        s11 = waves.s11(t, columns["v"], columns["i"], rfbench.F0, PERIODS)["s11_db"]
        return vout, s11, True, peak, s11
    return vout, None, False, peak, least_s11(t, columns["v"], columns["i"])


def least_s11(t, v, i):
    """Lowest S11 over windows of PERIODS periods through the last LATE of a run that did
    not settle, each window taken as it stands."""
    window = PERIODS / rfbench.F0
    readings = []
    end = DWELL
    while end - 2 * window >= DWELL - LATE:
        kept = t <= end
        readings.append(waves.s11(t[kept], v[kept], i[kept], rfbench.F0, PERIODS,
                                  tolerance=math.inf)["s11_db"])
        end -= window
    if not readings:
        raise ValueError("no S11 window fits in the end of the run")
    return min(readings)


def best_settled(results):
    """Code with the lowest S11 among those whose VOUT settled; results maps a code to
    (vout, s11, settled, highest VOUT late in the run, lowest S11 of any late window).

    A code far from the tune can leave VOUT cycling across the drivers' turn-on, with no
    steady S11, and such a code can't be the one strapped. It is left out only while no
    late window of it reaches the chosen code's S11 and its VOUT stays below the chosen
    code's level, since otherwise the run can't tell which code is best.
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
            raise ValueError(f"code {code} did not settle and reads {least:.2f} dB in a late "
                             f"window, no worse than code {best}")
        if peak >= vout_best:
            raise ValueError(f"code {code} did not settle and reaches {peak:.4f} V, "
                             f"no lower than code {best}")
    return best


def main():
    folder, head = rfbench.header("harvest at -10 dBm, one trim code")
    results = {}
    for code in range(8):
        vout, s11, settled, peak, least = run_code(folder, head, code)
        results[code] = (vout, s11, settled, peak, least)
        if settled:
            print(f"code{code}_vout_v = {vout:.4f}")
            print(f"code{code}_s11_db = {s11:.2f}")
        else:
            print(f"harvest: code {code} did not settle, VOUT up to {peak:.4f} V and S11 down "
                  f"to {least:.2f} dB over the last {LATE * 1e6:g} us")

    try:
        best = best_settled(results)
    except ValueError as error:
        sys.exit(f"harvest: {error}")
    print(f"best_code = {best}")
    print(f"vout_v = {results[best][0]:.4f}")
    print(f"s11_db = {results[best][1]:.2f}")
    if results[4][2]:
        print(f"vout_code4_v = {results[4][0]:.4f}")


if __name__ == "__main__":
    main()
