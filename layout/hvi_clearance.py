#!/usr/bin/env python3
"""Clearance from hvi to the diffusion and taps outside it, on a drawn cell.

The kit's rule diff/tap.23 asks 0.18 um from hvi to any diff or tap that it does not cover. The
sign-off command's DRC does not report this rule on the drawn hvi shape, so this check stands in
for it. Usage: hvi_clearance.py GDS... prints each miss and exits 1 if there is one.
"""

import os
import sys

import klayout.db as db

from sky130 import DIFF, HVI, TAP

SPACE = 0.18


def misses(path, space=SPACE):
    """Each place where hvi comes nearer than space to diff or tap: (x, y, gap), in um."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such layout")
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    hvi = region(HVI)
    difftap = region(DIFF) + region(TAP)
    pairs = hvi.separation_check(difftap, int(round(space / layout.dbu)))
    found = []
    for pair in pairs.each():
        box = pair.bbox()
        found.append((box.center().x * layout.dbu, box.center().y * layout.dbu,
                      pair.distance() * layout.dbu))
    return sorted(found)


def main(paths):
    if not paths:
        sys.exit("usage: hvi_clearance.py GDS...")
    failed = False
    for path in paths:
        for x, y, gap in misses(path):
            print(f"{path}: hvi {gap:.3f} um from diff or tap at ({x:.3f}, {y:.3f}), "
                  f"{SPACE} needed")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
