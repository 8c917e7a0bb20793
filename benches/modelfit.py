"""Block runs of the extracted front end, and the envelope model fitted to them."""

import sys
from pathlib import Path

import numpy as np

import rfbench
import trim
from rfbench import ROOT
from sacharvest import frontend
from sacharvest.errors import InputError
from sacharvest.largesignal import parallel_rc

OSDI = ROOT / "build" / "model" / "frontend.osdi"

# Fit grid: denser around the -10 dBm design point, where cold start runs, and wide enough
# for the clamp and the strong end. -10 dBm and 1.0 V are left out, since the check is there.
POWERS = [-13, -11, -7, 5]
LEVELS = [0.3, 0.8, 1.2, 1.7]
CHECK = (-10, 1.0)

# 20 ns RF rise from precharged hold nodes; settled within 0.3% at -10 dBm by 0.16 us
RAMP = 20e-9
STOP = 0.16e-6
CHECK_STOP = 0.2e-6
PERIODS = 20

# The check run's current must have settled: its slope over the last 0.05 us times the
# slowest time constant of a block run (about 50 ns at -13 dBm, 28 ns at -10 dBm), across
# 100 kohm, under the 2 mV of every settled reading.
TAU = 0.05e-6
SLOPE_WINDOW = 0.05e-6
LOAD_OHM = 100e3

BANK_STEP = 0.005


def block_deck(head, code, p_dbm, level, stop, record, temp=None):
    """Package, trim bank and rectifier alone, VOUT forced, rf current through a 0 V sense."""
    peak = rfbench.emf_peak(p_dbm)
    temperature = f".temp {temp}\n" if temp is not None else ""
    return head + f"""{temperature}
bemf emf 0 v = {peak:.6f}*min(time/{RAMP:g}, 1)*sin(2*3.14159265358979*{rfbench.F0}*time)
xpkg emf port pad 0 package
vsense pad rf 0
xbank rf trim0 trim1 trim2 0 trim_bank
xrect rf vout 0 rectifier
{trim.straps(code)}
vforce force 0 {level:.4f}
rforce force vout 10
.ic v(vout)={level:.4f} v(xrect.hold3)={0.75 * level:.4f} v(xrect.hold2)={0.5 * level:.4f} v(xrect.hold1)={0.25 * level:.4f}
{rfbench.transient(stop, rfbench.HELD_STEP)}
.control
save i(vforce) v(rf) i(vsense)
run
wrdata {record} i(vforce) v(rf) i(vsense)
.endc
.end
"""


def measure(path, stop, settled=False):
    """(delivered current, rf peak, parallel R, parallel C) over the last PERIODS periods,
    and with settled the slope check of the current."""
    t, columns = rfbench.read(path, ["i", "v", "isense"])
    delivered = trim.delivered(t, columns["i"], stop, PERIODS / rfbench.F0)
    if settled:
        rfbench.settled(t, columns["i"] * LOAD_OHM, stop, SLOPE_WINDOW, TAU, Path(path).stem)
    input_rc = parallel_rc(t, columns["v"], columns["isense"], rfbench.F0, PERIODS)
    return delivered, input_rc["v_peak"], input_rc["r_parallel"], input_rc["c_parallel"]


def run_block(folder, head, code, p_dbm, level, stop=STOP, temp=None, settled=False):
    name = f"block_{code}_{p_dbm:+.0f}dbm_{round(level * 1000):04d}mv" + (
        f"_{temp}c" if temp is not None else "")
    rfbench.simulate(folder, name, block_deck(head, code, p_dbm, level, stop, f"{name}.txt", temp))
    try:
        return measure(folder / f"{name}.txt", stop, settled)
    except (ValueError, InputError) as error:
        sys.exit(f"{name}: {error}")


def search(folder, head):
    """Production trim on the front end alone: the code that delivers most into 1.0 V at 27 C.

    The other blocks draw the same at every code, so they are left out of these runs.
    """
    def measure_code(code):
        return run_block(folder, head, code, trim.P_DBM, trim.HOLD_V, temp=trim.SEARCH_TEMP)[0]

    currents = trim.climb(measure_code)
    return trim.best(currents), currents


def bank_sweep(folder, head, code):
    """Small-signal admittance of the bank on rf at f0 against VOUT, from 0 to 1.95 V.

    rf is fed through the 50 ohm source, L1 and the pad, as in every run, and the bank's
    admittance is the current through the sense source over the voltage on rf.
    """
    name = f"bank_{code}"
    deck = head + f"""
vemf emf 0 dc 0 ac 1
xpkg emf port pad 0 package
vsense pad rf 0
xbank rf trim0 trim1 trim2 0 trim_bank
vsupply vout 0 dc 0
{trim.straps(code)}
.control
let level = 0
while level < 1.955
  alter vsupply dc = $&level
  ac lin 1 {rfbench.F0:g} {rfbench.F0:g}
  let admittance = i(vsense) / v(rf)
  let conductance = real(admittance)
  let susceptance = imag(admittance)
  echo bank_point $&level $&conductance $&susceptance
  destroy all
  let level = level + {BANK_STEP}
end
.endc
.end
"""
    log = rfbench.simulate(folder, name, deck)
    rows = []
    for line in log.splitlines():
        if line.startswith("bank_point"):
            try:
                rows.append([float(field) for field in line.split()[1:4]])
            except ValueError:
                sys.exit(f"{name}: unreadable line {line!r}")
    expected = int(1.955 / BANK_STEP) + 1
    if len(rows) < expected - 1:
        sys.exit(f"{name}: {len(rows)} of about {expected} levels in the log")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def fit_corner(folder, head, temp):
    """Trim code, fitted parameters and the grid's runs at this corner."""
    code, currents = search(folder, head)
    for each, current in sorted(currents.items()):
        print(f"trim_code{each}_ua = {current * 1e6:.4f}")
    print(f"trim_code = {code}")

    levels, admittance = bank_sweep(folder, head, code)
    points = []
    for p_dbm in POWERS:
        for level in LEVELS:
            points.append((p_dbm, level) + run_block(folder, head, code, p_dbm, level))
    try:
        bank = frontend.fit_bank(levels, admittance)
        parameters = frontend.fit(points, bank, temp)
    except InputError as error:
        sys.exit(f"model fit: {error}")
    return code, parameters, np.array(points)


def fit_errors(parameters, points, temp):
    """Model current against each grid run, in percent of the larger of the run's and 1 uA."""
    errors = []
    for p_dbm, level, delivered, *_ in points:
        predicted = frontend.solve(parameters, p_dbm, level, temp)["iout"]
        errors.append(100 * (predicted - delivered) / max(abs(delivered), 1e-6))
    return np.array(errors)


def model_head(parameters, title, temp):
    """Deck head that defines frontend_fit, to be run with osdi_control() in .control."""
    if not OSDI.exists():
        sys.exit(f"{OSDI} is missing: run `make model`")
    return f"""* {title}
.temp {temp}
{frontend.model_card("frontend_fit", parameters)}
"""


def osdi_control():
    return f"pre_osdi {OSDI}"


def core_blocks(store, load):
    """The divider, bias, clamp and pgood on vout, with the store and the load."""
    return f"""xdiv vout tap_fall tap_rise tap_clamp 0 divider
xbias vout ibias_pg ibias_clamp 0 bias
xclamp vout tap_clamp vref ibias_clamp 0 clamp
xpg vout tap_rise tap_fall vref ibias_pg pgood 0 pgood
cpgood pgood 0 50f
cstore vout 0 {store:g}
rload vout 0 {load:g}"""
