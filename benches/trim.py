"""Production trim search and the strap lines that set a code."""

import sys

import numpy as np

import rfbench

P_DBM = -10
SEARCH_TEMP = 27
HOLD_V = 1.0
SOURCE_OHM = 100
LOAD_OHM = 100e3
CODES = range(8)
NOMINAL = 4

# With VOUT held, the RF envelope can rise in 0.05 us and the delivered current is
# read over the last 0.1 us (91 RF periods) of a 0.35 us run.
RAMP = 0.05e-6
DWELL = 0.35e-6
WINDOW = 0.1e-6

# Time constants of a run with VOUT held. The hold nodes and the RF envelope settle
# within HELD_TAU. The trim gates and drivers then drift for microseconds, at 0.05 to
# 0.2 uA/us after 0.4 us, which DRIFT_TAU bounds.
HELD_TAU = 0.2e-6
DRIFT_TAU = 3e-6


def straps(code):
    """Bench resistors that tie each strap to vout (bit set) or vss."""
    lines = []
    for bit in range(3):
        if (code >> bit) & 1:
            lines.append(f"rstrap{bit} vout trim{bit} 1k")
        else:
            lines.append(f"rstrap{bit} trim{bit} 0 1k")
    return "\n".join(lines)


def rf_source(p_dbm=P_DBM, ramp="0.2u"):
    peak = rfbench.emf_peak(p_dbm)
    return (f"bemf emf 0 v = {peak:.6f}*min(time/{ramp}, 1)*sin(2*3.14159265358979*{rfbench.F0}*time)\n"
            "xpkg emf port rf 0 package")


def hold_nodes(level):
    """Initial levels of the rectifier's hold nodes for VOUT at level."""
    return (f"v(xdut.xrect.hold3)={0.75 * level:.3f} v(xdut.xrect.hold2)={0.5 * level:.3f} "
            f"v(xdut.xrect.hold1)={0.25 * level:.3f}")


def transient(stop, vectors, record, step=rfbench.HELD_STEP):
    """Deck tail: the RF transient to stop that writes vectors to record."""
    return rfbench.transient(stop, step) + f"""
.control
save {vectors}
run
wrdata {record} {vectors}
.endc
.end
"""


def search_deck(head, code, record, dwell=DWELL):
    return head + f"""
* production trim: room temperature, the corner's process and passives
.temp {SEARCH_TEMP}

{rf_source(ramp=f"{RAMP:g}")}
xdut rf vout 0 vref trim0 trim1 trim2 pgood sacharvest
cpgood pgood 0 50f
vref_source vref_bench 0 {{vref}}
rref vref_bench vref 10k
{straps(code)}

* tester supply holds VOUT; what it sinks is what the code delivers
vtester tester 0 {HOLD_V}
rtester tester vout {SOURCE_OHM}

.ic v(vout)={HOLD_V} {hold_nodes(HOLD_V)}
""" + transient(dwell, "i(vtester)", record)


def delivered(t, current, end=DWELL, window=WINDOW):
    """Mean current into the tester over the last window before end (positive: delivered)."""
    span = (t > end - window) & (t <= end)
    if t[0] > end - window or t[-1] < end * (1 - 1e-6) or span.sum() < 10:
        raise ValueError(f"the record does not cover {window:g} s before {end:g} s")
    if not np.all(np.isfinite(current[span])):
        raise ValueError("the tester current is not finite")
    return float(np.trapezoid(current[span], t[span]) / (t[span][-1] - t[span][0]))


def held_current(t, current, run, end=DWELL, window=WINDOW, tau=HELD_TAU, load=LOAD_OHM):
    """(delivered current, its slope) of a run with VOUT held, refused while it still moves.

    The current's slope times tau, across the load, must be under the same 2 mV as a
    settled voltage.
    """
    value = delivered(t, current, end, window)
    _, gradient = rfbench.slope(t, np.asarray(current, dtype=float), end, window)
    rfbench.settled(t, np.asarray(current, dtype=float) * load, end, window, tau, run)
    return value, gradient


def settled_run(run, name, dwells=None):
    """(current, slope) from run(dwell) -> (t, current), at the first dwell that settles.

    A run whose current still moves at DWELL is run again, once, twice as long.
    """
    failure = None
    for dwell in dwells or (DWELL, 2 * DWELL):
        t, current = run(dwell)
        try:
            return held_current(t, current, f"{name}, {dwell * 1e6:.2f} us", end=dwell)
        except ValueError as error:
            failure = error
    raise failure


def low_bound(value, gradient, tau=DRIFT_TAU):
    """value lowered by what a falling current can still lose over tau."""
    return value + min(gradient, 0.0) * tau


def best(currents):
    """Code with the largest delivered current; the lower code on a tie."""
    if not currents:
        raise ValueError("no code was run")
    return max(sorted(currents), key=lambda code: currents[code])


def climb(measure, start=NOMINAL, codes=CODES):
    """Codes measured by a climb from start towards more current, as {code: current}.

    start and its neighbours are measured first, and the climb goes on while the next code
    delivers more, or as much when stepping down, since the lower code wins a tie. On a
    curve with one peak this finds the same code as measuring every one.
    """
    currents = {}

    def current(code):
        if code not in currents:
            currents[code] = measure(code)
        return currents[code]

    for code in (start - 1, start, start + 1):
        if code in codes:
            current(code)
    peak = best(currents)
    if peak == start:
        return currents
    step = 1 if peak > start else -1
    while peak + step in codes:
        gain = current(peak + step) - currents[peak]
        if gain > 0 or (gain == 0 and step < 0):
            peak += step
        else:
            break
    return currents


def search(folder, head, codes=CODES):
    """Run the trim search and return (code, {code: delivered current in A})."""
    def measure(code):
        name = f"trim_code{code}"

        def run(dwell):
            rfbench.simulate(folder, name, search_deck(head, code, f"{name}.txt", dwell))
            t, columns = rfbench.read(folder / f"{name}.txt", ["i"])
            return t, columns["i"]

        try:
            return settled_run(run, f"trim code {code}")[0]
        except ValueError as error:
            sys.exit(f"trim search, code {code}: {error}")

    currents = climb(measure, NOMINAL, codes)
    return best(currents), currents


def trimmed_code(folder, head):
    """Run the search, print each code's current and the code chosen, and return it."""
    code, currents = search(folder, head)
    for each, current in sorted(currents.items()):
        print(f"trim_code{each}_ua = {current * 1e6:.4f}")
    print(f"trim_code = {code}")
    return code
