#!/usr/bin/env python3
"""Cold start at -10 dBm and the corner's trimmed code: current beyond the load at forced levels."""

import sys

import rfbench
import trim

LOAD_OHM = 100e3

# A cold start into a 100 nF store is slow against the trim drivers, so each level runs
# from its own operating point with VOUT held. The curve is nearly straight below 0.6 V
# and above 0.8 V, and dips where the drivers turn on (0.60 to 0.72 V over the corners),
# which at ss_cold comes within 0.3 uA of the figure at 1.0 V.
LEVELS = [0.1, 0.6, 0.625, 0.65, 0.675, 0.7, 0.725, 0.75, 0.8, 1.0]
TURN_ON = (0.6, 0.75)

# Near the turn-on the delivered current still falls by 0.1 uA/us at 0.7 us (ss_cold), and
# elsewhere by up to 0.1 uA/us at 0.45 us (0.1 V, tt). A level that has not settled by its
# first dwell runs again twice as long.
TURN_ON_DWELLS = (0.8e-6, 1.6e-6)
DWELLS = (0.5e-6, 1.0e-6)


def dwells(level):
    return TURN_ON_DWELLS if TURN_ON[0] <= level <= TURN_ON[1] else DWELLS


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
            found[level] = margin(trim.settled_run(run, name, dwells(level)), level)
        except ValueError as error:
            sys.exit(f"startup, {name}: {error}")
        print(f"{name}_ua = {found[level] * 1e6:.4f}")
    level, value = worst(found)
    print(f"margin_level_v = {level:.3f}")
    print(f"margin_ua = {value * 1e6:.4f}")


if __name__ == "__main__":
    main()
