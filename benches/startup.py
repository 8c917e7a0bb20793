#!/usr/bin/env python3
"""Cold start at -10 dBm and the corner's trimmed code: current margin and the low start."""

import sys

import rfbench
import trim

LOAD_OHM = 100e3

# A cold start into a 100 nF store is slow against the trim drivers, so each level runs
# from its own operating point with VOUT held. The curve is nearly straight below 0.6 V
# and above 0.8 V, and dips where the drivers turn on (0.60 to 0.72 V over the corners),
# which at ss_cold comes within 0.3 uA of the figure at 1.0 V.
LEVELS = [0.1, 0.6, 0.65, 0.675, 0.7, 0.725, 0.75, 0.8, 1.0]

# Away from 1.0 V and 27 C the delivered current still falls by 0.1 uA/us or more at
# 0.35 us, so a level runs 0.7 us, and 1.4 us if it has not settled by then.
LEVEL_DWELLS = (0.7e-6, 1.4e-6)

# start level and run length; from 0.3 V the bias and PGOOD switch on near 1.5 us and
# VOUT then falls back onto its level
LOW_STARTS = {0.3: 3.0e-6, 1.0: 2.0e-6}
RELEASE = 0.1e-6
SETTLE_WINDOW = 0.1e-6

# slowest time constant of a low-start run: the hold capacitance against the load and
# the rectifier, about 0.36 us at tt
LOW_TAU = 0.4e-6


def level_name(level):
    return f"margin_{round(level * 1000):04d}"


def margin_deck(head, code, level, record, dwell=trim.DWELL):
    return head + f"""
{trim.rf_source(ramp=f"{trim.RAMP:g}")}
xdut rf vout 0 vref trim0 trim1 trim2 pgood sacharvest
cpgood pgood 0 50f
{trim.straps(code)}

* VOUT forced; what the source sinks is what the rectifier gives beyond the IP
vforce force 0 {level:.4f}
rforce force vout 10

* vref is valid above VOUT 0.5 V and follows VOUT below it
bref vref_bench 0 v = min(v(vout), {{vref}})
rref vref_bench vref 10k

.ic v(vout)={level:.4f} {trim.hold_nodes(level)}
""" + trim.transient(dwell, "i(vforce)", record)


def margin(held, level, load=LOAD_OHM):
    """Current beyond the load at a forced level from (current, slope), less what its
    fall can still take over trim.DRIFT_TAU, so that a short run errs low."""
    value, gradient = held
    return trim.low_bound(value, gradient) - level / load


def worst(values):
    """(key, value) of the lowest value; the first key in order on a tie."""
    if not values:
        raise ValueError("no values")
    key = min(sorted(values), key=lambda k: values[k])
    return key, values[key]


def low_deck(head, code, start, settle, record):
    return head + f"""
{trim.rf_source(ramp=f"{trim.RAMP:g}")}
xdut rf vout 0 vref trim0 trim1 trim2 pgood sacharvest
rload vout 0 {LOAD_OHM:g}
cpgood pgood 0 50f
{trim.straps(code)}
bref vref_bench 0 v = min(v(vout), {{vref}})
rref vref_bench vref 10k

* VOUT is held at its start until the RF envelope is up, since the hold capacitance
* alone would lose half its charge into the load during the rise
vprecharge precharge 0 {start}
sprecharge vout precharge release 0 precharge_switch
vrelease release 0 pwl(0 1 {RELEASE:g} 1 {RELEASE + 10e-9:g} 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
.ic v(vout)={start} {trim.hold_nodes(start)}
""" + trim.transient(settle, "v(vout)", record)


def main():
    folder, head = rfbench.header("cold start at -10 dBm, trimmed")
    code = trim.trimmed_code(folder, head)

    # margin with VOUT forced, one run a level
    found = {}
    for level in LEVELS:
        name = level_name(level)

        def run(dwell):
            rfbench.simulate(folder, name, margin_deck(head, code, level, f"{name}.txt", dwell))
            t, columns = rfbench.read(folder / f"{name}.txt", ["i"])
            return t, columns["i"]

        try:
            found[level] = margin(trim.settled_run(run, name, LEVEL_DWELLS), level)
        except ValueError as error:
            sys.exit(f"startup, {name}: {error}")
        print(f"{name}_ua = {found[level] * 1e6:.4f}")
    level, value = worst(found)
    print(f"margin_level_v = {level:.3f}")
    print(f"margin_ua = {value * 1e6:.4f}")

    # settled VOUT from a low and a high start
    settled = {}
    for start, settle in LOW_STARTS.items():
        name = f"low_start_{round(start * 100):03d}"
        rfbench.simulate(folder, name, low_deck(head, code, start, settle, f"{name}.txt"))
        t, columns = rfbench.read(folder / f"{name}.txt", ["vout"])
        try:
            settled[start] = rfbench.settled(t, columns["vout"], settle, SETTLE_WINDOW, LOW_TAU,
                                             f"VOUT from {start} V")
        except ValueError as error:
            sys.exit(f"startup, {name}: {error}")
        print(f"vout_from_{round(start * 100):03d}_v = {settled[start]:.4f}")
    print(f"low_start_mv = {abs(settled[0.3] - settled[1.0]) * 1e3:.2f}")


if __name__ == "__main__":
    main()
