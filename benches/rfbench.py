"""Shared parts of the RF command benches: deck header, source, run and read."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sacharvest import wrdata  # noqa: E402

F0 = 915e6
Z0 = 50.0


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
    if result.returncode != 0 or "simulation(s) aborted" in result.stdout:
        sys.exit(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return result.stdout


def read(path, names):
    return wrdata.read(path, names)
