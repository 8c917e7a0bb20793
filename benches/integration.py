#!/usr/bin/env python3
"""RF integration setting against a fine trapezoidal reference, for every RF bench's circuit."""

import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

import modelfit
import rfbench
import trim

REFERENCE_STEP = 5e-12
CODE = 4
POWERS = (-10, 5)

# held forms: VOUT forced at the level, delivered current over the bench's window
HELD_LEVELS = {-10: 1.0, 5: 1.7}
FRONT_END_STOP = 0.3e-6

# free forms: VOUT from the start, read at the end of the run
HOLD_STARTS = {-10: 1.25, 5: 1.7}
STORE_STARTS = {-10: 0.85, 5: 1.7}
RELEASE = 0.25e-6
STORE_RELEASE = 0.05e-6
FREE_STOP = 0.8e-6
END_PERIODS = 20

CURRENT_LIMIT = 0.01
VOUT_LIMIT = 2e-3

FORMS = {
    "held": ("whole IP, VOUT forced through 100 ohm", ["whole", "startup"]),
    "front_end": ("package, bank and rectifier, VOUT forced through 10 ohm",
                  ["model", "coldstart"]),
    "hold_cap": ("whole IP, VOUT free on the hold capacitance into 100 kohm",
                 ["harvest", "efficiency", "ripple", "low start"]),
    "store": ("whole IP, VOUT free on 100 pF into 100 kohm",
              ["whole", "clamp"]),
}

# the step that the benches of each form run at
STEPS = {"held": rfbench.HELD_STEP, "front_end": rfbench.HELD_STEP,
         "hold_cap": rfbench.MAX_STEP, "store": rfbench.STORE_STEP}


def reference(stop):
    return (".options method=trap\n"
            f".tran {REFERENCE_STEP:.4g} {stop:.4e} 0 {REFERENCE_STEP:.4g}")


def refine(deck, stop, step):
    """The same deck with the reference transient in place of the bench's."""
    lines = rfbench.transient(stop, step)
    if deck.count(lines) != 1:
        raise ValueError("the deck does not hold the bench's transient exactly once")
    return deck.replace(lines, reference(stop))


def dut(head):
    return head + f"""
xdut rf vout 0 vref trim0 trim1 trim2 pgood sacharvest
cpgood pgood 0 50f
vref_source vref_bench 0 {{vref}}
rref vref_bench vref 10k
{trim.straps(CODE)}
"""


def held_deck(head, p_dbm, record):
    level = HELD_LEVELS[p_dbm]
    return dut(head) + f"""
{trim.rf_source(p_dbm)}

* tester holds VOUT through 100 ohm
vtester tester 0 {level}
rtester tester vout {trim.SOURCE_OHM}
.ic {trim.hold_nodes(level)}
{rfbench.transient(trim.DWELL, STEPS["held"])}
.control
save i(vtester)
run
wrdata {record} i(vtester)
.endc
.end
"""


def free_deck(head, p_dbm, store, record):
    """VOUT free into 100 kohm, on 100 pF (store) or the hold capacitance alone."""
    if store and p_dbm < 0:
        start = STORE_STARTS[p_dbm]
        hold = f"cstore vout 0 100p\n.ic v(vout)={start} {trim.hold_nodes(start)}"
    else:
        # onto a core already at the clamp, as clamp_mismatch and the clamp bench's bursts
        # do, since 0.8 us from an empty store ends half way up, before the catch
        start = (STORE_STARTS if store else HOLD_STARTS)[p_dbm]
        release = STORE_RELEASE if store else RELEASE
        hold = f"""{"cstore vout 0 100p" if store else ""}
{rfbench.precharge(start, release)}
.ic {trim.hold_nodes(start)}"""
    return dut(head) + f"""
{trim.rf_source(p_dbm)}
rload vout 0 100k
{hold}
{rfbench.transient(FREE_STOP, STEPS["store" if store else "hold_cap"])}
.control
save v(vout)
run
wrdata {record} v(vout)
.endc
.end
"""


def reused(folder, name, deck):
    """Record of an identical reference run in the folder that REFERENCE_RUNS names, or None.

    A reference does not depend on the bench's step, so a second pass at another step can
    take the first pass's references.
    """
    if "REFERENCE_RUNS" not in os.environ:
        return None
    earlier = Path(os.environ["REFERENCE_RUNS"]).resolve()
    try:
        old = (earlier / f"{name}.sp").read_text()
    except FileNotFoundError:
        return None
    if old.replace(str(earlier), str(folder)) != deck or not (earlier / f"{name}.txt").exists():
        return None
    (folder / f"{name}.sp").write_text(deck)
    shutil.copy(earlier / f"{name}.txt", folder / f"{name}.txt")
    return folder / f"{name}.txt"


def run(folder, name, deck):
    """Simulate deck and return its record's path and the CPU seconds of the run."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    rfbench.simulate(folder, name, deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return folder / f"{name}.txt", (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


LABELS = {"iout_ua": "delivered current (uA)", "vout_end_v": "VOUT at the end (V)",
          "vout_peak_v": "VOUT peak (V)"}


def held_current(path):
    t, columns = rfbench.read(path, ["i"])
    return {"iout_ua": trim.delivered(t, columns["i"]) * 1e6}


def front_end_current(path):
    return {"iout_ua": modelfit.measure(path, FRONT_END_STOP)[0] * 1e6}


def free_vout(path, store, p_dbm):
    t, columns = rfbench.read(path, ["vout"])
    vout = columns["vout"]
    figures = {"vout_end_v": rfbench.period_mean(
        t, vout, FREE_STOP - END_PERIODS / rfbench.F0, FREE_STOP)}
    if store and p_dbm > 0:
        figures["vout_peak_v"] = float(np.max(vout))
    return figures


def cases(folder, head):
    """(form, power, name, deck, stop, reader) of every comparison."""
    for p_dbm in POWERS:
        tag = f"{'m' if p_dbm < 0 else 'p'}{abs(p_dbm)}dbm"
        yield ("held", p_dbm, f"held_{tag}", held_deck(head, p_dbm, "RECORD"), trim.DWELL,
               held_current)
        level = HELD_LEVELS[p_dbm]
        yield ("front_end", p_dbm, f"front_end_{tag}",
               modelfit.block_deck(head, CODE, p_dbm, level, FRONT_END_STOP, "RECORD"),
               FRONT_END_STOP, front_end_current)
        for store in (False, True):
            form = "store" if store else "hold_cap"
            yield (form, p_dbm, f"{form}_{tag}", free_deck(head, p_dbm, store, "RECORD"),
                   FREE_STOP, lambda path, store=store, p_dbm=p_dbm: free_vout(path, store, p_dbm))


def judge(key, bench, fine):
    """(difference as printed, pass) of a bench value against the reference."""
    if key == "iout_ua":
        difference = (bench - fine) / abs(fine)
        return f"{100 * difference:+.3f}%", abs(difference) <= CURRENT_LIMIT
    difference = bench - fine
    return f"{1e3 * difference:+.2f} mV", abs(difference) <= VOUT_LIMIT


def main():
    folder, head = rfbench.header("integration setting against a fine reference")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    rows = []
    failed = broken = False
    for form, p_dbm, name, deck, stop, reader in cases(folder, head):
        try:
            fine_deck = refine(deck, stop, STEPS[form]).replace("RECORD", f"{name}_fine.txt")
            path, cpu = run(folder, name, deck.replace("RECORD", f"{name}.txt"))
            fine_path = reused(folder, f"{name}_fine", fine_deck)
            if fine_path is None:
                fine_path, fine_cpu = run(folder, f"{name}_fine", fine_deck)
                print(f"{name}_fine_cpu_s = {fine_cpu:.1f}")
            else:
                print(f"integration: {name}: the reference of the earlier pass is taken")
            values, fine_values = reader(path), reader(fine_path)
        except (ValueError, SystemExit) as error:
            print(f"integration: {name}: {error}")
            failed = broken = True
            for bench in FORMS[form][1]:
                rows.append((bench, FORMS[form][0], f"{p_dbm:+d} dBm", corner, "run failed",
                             "", "", "", "FAIL"))
            continue
        print(f"{name}_cpu_s = {cpu:.1f}")
        for key, value in values.items():
            fine = fine_values[key]
            difference, passed = judge(key, value, fine)
            failed |= not passed
            print(f"{name}_{key} = {value:.6g}")
            print(f"{name}_{key}_fine = {fine:.6g}")
            for bench in FORMS[form][1]:
                rows.append((bench, FORMS[form][0], f"{p_dbm:+d} dBm", corner, LABELS[key],
                             f"{value:.5g}", f"{fine:.5g}", difference,
                             "pass" if passed else "FAIL"))

    print("| Bench | Form | Power | Corner | Figure | Bench value | Reference | Difference | Pass |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in sorted(rows, key=lambda row: row[0]):
        print("| " + " | ".join(row) + " |")
    print(f"integration_pass = {int(not failed)}")
    if broken:
        sys.exit("integration: a comparison could not run")


if __name__ == "__main__":
    main()
