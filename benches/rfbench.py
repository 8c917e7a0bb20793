"""Shared parts of the RF command benches: deck header, source, run and read."""

import math
import os
import subprocess
import sys
from pathlib import Path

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


def straps(codes, times, rise=2e-9):
    """PWL strap levels (0 or 1) for each bit, holding codes[k] from times[k]."""
    waves = []
    for bit in range(3):
        points = []
        for code, start in zip(codes, times):
            level = (code >> bit) & 1
            if points:
                points.append(f"{start:.4e} {points[-1].split()[1]}")
                points.append(f"{start + rise:.4e} {level}")
            else:
                points.append(f"0 {level}")
        waves.append(" ".join(points))
    return waves


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "simulation(s) aborted" in result.stdout:
        sys.exit(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return result.stdout


def figures(text):
    """name = value lines that ngspice printed."""
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().isidentifier():
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError:
                continue
    return values


def read(path, names):
    return wrdata.read(path, names)
