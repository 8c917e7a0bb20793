#!/usr/bin/env python3
"""Whole harvester at -10 dBm and the corner's trimmed code: PGOOD trip from 0.85 V on 100 pF, and the low start."""

import sys

import numpy as np

import rfbench
import trim

START = 0.85
END = 10e-6
LOAD_OHM = 100e3

# Low start: VOUT settled from 0.3 V against VOUT settled from 1.0 V, hold capacitance
# only. From 0.3 V the bias and PGOOD switch on near 1.5 us, and VOUT then falls back
# onto its level. Run lengths in seconds.
LOW_STARTS = {0.3: 3.2e-6, 1.0: 2.5e-6}
RELEASE = 0.1e-6
SETTLE_WINDOW = 0.1e-6

# slowest time constant of a low-start run: the hold capacitance against the load and
# the rectifier, about 0.36 us at tt
LOW_TAU = 0.4e-6


def whole_deck(head, code, record):
    return head + f"""
{trim.rf_source()}
xdut rf vout 0 vref trim0 trim1 trim2 pgood sacharvest
{trim.straps(code)}

* store and load off-core
cstore vout 0 100p
rload vout 0 100k
cpgood pgood 0 50f

vref_source vref_bench 0 {{vref}}
rref vref_bench vref 10k

.ic v(vout)={START} {trim.hold_nodes(START)}
{rfbench.transient(END)}

* The run stops once PGOOD has passed the fall tap (0.69 of VOUT), which is beyond the
* VOUT/2 that the trip is read at; without a trip it runs the full 10 us.
.control
save v(vout) v(pgood) v(xdut.tap_fall)
stop when v(pgood) > v(xdut.tap_fall)
run
wrdata {record} v(vout) v(pgood)
.endc
.end
"""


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
* alone would lose much of its charge into the load during the rise
vprecharge precharge 0 {start}
sprecharge vout precharge release 0 precharge_switch
vrelease release 0 pwl(0 1 {RELEASE:g} 1 {RELEASE + 10e-9:g} 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
.ic v(vout)={start} {trim.hold_nodes(start)}
""" + trim.transient(settle, "v(vout)", record)


def trip_time(t, vout, pgood):
    """First time PGOOD rises above VOUT/2, interpolated; None when it never does.

    PGOOD must start below VOUT/2, so that a record that begins high is not read
    as a trip at its first sample.
    """
    if len(t) < 2 or not (len(t) == len(vout) == len(pgood)):
        raise ValueError("the record is too short or ragged")
    excess = pgood - vout / 2
    if not np.all(np.isfinite(excess)):
        raise ValueError("the record holds a value that is not finite")
    if excess[0] > 0:
        raise ValueError("PGOOD is high at the start of the record")
    above = np.flatnonzero(excess > 0)
    if not len(above):
        return None
    k = above[0]
    return float(t[k - 1] + (t[k] - t[k - 1]) * -excess[k - 1] / (excess[k] - excess[k - 1]))


def main():
    folder, head = rfbench.header("whole harvester at -10 dBm, trimmed")
    code = trim.trimmed_code(folder, head)

    rfbench.simulate(folder, "whole", whole_deck(head, code, "whole.txt"))
    t, columns = rfbench.read(folder / "whole.txt", ["vout", "pgood"])
    try:
        trip = trip_time(t, columns["vout"], columns["pgood"])
    except ValueError as error:
        sys.exit(f"whole: {error}")
    if trip is None and t[-1] < END * (1 - 1e-6):
        sys.exit(f"whole: the run stopped at {t[-1] * 1e6:.3f} us with no trip in its record")
    end = t >= t[-1] - 0.1e-6
    print(f"vout_end_v = {float(np.mean(columns['vout'][end])):.4f}")
    # a run with no trip prints a time that fails both rows
    print(f"pg_trip_us = {trip * 1e6 if trip is not None else 99:.3f}")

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
            sys.exit(f"whole, {name}: {error}")
        print(f"vout_from_{round(start * 100):03d}_v = {settled[start]:.4f}")
    print(f"low_start_mv = {abs(settled[0.3] - settled[1.0]) * 1e3:.2f}")


if __name__ == "__main__":
    main()
