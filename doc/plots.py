#!/usr/bin/env python3
"""Datasheet curves from the figures that the last signoff run printed."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    values = {}
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match[1]] = float(match[2])
    return values


def harvest(spec, out):
    """VOUT at the codes that the harvest bench solved to their level, and S11 at the level
    of each code's held run in its climb."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for corner in CORNERS:
        values = figures(spec / "harvest" / corner)
        solved = [code for code in range(8) if f"code{code}_vout_v" in values]
        held = [code for code in range(8) if f"code{code}_held_s11_db" in values]
        if not solved or not held:
            sys.exit(f"plots: no harvest figures at {corner} under {spec}")
        line, = top.plot(solved, [values[f"code{code}_vout_v"] for code in solved], "o-",
                         label=corner)
        bottom.plot(held, [values[f"code{code}_held_s11_db"] for code in held], "o-",
                    color=line.get_color(), label=corner)
    top.axhline(1.0, color="gray", linestyle=":")
    bottom.axhline(-10, color="gray", linestyle=":")
    top.set_ylabel("settled VOUT into 100 kohm (V)")
    bottom.set_ylabel("S11 at the held level (dB)")
    bottom.set_xlabel("trim code")
    bottom.set_xticks(range(8))
    top.legend()
    top.set_title("-10 dBm, 915 MHz, extracted rectifier and bank")
    fig.tight_layout()
    fig.savefig(out / "harvest_codes.png", dpi=80)


def startup(spec, out):
    fig, axis = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        values = figures(spec / "startup" / corner)
        points = sorted((int(name[7:11]) / 1000, value) for name, value in values.items()
                        if re.fullmatch(r"margin_\d{4}_ua", name))
        if not points:
            sys.exit(f"plots: no startup figures at {corner} under {spec}")
        axis.plot(*zip(*points), "o-", label=corner)
    axis.axhline(0, color="gray", linestyle=":")
    axis.set_xlabel("VOUT (V)")
    axis.set_ylabel("current beyond load and IP (uA)")
    axis.set_title("-10 dBm, trimmed code, extracted rectifier and bank")
    axis.legend()
    fig.tight_layout()
    fig.savefig(out / "startup_margin.png", dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/sacharvest/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    harvest(args.spec, args.out)
    startup(args.spec, args.out)


if __name__ == "__main__":
    main()
