#!/usr/bin/env python3
"""Whole harvester at -10 dBm and the corner's trimmed code: PGOOD trip from 0.85 V on 100 pF,
then the low start from 0.3 V on the hold capacitance at the same code."""

import sys

import numpy as np

import lowstart
import rfbench
import trim

START = 0.85
END = 10e-6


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
{rfbench.transient(END, rfbench.STORE_STEP)}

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
    # With no trip there is no time to print; both rows then count the run as unmeasured,
    # which fails them.
    if trip is None:
        print(f"whole: PGOOD did not rise within {END * 1e6:g} us, so no pg_trip_us")
    else:
        print(f"pg_trip_us = {trip * 1e6:.3f}")

    # the low start shares the trim search
    lowstart.low_start(folder, head, code)


if __name__ == "__main__":
    main()
