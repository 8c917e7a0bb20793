#!/usr/bin/env python3
"""Cold start at -10 dBm and the corner's trimmed code: current margin and the low start."""

import sys

import rfbench
import trim

LOAD_OHM = 100e3

# A cold start into a 100 nF store is slow against the trim drivers, so each level runs
# from its own operating point. Fine steps around the drivers' turn-on (0.60 to 0.72 V
# over the corners) and the VOUT that the all-off bank reaches on its own (0.71 to 0.82 V).
LEVELS = [0.1, 0.5, 0.6, 0.65] + [round(0.675 + 0.025 * k, 3) for k in range(8)] + [0.9, 1.0]
DWELL = 0.6e-6
WINDOW = 0.2e-6

# start level and run length; from 0.3 V the bias and PGOOD switch on near 2.5 us
LOW_STARTS = {0.3: 4e-6, 1.0: 2.5e-6}
MOVING = 2e-3


def level_name(level):
    return f"margin_{round(level * 1000):04d}"


def margin_deck(head, code, level, record):
    return head + f"""
{trim.rf_source()}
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
""" + trim.transient(DWELL, "i(vforce)", record)


def margin(t, current, level, end=DWELL, window=WINDOW, load=LOAD_OHM):
    """Current beyond the load at a forced level, from the last window of its run."""
    return trim.delivered(t, current, end, window) - level / load


def worst(values):
    """(key, value) of the lowest value; the first key in order on a tie."""
    if not values:
        raise ValueError("no values")
    key = min(sorted(values), key=lambda k: values[k])
    return key, values[key]


def low_deck(head, code, start, settle, record):
    return head + f"""
{trim.rf_source()}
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
vrelease release 0 pwl(0 1 0.4u 1 0.41u 0)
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
        rfbench.simulate(folder, name, margin_deck(head, code, level, f"{name}.txt"))
        t, columns = rfbench.read(folder / f"{name}.txt", ["i"])
        try:
            found[level] = margin(t, columns["i"], level)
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
            level, drift = rfbench.drift(t, columns["vout"], settle)
        except ValueError as error:
            sys.exit(f"startup, {name}: {error}")
        if drift > MOVING:
            sys.exit(f"startup: VOUT from {start} V still moving by {drift * 1e3:.2f} mV")
        settled[start] = level
        print(f"vout_from_{round(start * 100):03d}_v = {level:.4f}")
    print(f"low_start_mv = {abs(settled[0.3] - settled[1.0]) * 1e3:.2f}")


if __name__ == "__main__":
    main()
