"""Low start at -10 dBm and the corner's trimmed code: VOUT settled from 0.3 V against the level it keeps from above.

The whole bench runs it after its own run, at the code that its trim search found."""

import sys

import harvest
import rfbench
import trim

LOAD_OHM = 100e3

# From 0.3 V the bias and PGOOD switch on near 1.5 us, and VOUT then falls back onto its
# level. The hold capacitance against the load and the rectifier gives the slowest time
# constant of the run, about 0.36 us at tt.
START = 0.3
SETTLE = 3.2e-6
RELEASE = 0.1e-6
SETTLE_WINDOW = 0.1e-6
TAU = 0.4e-6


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
{rfbench.precharge(start, RELEASE)}
.ic v(vout)={start} {trim.hold_nodes(start)}
""" + trim.transient(settle, "v(vout)", record, rfbench.MAX_STEP)


def low_start(folder, head, code):
    """Print VOUT settled from START, the level kept from above and their difference."""
    # free run from below the trim drivers' turn-on
    name = f"low_start_{round(START * 100):03d}"
    rfbench.simulate(folder, name, low_deck(head, code, START, SETTLE, f"{name}.txt"))
    t, columns = rfbench.read(folder / f"{name}.txt", ["vout"])
    try:
        low = rfbench.settled(t, columns["vout"], SETTLE, SETTLE_WINDOW, TAU,
                              f"VOUT from {START} V")
    except ValueError as error:
        sys.exit(f"low start, {name}: {error}")
    print(f"vout_from_{round(START * 100):03d}_v = {low:.4f}")

    # The level kept from above comes from held runs whose hold nodes and drivers start at
    # their level, as in the harvest bench, which saves a free run from 1.0 V.
    def measure(level):
        return harvest.hold(folder, head, code, level, LOAD_OHM, prefix="lowstart")

    try:
        high, points, _ = harvest.operating_point(measure, guess=max(low, harvest.FLOOR))
    except ValueError as error:
        sys.exit(f"low start, held runs: {error}")
    if high is None:
        sys.exit(f"low start: held at code {code}, the IP delivers less than the load at "
                 f"{harvest.FLOOR} V, so no level is kept from above")
    print(f"held_runs = {len(points)}")
    print(f"vout_held_v = {high:.4f}")
    print(f"low_start_mv = {abs(low - high) * 1e3:.2f}")
