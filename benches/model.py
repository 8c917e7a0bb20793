#!/usr/bin/env python3
"""Front-end model fitted at the corner, against the transistors at VOUT 1.0 V and -10 dBm."""

import os
import sys

import modelfit
import rfbench
import trim
from sacharvest import frontend

LOAD_OHM = 100e3

# the compiled model must give what the fit's own equations give
AGREEMENT = 0.005


def model_deck(parameters, p_dbm, level, temp):
    return modelfit.model_head(parameters, "front-end model at one point", temp) + f"""
vpower pav 0 {p_dbm}
vlevel vout 0 {level}
nfrontend pav vout 0 peak rp cp s11 frontend_fit

* The current follows the rf peak about ninefold, so the peak is solved well below the
* default 0.1% to compare the compiled model with its equations.
.options reltol=1e-7 vntol=1e-10
.control
{modelfit.osdi_control()}
op
let iout = i(vlevel)
let peak_v = v(peak)
let rp_kohm = v(rp)
let cp_ff = v(cp)
let s11_db = v(s11)
echo "model_iout = $&iout"
echo "model_peak_v = $&peak_v"
echo "model_rp_kohm = $&rp_kohm"
echo "model_cp_ff = $&cp_ff"
echo "model_s11_db = $&s11_db"
.endc
.end
"""


def draw_deck(head, code, level):
    """The IP with no RF and VOUT held at level: what it draws beside the front end."""
    return head + f"""
vemf emf 0 0
xpkg emf port rf 0 package
xdut rf vout 0 vref trim0 trim1 trim2 pgood sacharvest
cpgood pgood 0 50f
{trim.straps(code)}
vsupply supply 0 pwl(0 0 10u {level})
rsupply supply vout 100
vref_source vref_bench 0 pwl(0 0 5u {{vref}})
rref vref_bench vref 10k
.tran 10n 60u 0 50n
.control
save i(vsupply)
run
meas tran supply_avg avg i(vsupply) from=40u to=60u
let draw = -supply_avg
echo "draw = $&draw"
.endc
.end
"""


def main():
    folder, head = rfbench.header("front-end model against the extracted blocks")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    code, parameters, points = modelfit.fit_corner(folder, head, temp)

    errors = modelfit.fit_errors(parameters, points, temp)
    print(f"fit_runs = {len(points)}")
    print(f"fit_rms_pct = {(errors ** 2).mean() ** 0.5:.3f}")
    print(f"fit_worst_pct = {abs(errors).max():.3f}")
    for key, value in parameters.items():
        print(f"parameter_{key} = {value:.6g}")

    # transistors at the check point, a longer run than the grid's, settled
    p_dbm, level = modelfit.CHECK
    delivered, peak, rp, cp = modelfit.run_block(folder, head, code, p_dbm, level,
                                                 stop=modelfit.CHECK_STOP, settled=True)
    print(f"transistor_iout_ua = {delivered * 1e6:.4f}")
    print(f"transistor_peak_v = {peak:.4f}")
    print(f"transistor_rp_kohm = {rp / 1e3:.4f}")
    print(f"transistor_cp_ff = {cp * 1e15:.3f}")

    # compiled model at the same point
    log = rfbench.simulate(folder, "model_check", model_deck(parameters, p_dbm, level, temp))
    values = rfbench.measures(log)
    try:
        model = {name: rfbench.need(values, f"model_{name}", "model")
                 for name in ("iout", "peak_v", "rp_kohm", "cp_ff", "s11_db")}
    except ValueError as error:
        sys.exit(f"model: {error}")
    equations = frontend.solve(parameters, p_dbm, level, temp)["iout"]
    if abs(model["iout"] - equations) > AGREEMENT * abs(equations):
        sys.exit(f"model: the compiled model gives {model['iout'] * 1e6:.4f} uA and its "
                 f"equations {equations * 1e6:.4f} uA")
    print(f"iout_ua = {model['iout'] * 1e6:.4f}")
    for name in ("peak_v", "rp_kohm", "cp_ff", "s11_db"):
        print(f"{name} = {model[name]:.4f}")
    # relative to the transistors' current, or to 1 uA where a broken rectifier gives less
    error = abs(model["iout"] - delivered) / max(abs(delivered), 1e-6)
    print(f"iout_error_pct = {100 * error:.3f}")

    # what the model leaves beyond the 100 kohm load and the rest of the IP
    log = rfbench.simulate(folder, "draw", draw_deck(head, code, level))
    try:
        draw = rfbench.need(rfbench.measures(log), "draw", "draw")
    except ValueError as error:
        sys.exit(f"model: {error}")
    print(f"draw_ua = {draw * 1e6:.4f}")
    print(f"margin_ua = {(model['iout'] - level / LOAD_OHM - draw) * 1e6:.4f}")


if __name__ == "__main__":
    main()
