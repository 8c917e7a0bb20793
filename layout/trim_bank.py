#!/usr/bin/env python3
"""Layout of trim_bank: the binary MIM bank on rf, its bottom-plate switches and gate drivers."""

import os
import sys

import klayout.db as db

from sky130 import (
    CAPM, DIFF, HVI, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL,
    POLY, PSDM, TAP, VIA1, VIA2, VIA3, box, cuts, new_layout, port)

# contacted source or drain, uncontacted gap between series gates
REGION = 0.29
GAP = 0.58

# enclosure of each cut by the layer below and the layer above
ENCLOSURE = {MCON: (0.0, 0.06), VIA1: (0.085, 0.085), VIA2: (0.085, 0.065), VIA3: (0.09, 0.065)}
BELOW = {MCON: LI, VIA1: MET1, VIA2: MET2, VIA3: MET3}
ABOVE = {MCON: MET1, VIA1: MET2, VIA2: MET3, VIA3: MET4}

# MIM unit and array pitch. Bottom plates on different nets must be 1.2 um apart (capm.2b),
# so the dummies' plates set a 1.6 um gap between capm, and every gap is made the same.
UNIT = 2.90
PITCH = 4.50
COLUMNS = 9
ROWS = 3
TIE = 0.90


def via(cell, cut, x1, y1, x2, y2):
    """Cuts over the box, with the metal below and above enclosing them."""
    below, above = ENCLOSURE[cut]
    cuts(cell, cut, x1, y1, x2, y2)
    box(cell, BELOW[cut], x1 - below, y1 - below, x2 + below, y2 + below)
    box(cell, ABOVE[cut], x1 - above, y1 - above, x2 + above, y2 + above)


def stack(cell, top, x, y):
    """One cut of each kind from li up to the given metal, centred on (x, y)."""
    for cut in (MCON, VIA1, VIA2, VIA3):
        half = {MCON: 0.085, VIA1: 0.075, VIA2: 0.1, VIA3: 0.1}[cut]
        via(cell, cut, x - half, y - half, x + half, y + half)
        if ABOVE[cut] == top:
            return


def diff_contact(cell, x1, y1, x2, y2):
    """Licons along a contacted region, covered by li."""
    cuts(cell, LICON, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    size, space = 0.17, 0.17
    rows = max(1, int((y2 - y1 - 0.12 - size) / (size + space) + 1e-9) + 1)
    span = rows * size + (rows - 1) * space
    middle = (y1 + y2) / 2
    box(cell, LI, x1 + 0.06, middle - span / 2 - 0.08, x2 - 0.06, middle + span / 2 + 0.08)


def poly_contact(cell, x, y):
    """Poly pad with one licon at (x, y), its npc and li."""
    box(cell, POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def strip(cell, x, y, width, parts, poly_below=0.13, poly_above=0.13):
    """One diffusion along x with gates across it.

    parts: "c" for a contacted region, "u" for an uncontacted gap, a number for a gate of that
    length. Returns the x extents of the contacted regions and of the gates, in order.
    """
    regions, gates = [], []
    position = x
    for part in parts:
        if part == "c":
            regions.append((position, position + REGION))
            diff_contact(cell, position, y, position + REGION, y + width)
            position += REGION
        elif part == "u":
            position += GAP
        else:
            gates.append((position, position + part))
            box(cell, POLY, position, y - poly_below, position + part, y + width + poly_above)
            position += part
    box(cell, DIFF, x, y, position, y + width)
    return regions, gates


def implant(cell, layer, x1, y1, x2, y2, margin=0.125):
    box(cell, layer, x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def tap(cell, kind, x1, y1, x2, y2):
    """Tap with licons, li and mcons to met1 along it."""
    box(cell, TAP, x1, y1, x2, y2)
    implant(cell, kind, x1, y1, x2, y2)
    cuts(cell, LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    if x2 - x1 > y2 - y1:
        box(cell, LI, x1 + 0.04, y1 + 0.12, x2 - 0.04, y2 - 0.12)
    else:
        box(cell, LI, x1 + 0.12, y1 + 0.04, x2 - 0.12, y2 - 0.04)
    via(cell, MCON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)


def mcon_on(cell, x, y):
    """mcon at the centre of an li pad, with a met1 pad."""
    via(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def driver(layout):
    """trim_drive: pull-up chain, 5 V threshold device, level restore and two buffers."""
    cell = layout.create_cell("trim_drive")
    left = 1.5
    bottom = 4.0
    pitch = 0.8
    rows = 14
    length = 2 * REGION + 2 * 5.0 + GAP

    # pull-up rows: two l 5 gates each, poly columns shared by every row
    for row in range(rows):
        y = bottom + row * pitch
        box(cell, DIFF, left, y, left + length, y + 0.42)
        diff_contact(cell, left, y, left + REGION, y + 0.42)
        diff_contact(cell, left + length - REGION, y, left + length, y + 0.42)
    top = bottom + (rows - 1) * pitch + 0.42
    columns = [(left + REGION, left + REGION + 5.0), (left + REGION + 5.0 + GAP, left + length - REGION)]
    for x1, x2 in columns:
        box(cell, POLY, x1, bottom - 0.13, x2, top + 0.6)
    box(cell, POLY, columns[0][0], top + 0.3, columns[1][1], top + 0.6)
    bar = top + 0.45
    cuts(cell, LICON, columns[0][0] + 0.1, bar - 0.085, columns[1][1] - 0.1, bar + 0.085)
    box(cell, NPC, columns[0][0], bar - 0.185, columns[1][1], bar + 0.185)
    box(cell, LI, columns[0][0] + 0.02, bar - 0.085, columns[1][1] - 0.02, bar + 0.085)
    via(cell, MCON, columns[0][0] + 0.1, bar - 0.085, columns[1][1] - 0.1, bar + 0.085)
    box(cell, MET1, 0.0, bar - 0.2, columns[1][1], bar + 0.2)
    implant(cell, PSDM, left, bottom, left + length, top)
    box(cell, LVTN, left - 0.18, bottom - 0.18, left + length + 0.18, top + 0.18)

    # serpentine: rows 13 down to 2 are the six pull segments, strap at row 13 and sense at
    # row 2; rows 1 and 0 are the enable pull-up, strap at row 1 and enable at row 0
    def row_y(row):
        return bottom + row * pitch

    right_joins = [(0, 1)] + [(row, row + 1) for row in range(2, 13, 2)]
    left_joins = [(row, row + 1) for row in range(3, 12, 2)]
    for lower, upper in right_joins:
        x = left + length - REGION
        box(cell, LI, x + 0.06, row_y(lower) + 0.045, x + REGION - 0.06, row_y(upper) + 0.375)
    for lower, upper in left_joins:
        box(cell, LI, left + 0.06, row_y(lower) + 0.045, left + REGION - 0.06, row_y(upper) + 0.375)
    pad_x = left + REGION / 2
    for row in (0, 1, 2, 13):
        mcon_on(cell, pad_x, row_y(row) + 0.21)

    # n-well tap and strap spine on the right
    tap_x = left + length + 0.5
    tap(cell, NSDM, tap_x, bottom - 0.1, tap_x + 0.45, top + 0.1)
    spine = (tap_x + 0.02, tap_x + 0.43)
    box(cell, MET1, spine[0], 0.85, spine[1], top + 0.1)
    for row in (1, 13):
        y = row_y(row) + 0.21
        box(cell, MET1, pad_x - 0.115, y - 0.145, spine[1], y + 0.145)

    # buffers: n strip enable_bar | enable | vss | enable_bar | gate | gate | strap, p strip above
    logic = 6.5
    n_y, p_y = 1.3, 2.5
    n_regions, n_gates = strip(cell, logic, n_y, 0.42, ["c", 1.0, "c", 1.0, "c", 0.5, "c"],
                               poly_below=0.46)
    p_regions, p_gates = strip(cell, logic, p_y, 0.84, ["c", 1.0, "c", 1.0, "c"],
                               poly_below=0.78)
    implant(cell, NSDM, logic, n_y, n_regions[-1][1], n_y + 0.42)
    implant(cell, PSDM, logic, p_y, p_regions[-1][1], p_y + 0.84)
    box(cell, LVTN, logic - 0.18, n_y - 0.18, n_regions[-1][1] + 0.18, bottom - 0.18)

    enable_gate, enable_bar_gate, return_gate = n_gates
    contact_low = 1.005
    contact_gap = 2.05
    poly_contact(cell, (enable_gate[0] + enable_gate[1]) / 2, contact_low)
    poly_contact(cell, (enable_bar_gate[0] + enable_bar_gate[1]) / 2, contact_gap)
    box(cell, POLY, return_gate[0], contact_low - 0.165, return_gate[1], n_y)
    poly_contact(cell, (return_gate[0] + return_gate[1]) / 2, contact_low)

    def li_x(region):
        return region[0] + 0.06, region[1] - 0.06

    # enable_bar: both left regions and the second gate
    x1, x2 = li_x(n_regions[0])
    box(cell, LI, x1, n_y + 0.045, x2, p_y + 0.84 - 0.045)
    box(cell, LI, x1, contact_gap - 0.165, (enable_bar_gate[0] + enable_bar_gate[1]) / 2, contact_gap + 0.165)

    # gate: the regions after the second gate and the gate-return device's own gate
    x1, x2 = li_x(n_regions[2])
    box(cell, LI, x1, contact_low - 0.165, x2, p_y + 0.84 - 0.045)
    box(cell, LI, x1, contact_low - 0.165, (return_gate[0] + return_gate[1]) / 2, contact_low + 0.165)
    gate_x = (x1 + x2) / 2
    stack(cell, MET2, gate_x, contact_gap)
    box(cell, MET2, gate_x - 0.2, contact_gap - 0.2, gate_x + 0.2, bar + 0.2)

    # strap: p source, gate-return source
    mcon_on(cell, (p_regions[1][0] + p_regions[1][1]) / 2, p_y + 0.42)
    box(cell, MET1, p_regions[1][0] + 0.03, p_y + 0.42 - 0.145, spine[1], p_y + 0.42 + 0.145)
    mcon_on(cell, (n_regions[3][0] + n_regions[3][1]) / 2, n_y + 0.21)
    box(cell, MET1, n_regions[3][0] + 0.03, n_y + 0.21 - 0.145, spine[1], n_y + 0.21 + 0.145)

    # vss: n source down to the tap
    x1, x2 = li_x(n_regions[1])
    box(cell, LI, x1, 0.3, x2, n_y + 0.375)

    # enable_sink, vss on the left and enable on the right
    sink_x, sink_y = 5.0, 1.3
    sink_regions, sink_gates = strip(cell, sink_x, sink_y, 1.0, ["c", 0.15, "c"], poly_above=0.2)
    implant(cell, NSDM, sink_x, sink_y, sink_regions[-1][1], sink_y + 1.0)
    box(cell, LVTN, sink_x - 0.18, sink_y - 0.18, sink_regions[-1][1] + 0.18, sink_y + 1.18)
    sink_gate_x = (sink_gates[0][0] + sink_gates[0][1]) / 2
    poly_contact(cell, sink_gate_x, sink_y + 1.0 + 0.355)
    mcon_on(cell, sink_gate_x, sink_y + 1.355)
    x1, x2 = li_x(sink_regions[0])
    box(cell, LI, x1, 0.3, x2, sink_y + 0.9)
    x1, x2 = li_x(sink_regions[1])
    enable_x = 6.0
    box(cell, LI, x1, contact_low - 0.165, x2, sink_y + 0.9)
    box(cell, LI, x1, contact_low - 0.165, (enable_gate[0] + enable_gate[1]) / 2, contact_low + 0.165)
    mcon_on(cell, enable_x, contact_low)
    box(cell, MET1, enable_x - 0.115, contact_low - 0.145, enable_x + 0.115, row_y(0) + 0.355)
    box(cell, MET1, pad_x - 0.115, row_y(0) + 0.065, enable_x + 0.115, row_y(0) + 0.355)

    # threshold: 5 V nfet, sense on the left, vss on the right, gate (strap) contacted below
    sub_tap_top = 0.5
    hv_x, hv_y = 0.6, 1.4
    hv_regions, hv_gates = strip(cell, hv_x, hv_y, 0.42, ["c", 3.0, "c"], poly_below=0.13)
    hv_right = hv_regions[-1][1]
    implant(cell, NSDM, hv_x, hv_y, hv_right, hv_y + 0.42)
    # hvi: 0.2 past the diffusion's sides and 0.4 above it (diff/tap.22 asks 0.18), over all of
    # the gate's poly and its contact, and 0.18 clear of the substrate tap below (diff/tap.23)
    box(cell, HVI, hv_x - 0.2, sub_tap_top + 0.18, hv_right + 0.2, hv_y + 0.42 + 0.4)
    hv_gate_x = (hv_gates[0][0] + hv_gates[0][1]) / 2
    box(cell, POLY, hv_gates[0][0], contact_low - 0.165, hv_gates[0][1], hv_y)
    poly_contact(cell, hv_gate_x, contact_low)
    stack(cell, MET2, hv_gate_x, contact_low)
    spine_x = (spine[0] + spine[1]) / 2
    via(cell, VIA1, spine_x - 0.075, contact_low - 0.05, spine_x + 0.075, contact_low + 0.1)
    box(cell, MET2, hv_gate_x - 0.15, contact_low - 0.15, spine[1], contact_low + 0.2)
    x1, x2 = li_x(hv_regions[1])
    box(cell, LI, x1, 0.3, x2, hv_y + 0.375)

    # sense: threshold drain up the left side to row 2, branch to enable_sink's gate
    x1, x2 = li_x(hv_regions[0])
    sense_x = (x1 + x2) / 2
    mcon_on(cell, sense_x, hv_y + 0.21)
    sense_y = sink_y + 1.355
    box(cell, MET1, sense_x - 0.115, hv_y + 0.065, sense_x + 0.115, row_y(2) + 0.355)
    box(cell, MET1, sense_x - 0.115, sense_y - 0.145, sink_gate_x + 0.115, sense_y + 0.145)
    box(cell, MET1, sense_x - 0.115, row_y(2) + 0.065, pad_x + 0.115, row_y(2) + 0.355)

    # substrate tap and vss rails: bottom, top, and the left edge
    tap(cell, PSDM, 0.4, 0.05, 12.0, sub_tap_top)
    box(cell, MET1, 0.0, 0.0, 12.0, 0.55)
    box(cell, MET1, 0.0, 0.0, 0.3, bar + 0.2)

    # n-well over the pull-up rows, the tap and the p strip
    box(cell, NWELL, left - 0.18, bottom - 0.3, tap_x + 0.45 + 0.18, top + 0.28)
    box(cell, NWELL, logic - 0.18, p_y - 0.18, p_regions[-1][1] + 0.18, bottom - 0.3)

    return cell, {"gate": gate_x, "spine": spine, "top": bar + 0.2, "width": tap_x + 0.63}


def switch(layout, name, fingers):
    """Bottom-plate switch: fingers of w 5 at l 0.15, drains up, sources down, gate on the left."""
    cell = layout.create_cell(name)
    width = 5.0
    parts = ["c"]
    for _ in range(fingers):
        parts += [0.15, "c"]
    regions, gates = strip(cell, 0.0, 0.0, width, parts)
    right = regions[-1][1]
    implant(cell, NSDM, 0.0, 0.0, right, width)
    box(cell, LVTN, -0.18, -0.18, right + 0.18, width + 0.18)

    # fingers on met1: drains to a bus above, sources to the tap below
    for index, (x1, x2) in enumerate(regions):
        cuts(cell, MCON, x1 + 0.06, 0.2, x2 - 0.06, width - 0.2)
        if index % 2:
            box(cell, MET1, x1 + 0.03, 0.14, x2 - 0.03, width + 0.7)
        else:
            box(cell, MET1, x1 + 0.03, -1.3, x2 - 0.03, width - 0.14)
    drain = (regions[1][0] - 0.1, regions[-2][1] + 0.1)
    box(cell, MET1, drain[0], width + 0.3, drain[1], width + 0.7)

    # gates joined below the diffusion, contacted on the left
    box(cell, POLY, -0.53, -0.5, gates[-1][1], -0.13)
    poly_contact(cell, -0.365, -0.335)
    mcon_on(cell, -0.365, -0.335)
    via(cell, VIA1, -0.44, -0.41, -0.29, -0.26)

    tap(cell, PSDM, 0.0, -1.3, right, -0.85)
    box(cell, MET1, 0.0, -1.3, right, -0.85)
    return cell, {"right": right, "drain": drain, "bus": (width + 0.3, width + 0.7)}


def unit(layout):
    """The 19 fF unit: capm, its via3 array and a met4 pad the size of the capm."""
    cell = layout.create_cell("trim_unit")
    box(cell, CAPM, 0.0, 0.0, UNIT, UNIT)
    cuts(cell, VIA3, 0.2, 0.2, UNIT - 0.2, UNIT - 0.2)
    box(cell, MET4, 0.0, 0.0, UNIT, UNIT)
    return cell


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def fixed_unit(top, x, y):
    """Fixed part: the dummy place at the left end of the active row, bottom plate on rf. The
    top plate reaches the vss ring on met4 and met2, since vss met3 must keep 1.34 um from a
    capm on another bottom plate (capm.11)."""
    box(top, MET4, x - 2.6, y + 0.6, x + UNIT, y + UNIT - 0.6)
    box(top, MET4, x, y, x + UNIT, y + UNIT)
    via(top, VIA3, x - 2.4, y + 0.7, x - 2.2, y + UNIT - 0.7)
    via(top, VIA2, x - 2.4, y + 0.7, x - 2.2, y + UNIT - 0.7)
    box(top, MET2, x - 2.5, y + 0.6, x - 0.4, y + UNIT - 0.6)


def bank(layout, top, x0, y0):
    """MIM array: one row of seven switched units and the fixed unit in a ring of dummies;
    returns the node trace positions."""
    capacitor = unit(layout)
    order = [2, 1, 2, 0, 2, 1, 2]
    escape = {1: -1, 2: -1, 3: -1, 4: -1, 5: 1, 6: 1, 7: 1}
    traces = {0: [], 1: [], 2: []}

    for column in range(COLUMNS):
        for row in range(ROWS):
            x = x0 + column * PITCH
            y = y0 + row * PITCH
            place(top, capacitor, x, y)
            if row == 1 and 0 < column < COLUMNS - 1:
                continue
            if row == 1 and column == 0:
                fixed_unit(top, x, y)
                continue

            # dummy: own met3 plate widened outward for the tie to its top plate and to vss
            x1, y1, x2, y2 = x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14
            if column == 0:
                x1 = x - TIE
                via(top, VIA3, x - 0.4, y + 0.3, x - 0.2, y + UNIT - 0.3)
                via(top, VIA2, x - 0.75, y + 0.3, x - 0.55, y + UNIT - 0.3)
            elif column == COLUMNS - 1:
                x2 = x + UNIT + TIE
                via(top, VIA3, x + UNIT + 0.2, y + 0.3, x + UNIT + 0.4, y + UNIT - 0.3)
                via(top, VIA2, x + UNIT + 0.55, y + 0.3, x + UNIT + 0.75, y + UNIT - 0.3)
            elif row == 0:
                y1 = y - TIE
                via(top, VIA3, x + 0.3, y - 0.4, x + UNIT - 0.3, y - 0.2)
                via(top, VIA2, x + 0.3, y - 0.75, x + UNIT - 0.3, y - 0.55)
            else:
                y2 = y + UNIT + TIE
                via(top, VIA3, x + 0.3, y + UNIT + 0.2, x + UNIT - 0.3, y + UNIT + 0.4)
                via(top, VIA2, x + 0.3, y + UNIT + 0.55, x + UNIT - 0.3, y + UNIT + 0.75)
            box(top, MET3, x1, y1, x2, y2)
            box(top, MET4, x - 0.5 if x1 < x - 0.14 else x, y - 0.5 if y1 < y - 0.14 else y,
                x + UNIT + 0.5 if x2 > x + UNIT + 0.14 else x + UNIT,
                y + UNIT + 0.5 if y2 > y + UNIT + 0.14 else y + UNIT)

    # met2 ring under the dummies' ties, to vss
    right = x0 + (COLUMNS - 1) * PITCH + UNIT
    upper = y0 + (ROWS - 1) * PITCH + UNIT
    box(top, MET2, x0 - TIE, y0 - TIE, right + TIE, y0 - 0.4)
    box(top, MET2, x0 - TIE, upper + 0.4, right + TIE, upper + TIE)
    box(top, MET2, x0 - TIE, y0 - TIE, x0 - 0.4, upper + TIE)
    box(top, MET2, right + 0.4, y0 - TIE, right + TIE, upper + TIE)

    # active units on one rf plate; each top plate escapes on met4 to a gap beside it
    middle = y0 + PITCH
    box(top, MET3, x0 - 0.14, middle - 0.14, x0 + (COLUMNS - 2) * PITCH + UNIT + 0.14, middle + UNIT + 0.14)
    for column in range(1, COLUMNS - 1):
        x = x0 + column * PITCH
        side = escape[column]
        trace = x - (PITCH - UNIT) / 2 if side < 0 else x + UNIT + (PITCH - UNIT) / 2
        stub = (trace - 0.2, x) if side < 0 else (x + UNIT, trace + 0.2)
        box(top, MET4, stub[0], middle + 1.2, stub[1], middle + 1.7)
        traces[order[column - 1]].append(trace)

    # rf leaves north through the free gap
    rf_x = x0 + 4 * PITCH + UNIT + (PITCH - UNIT) / 2
    via(top, VIA3, rf_x - 0.1, middle + 0.3, rf_x + 0.1, middle + UNIT - 0.3)
    box(top, MET4, rf_x - 0.2, middle + 0.2, rf_x + 0.2, upper + TIE + 0.6)
    port(top, MET4, "rf", rf_x - 0.2, upper + TIE + 0.2, rf_x + 0.2, upper + TIE + 0.6)
    return traces, (x0 - TIE, right + TIE, middle + 1.7)


def build(path):
    layout = new_layout()
    top = layout.create_cell("trim_bank")
    drive, drive_info = driver(layout)
    spacing = 1.6
    pitch = drive_info["width"] + spacing
    fingers = [2, 4, 8]
    switch_y = drive_info["top"] + 1.6

    # drivers and their switches, code bit k at the k-th place from the left
    drains = []
    for bit in range(3):
        x = bit * pitch
        place(top, drive, x, 0.0)
        cell, info = switch(layout, f"trim_switch{bit}", fingers[bit])
        switch_x = x + drive_info["gate"] + 0.365
        place(top, cell, switch_x, switch_y)

        # gate line from the driver up to the switch's poly contact
        gate_x = x + drive_info["gate"]
        box(top, MET2, gate_x - 0.2, drive_info["top"], gate_x + 0.2, switch_y - 0.2)

        # switch tap joined to the driver's top vss rail
        box(top, MET1, switch_x, drive_info["top"] - 0.4, switch_x + min(info["right"], 2.0), switch_y - 0.85)

        # drain riser at the left end of the drain bus
        riser = switch_x + info["drain"][0] + 0.2
        bus = switch_y + info["bus"][0]
        via(top, VIA1, riser - 0.075, bus + 0.125, riser + 0.075, bus + 0.275)
        drains.append((riser, bus + 0.4))

        # strap port at the foot of the spine
        spine = drive_info["spine"]
        port(top, MET1, f"trim{bit}", x + spine[0], 1.0, x + spine[1], 1.4)

    # vss rails joined between drivers
    for bit in range(2):
        x = bit * pitch + 12.0
        box(top, MET1, x, 0.0, x + pitch - 12.0, 0.55)
    port(top, MET1, "vss", 0.0, 0.0, 0.3, 0.55)

    # node buses on met3 below the array, n0 lowest
    bus_bottom = switch_y + 5.0 + 1.5
    array_x = (2 * pitch + drive_info["width"] - (COLUMNS - 1) * PITCH - UNIT) / 2
    array_y = bus_bottom + 3 * 0.9 + 1.6 + TIE
    traces, (ring_left, ring_right, trace_top) = bank(layout, top, array_x, array_y)
    for bit in range(3):
        y = bus_bottom + bit * 0.9
        riser, riser_y = drains[bit]
        xs = traces[bit] + [riser]
        box(top, MET3, min(xs) - 0.25, y, max(xs) + 0.25, y + 0.5)
        box(top, MET2, riser - 0.2, riser_y - 0.4, riser + 0.2, y + 0.5)
        via(top, VIA2, riser - 0.1, y + 0.15, riser + 0.1, y + 0.35)
        for trace in traces[bit]:
            box(top, MET4, trace - 0.2, y, trace + 0.2, trace_top)
            via(top, VIA3, trace - 0.1, y + 0.15, trace + 0.1, y + 0.35)

    # dummy ring to vss at both lower corners
    for x in (ring_left, ring_right - 0.5):
        box(top, MET2, x, drive_info["top"] - 0.4, x + 0.5, array_y - 0.4)
        via(top, VIA1, x + 0.175, drive_info["top"] - 0.275, x + 0.325, drive_info["top"] - 0.125)

    layout.write(path)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/trim_bank.gds"
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    build(target)
