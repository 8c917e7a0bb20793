#!/usr/bin/env python3
"""Cold start on the fitted front-end model: empty 100 nF store, 100 kohm, -10 dBm."""

import os
import sys

import numpy as np

import modelfit
import rfbench

P_DBM = -10
STORE = 100e-9
LOAD_OHM = 100e3
STOP = 60e-3


def coldstart_deck(head, parameters, temp, record):
    model = modelfit.model_head(parameters, "cold start", temp).split("\n", 1)[1]
    return head + model + f"""
* RF envelope up in 0.2 us, as dBm of available power
vpower pav 0 pwl(0 -60 0.2u {P_DBM})
nfrontend pav vout 0 peak rp cp s11 frontend_fit

{modelfit.core_blocks(STORE, LOAD_OHM)}

* vref is valid above VOUT 0.5 V and follows VOUT below it
bref vref_bench 0 v = min(v(vout), {{vref}})
rref vref_bench vref 10k

.ic v(vout)=0
.tran 10u {STOP:g} 0 20u
.control
{modelfit.osdi_control()}
save v(vout) v(pgood)
run
wrdata {record} v(vout) v(pgood)
.endc
.end
"""


def trip(t, vout, pgood):
    """Index of the first sample at which PGOOD is above half of VOUT, with VOUT above 0.5 V."""
    high = (pgood > 0.5 * vout) & (vout > 0.5)
    if not high.any():
        raise ValueError("PGOOD never rose")
    return int(high.argmax())


def main():
    folder, head = rfbench.header("cold start on the front-end model")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    code, parameters, _ = modelfit.fit_corner(folder, head, temp)

    rfbench.simulate(folder, "coldstart", coldstart_deck(head, parameters, temp, "coldstart.txt"))
    t, columns = rfbench.read(folder / "coldstart.txt", ["vout", "pgood"])
    try:
        index = trip(t, columns["vout"], columns["pgood"])
    except ValueError as error:
        sys.exit(f"coldstart: {error} within {STOP * 1e3:g} ms")
    before = (np.arange(len(t)) < index) & (columns["vout"] < 0.9)
    if not before.any():
        sys.exit("coldstart: no sample below VOUT 0.9 V before PGOOD rose")
    print(f"pg_low_max_v = {columns['pgood'][before].max():.4f}")
    print(f"vout_at_trip_v = {columns['vout'][index]:.4f}")
    print(f"time_ms = {t[index] * 1e3:.4f}")


if __name__ == "__main__":
    main()
