#!/usr/bin/env python3
"""VOUT against available power on the fitted front-end model, -20 to +5 dBm into 100 kohm."""

import csv
import os
import sys

import modelfit
import rfbench
from settling import settling

POWERS = list(range(-20, 6))
LOAD_OHM = 100e3
LEVEL_V = 1.0

# One rising staircase of power in a single transient. The kit's res_xhigh_po can hand the
# divider and bias a false DC operating point, so each level is reached from the one below
# rather than solved. A 1 nF store keeps each step's time constant near 0.1 ms.
STORE = 1e-9
START = -60
EDGE = 1e-6
FIRST = 3e-3
DWELL = 1.5e-3
WINDOW = 0.2e-3
SETTLE_MV = 0.5
MAX_STEP = 5e-6

COLUMNS = ["pav_dbm", "vout_v", "iout_ua", "efficiency_pct", "s11_db", "settled", "drift_mv",
           "extrapolated"]


def staircase(powers=POWERS, first=FIRST, dwell=DWELL):
    """(dBm, start, end) of each step; a step starts with its edge and ends at the next one."""
    steps = []
    start = 0.0
    for index, p_dbm in enumerate(powers):
        end = start + (first if index == 0 else dwell)
        steps.append((p_dbm, start, end))
        start = end
    return steps


def envelope(steps):
    """PWL points of the power in dBm, each step rising from the level before it in EDGE."""
    points = []
    previous = START
    for p_dbm, start, _ in steps:
        points += [(start, previous), (start + EDGE, p_dbm)]
        previous = p_dbm
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


def sweep_deck(head, parameters, temp, steps, record):
    model = modelfit.model_head(parameters, "power sweep", temp).split("\n", 1)[1]
    stop = steps[-1][2]
    return head + model + f"""
* available power in dBm, one step a level
vpower pav 0 pwl({envelope(steps)})
nfrontend pav out 0 peak rp cp s11 frontend_fit
vsense out vout 0

{modelfit.core_blocks(STORE, LOAD_OHM)}

* vref is valid above VOUT 0.5 V and follows VOUT below it
bref vref_bench 0 v = min(v(vout), {{vref}})
rref vref_bench vref 10k

.ic v(vout)=0
.tran {MAX_STEP / 4:g} {stop:g} 0 {MAX_STEP:g}
.control
{modelfit.osdi_control()}
save v(vout) i(vsense) v(s11)
run
wrdata {record} v(vout) i(vsense) v(s11)
.endc
.end
"""


def extrapolation(p_dbm, vout):
    """Which of the model's inputs lies outside its fit grid at this point."""
    outside = []
    if not min(modelfit.POWERS) <= p_dbm <= max(modelfit.POWERS):
        outside.append("power")
    if not min(modelfit.LEVELS) <= vout <= max(modelfit.LEVELS):
        outside.append("vout")
    return " and ".join(outside) or "no"


def step_rows(t, columns, steps, window=WINDOW, tolerance_mv=SETTLE_MV, load_ohm=LOAD_OHM):
    """One row a step, from the last window before the step's end; every step is kept."""
    rows = []
    for p_dbm, _, end in steps:
        vout, drift = settling(t, columns["vout"], end, window)
        iout, _ = settling(t, columns["iout"], end, window)
        s11, _ = settling(t, columns["s11"], end, window)
        available = 1e-3 * 10 ** (p_dbm / 10)
        rows.append({
            "pav_dbm": p_dbm,
            "vout_v": vout,
            "iout_ua": iout * 1e6,
            "efficiency_pct": 100 * vout ** 2 / load_ohm / available,
            "s11_db": s11,
            "settled": abs(drift) * 1e3 <= tolerance_mv,
            "drift_mv": drift * 1e3,
            "extrapolated": extrapolation(p_dbm, vout),
        })
    return rows


def at_power(rows, p_dbm):
    found = [row for row in rows if row["pav_dbm"] == p_dbm]
    if len(found) != 1:
        raise ValueError(f"the sweep holds {len(found)} steps at {p_dbm:g} dBm")
    return found[0]


def least_power(rows, level=LEVEL_V):
    """Lowest swept power from which VOUT holds at least level at every step above.

    The step found and the one below it decide the figure, so both must have settled.
    """
    if not rows:
        raise ValueError("no steps in the sweep")
    ordered = sorted(rows, key=lambda row: row["pav_dbm"])
    index = len(ordered)
    while index > 0 and ordered[index - 1]["vout_v"] >= level:
        index -= 1
    if index == len(ordered):
        raise ValueError(f"VOUT does not reach {level:g} V at {ordered[-1]['pav_dbm']:g} dBm")
    if index == 0:
        raise ValueError(f"VOUT is above {level:g} V already at {ordered[0]['pav_dbm']:g} dBm")
    for row in ordered[index - 1:index + 1]:
        if not row["settled"]:
            raise ValueError(f"the step at {row['pav_dbm']:g} dBm has not settled")
    return ordered[index]["pav_dbm"]


def formatted(row):
    return [f"{row['pav_dbm']:g}", f"{row['vout_v']:.4f}", f"{row['iout_ua']:.3f}",
            f"{row['efficiency_pct']:.3f}", f"{row['s11_db']:.2f}",
            "yes" if row["settled"] else "no", f"{round(row['drift_mv'], 3) + 0.0:.3f}",
            row["extrapolated"]]


def write_table(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        writer.writerows(formatted(row) for row in rows)


def main():
    folder, head = rfbench.header("power sweep on the front-end model")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    _, parameters, _ = modelfit.fit_corner(folder, head, temp)

    steps = staircase()
    rfbench.simulate(folder, "power_sweep", sweep_deck(head, parameters, temp, steps,
                                                       "power_sweep.txt"))
    t, columns = rfbench.read(folder / "power_sweep.txt", ["vout", "iout", "s11"])
    rows = step_rows(t, columns, steps)
    write_table(folder / "power_sweep.csv", rows)

    unsettled = [row["pav_dbm"] for row in rows if not row["settled"]]
    if unsettled:
        print(f"steps not settled within {SETTLE_MV:g} mV: "
              + ", ".join(f"{p_dbm:g} dBm" for p_dbm in unsettled))
    print(f"unsettled_steps = {len(unsettled)}")
    print(f"vout_m10dbm_v = {at_power(rows, -10)['vout_v']:.4f}")
    print(f"efficiency_m10dbm_pct = {at_power(rows, -10)['efficiency_pct']:.3f}")
    print(f"vout_p5dbm_v = {at_power(rows, 5)['vout_v']:.4f}")
    print(f"least_power_1v0_dbm = {least_power(rows):g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as failure:
        print(f"power sweep failed: {failure}", file=sys.stderr)
        sys.exit(1)
