#!/usr/bin/env python3
"""Clamp on the fitted front-end model, 100 nF store: +5 dBm from empty, vref steps at +5 and -3 dBm."""

import csv
import os
import sys

import numpy as np

import modelfit
import rfbench
from sacharvest.errors import InputError
from sacharvest.phase import measure
from settling import settling, window_means

STORE = 100e-9
LOAD_OHM = 100e3
RAMP = 0.2e-6
STEP_MV = 10
SETTLE_MV = 0.5
SETTLE_WINDOW = 0.2e-3

# At tt the store settles by 2 ms at +5 dBm and by 6 ms at -3 dBm, and the steps come
# later to leave room at the other corners. The -3 dBm response has a tail of about 0.15 ms.
RUNS = {
    "p5dbm": {"p_dbm": 5, "step": 4e-3},
    "m3dbm": {"p_dbm": -3, "step": 10e-3},
}
AFTER = 1e-3
BEFORE = 0.1e-3
MAX_STEP = 0.25e-6

# The model carries no RF, so VOUT is averaged over bins of this length rather than RF periods.
BIN = 0.5e-6
POINTS = 300

SHUNT = "@m.xclamp.xmshunt.msky130_fd_pr__nfet_01v8[id]"


def step_deck(head, parameters, temp, p_dbm, step, record):
    model = modelfit.model_head(parameters, "clamp step", temp).split("\n", 1)[1]
    return head + model + f"""
* RF envelope up in 0.2 us, as dBm of available power
vpower pav 0 pwl(0 -60 {RAMP:g} {p_dbm})
nfrontend pav vout 0 peak rp cp s11 frontend_fit

{modelfit.core_blocks(STORE, LOAD_OHM)}

* vref is valid above VOUT 0.5 V and follows VOUT below it; it steps down once VOUT has settled
vreference reference 0 pwl(0 {{vref}} {step:g} {{vref}} {step + 1e-9:g} {{vref-{STEP_MV}m}})
bref vref_bench 0 v = min(v(vout), v(reference))
rref vref_bench vref 10k

.ic v(vout)=0
.tran {MAX_STEP / 4:g} {step + AFTER:g} 0 {MAX_STEP:g}
.control
{modelfit.osdi_control()}
save v(vout) {SHUNT}
run
let shunt = {SHUNT}
meas tran shunt_late avg shunt from={step - SETTLE_WINDOW:g} to={step:g}
wrdata {record} v(vout)
.endc
.end
"""


def settled_level(t, vout, step, run, window=SETTLE_WINDOW, tolerance_mv=SETTLE_MV):
    """VOUT just before the step, which must have settled within tolerance_mv."""
    level, drift = settling(t, vout, step, window)
    if abs(drift) * 1e3 > tolerance_mv:
        raise ValueError(f"VOUT at {run} still moves {drift * 1e3:+.2f} mV in the "
                         f"{window * 1e3:g} ms before the step; move the step later")
    return level


def peak_before(t, vout, step):
    """Highest VOUT from the start of the run to the step."""
    before = np.asarray(t) <= step
    if not before.any():
        raise ValueError(f"the record starts after the step at {step:g} s")
    return float(np.max(np.asarray(vout)[before]))


def decimated(t, vout, step, before=BEFORE, after=AFTER, points=POINTS):
    """(time after the step, mean VOUT) over points equal bins from before the step to after it."""
    edges = np.linspace(step - before, step + after, points + 1)
    means = window_means(t, vout, edges)
    return (edges[:-1] + edges[1:]) / 2 - step, means


def margin(t, vout, step, run):
    try:
        return measure(t, vout, step, 1 / BIN, window=AFTER)
    except InputError as error:
        raise ValueError(f"no phase margin at {run}: {error}") from None


def write_table(path, time, responses):
    names = list(responses)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_us"] + [f"vout_{name}_v" for name in names])
        for index, moment in enumerate(time):
            writer.writerow([f"{moment * 1e6:.2f}"]
                            + [f"{responses[name][index]:.5f}" for name in names])


def main():
    folder, head = rfbench.header("clamp step on the front-end model")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    _, parameters, _ = modelfit.fit_corner(folder, head, temp)

    figures = {}
    responses = {}
    for name, run in RUNS.items():
        step = run["step"]
        log = rfbench.simulate(folder, f"clamp_step_{name}",
                               step_deck(head, parameters, temp, run["p_dbm"], step,
                                         f"clamp_step_{name}.txt"))
        t, columns = rfbench.read(folder / f"clamp_step_{name}.txt", ["vout"])
        vout = columns["vout"]

        if name == "p5dbm":
            figures["vout_max_v"] = f"{peak_before(t, vout, step):.4f}"
        figures[f"vout_settled_{name}_v"] = f"{settled_level(t, vout, step, name):.4f}"

        # the step tests the loop only while the shunt carries current
        shunt = rfbench.need(rfbench.measures(log), "shunt_late", name)
        if shunt <= 0:
            raise ValueError(f"the clamp carries no current before the step at {name}")
        figures[f"i_shunt_{name}_ua"] = f"{shunt * 1e6:.3f}"

        result = margin(t, vout, step, name)
        figures[f"phase_margin_{name}_deg"] = f"{result['phase_margin_deg']:.2f}"
        figures[f"phase_margin_{name}_bound"] = str(int(result["phase_margin_bound"]))
        figures[f"damping_{name}"] = f"{result['damping']:.3f}"
        figures[f"overshoot_{name}_pct"] = f"{result['overshoot_pct']:.2f}"
        figures[f"f_natural_{name}_khz"] = f"{result['f_natural'] / 1e3:.3f}"
        figures[f"v_step_{name}_mv"] = f"{result['v_step'] * 1e3:.3f}"

        time, responses[name] = decimated(t, vout, step)

    write_table(folder / "clamp_step.csv", time, responses)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as failure:
        print(f"clamp step failed: {failure}", file=sys.stderr)
        sys.exit(1)
