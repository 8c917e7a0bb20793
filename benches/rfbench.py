"""Shared parts of the RF command benches: deck header, source, run and read."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sacharvest import wrdata  # noqa: E402
from sacharvest.phase import period_averages  # noqa: E402

F0 = 915e6
PERIOD = 1 / F0
Z0 = 50.0

# Every RF run integrates with the trapezoidal rule, at the largest step that agrees with a
# 5 ps reference within 1% of delivered current and 2 mV of VOUT at -10 and +5 dBm, at tt
# and ss_cold. A VOUT left free on the hold capacitance and read as a level needs 20 ps or
# less a step (a 55th of the RF period): at 30 ps it read 2.9 mV high at tt, because near
# its level the surplus current changes by only about 21 uA/V. A current read with VOUT
# held needs 30 ps (at 40 ps it read 1.1% low at +5 dBm). A VOUT on the 100 pF store is
# within 0.9 mV at 40 ps, where the largest device voltages read up to 3 mV low against
# 1.6 mV at 30 ps. Gear at 50 ps lost 8% of the delivered current at -10 dBm; the design
# notes give the comparison for each bench.
METHOD = "trap"
MAX_STEP = 20e-12
HELD_STEP = 30e-12
STORE_STEP = 40e-12

# a settled reading may still be this far from its level: final slope times the slowest
# time constant of the run
SETTLED_V = 2e-3


def emf_peak(p_dbm):
    """EMF peak of a 50 ohm source that makes p_dbm available."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (p_dbm / 10))


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        sys.exit(f"{missing.args[0]} is not set; this bench runs under signoff")


def header(title):
    folder, head, netlist = environment()
    return folder, f"""* {title}
.include {head}
.include {netlist}
.include {ROOT}/ip/sacharvest.spice
.include {ROOT}/benches/package.spice
"""


def drift(t, v, end, window=0.1e-6):
    """Change of the mean of v over the last window before end against the window before."""
    last = (t > end - window) & (t <= end)
    before = (t > end - 2 * window) & (t <= end - window)
    if t[0] > end - 2 * window or t[-1] < end or not last.any() or not before.any():
        raise ValueError(f"the record does not cover {2 * window:g} s before {end:g} s")
    return float(np.mean(v[last])), abs(float(np.mean(v[last])) - float(np.mean(v[before])))


def transient(stop, step=MAX_STEP, start=0.0):
    """Deck lines that run the transient of an RF bench to stop, at most step a step."""
    return (f".options method={METHOD}\n"
            f".tran 10p {stop:.4e} {start:.4e} {step:.4g}")


def precharge(level, release):
    """Deck lines that hold VOUT at level through 10 ohm until release, then let it go."""
    return f"""vprecharge precharge 0 {level:.4g}
sprecharge vout precharge release 0 precharge_switch
vrelease release 0 pwl(0 1 {release:g} 1 {release + 10e-9:g} 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12"""


def slope(t, v, end, window):
    """(mean of v over the window before end, slope of the RF-period means in that window).

    The slope is a least-squares line through the means of the whole RF periods in the
    window, so the RF ripple itself does not count as movement.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("the record is ragged or holds values that are not finite")
    if (np.diff(t) <= 0).any():
        raise ValueError("time does not increase")
    means = period_means(t, v, end - window, end)
    if len(means) < 4:
        raise ValueError(f"the window of {window:g} s holds too few RF periods")
    centres = end - (np.arange(len(means), 0, -1) - 0.5) / F0
    gradient = float(np.polyfit(centres, means, 1)[0])
    return float(np.mean(means)), gradient


def settled(t, v, end, window, tau, run, limit=SETTLED_V):
    """Level of v before end, refused while its final slope times tau exceeds limit.

    tau is the slowest time constant of the run, so slope times tau is about how far the
    level still has to go.
    """
    if not (math.isfinite(tau) and tau > 0):
        raise ValueError(f"the time constant must be positive, got {tau:g}")
    level, gradient = slope(t, v, end, window)
    if abs(gradient) * tau > limit:
        raise ValueError(f"{run}: still moving {gradient * 1e-3:.3g} V/ms, "
                         f"{abs(gradient) * tau * 1e3:.2f} mV over {tau * 1e6:.3g} us, "
                         f"more than {limit * 1e3:g} mV")
    return level


def lowest(results, index):
    """Key of the entry whose tuple has the lowest value at index; the first one on a tie."""
    if not results:
        raise ValueError("no results to choose from")
    return min(results, key=lambda key: results[key][index])


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if (result.returncode != 0 or "simulation(s) aborted" in result.stdout
            or "timestep too small" in result.stdout + result.stderr):
        sys.exit(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return result.stdout


def read(path, names):
    return wrdata.read(path, names)


def measures(log):
    """{name: value} from the "name = number" lines of an ngspice log; a later line wins."""
    values = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=\s|$)", log):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            pass
    return values


def need(values, name, run):
    """The measure name from values, or ValueError when it is missing or not finite."""
    if name not in values or not math.isfinite(values[name]):
        raise ValueError(f"the measure {name} is missing from the {run} run")
    return values[name]


def period_means(t, v, start, stop, f0=F0):
    """Means of v over the whole RF periods that end at stop and fit after start."""
    periods = math.floor((stop - start) * f0 + 1e-9)
    if periods < 1:
        raise ValueError(f"no whole period between {start:g} and {stop:g} s")
    slack = 1e-3 / f0
    if t[0] > stop - periods / f0 + slack or t[-1] < stop - slack:
        raise ValueError(f"the record does not cover {start:g} to {stop:g} s")
    edges = stop - np.arange(periods, -1, -1) / f0
    return period_averages(t, v, edges)


def period_mean(t, v, start, stop, f0=F0):
    """Mean of v over the whole RF periods between start and stop."""
    return float(np.mean(period_means(t, v, start, stop, f0)))
