"""Rectifier layout: eight diode units in a row, pump MIMs above on rf, hold MIMs below on vss."""

import os
import sys

import klayout.db as db

from sky130 import (CAPM, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY,
                    PSDM, TAP, VIA1, VIA2, VIA3, box, cuts, new_layout, port)

# diode finger: w 8, l 0.35. Source and drain are 0.29 long, the least that holds a licon
# 0.06 from the gate, and the schematic's ad, as, pd and ps are taken from that length.
WIDTH = 8.0
LENGTH = 0.35
CONTACTED = 0.29
DIFF_LONG = 3 * CONTACTED + 2 * LENGTH
FINGER_PITCH = CONTACTED + LENGTH

# pfet units (xd2, xd4, xd6, xd8): four fingers, so twice the nfets' width
PFETS = (1, 3, 5, 7)
PFET_FINGERS = 4
PFET_LONG = PFET_FINGERS * FINGER_PITCH + CONTACTED

# row and capacitor pitches; two diodes to a hold capacitor, so every plate sits on its riser
DIODE_PITCH = 12.25
LINK_OFFSET = DIFF_LONG / 2 + DIODE_PITCH / 2
PUMP_SIDE = 17.2
HOLD_SIDE = 22.2
PUMP_PITCH = 19.5
PLATE_MARGIN = 0.14

# unit buses
ANODE_BUS = (8.7, 9.1)
CATHODE_BUS = (-0.9, -0.5)

# tap strip beside each unit: vss in the substrate, the cathode in a pfet's n-well
TAP_X = (-1.6, -1.1)

# vss bus and row levels
VSS_BUS = (-5.5, -4.5)
RISER_Y = 4.0
PUMP_BOTTOM = 12.14
HOLD_TOP = -6.5


def strip(cell, x1, y1, x2, y2):
    """Contacted diffusion strip up to met1."""
    cuts(cell, LICON, x1, y1, x2, y2)
    box(cell, LI, x1, y1 - 0.08, x2, y2 + 0.08)
    cuts(cell, MCON, x1, y1, x2, y2)
    box(cell, MET1, x1 - 0.03, y1 - 0.08, x2 + 0.03, y2 + 0.08)


def stack(cell, x, y):
    """Via tower from met1 up to met4, centred on (x, y)."""
    box(cell, MET1, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    cuts(cell, VIA1, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(cell, MET2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    cuts(cell, VIA2, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
    box(cell, MET3, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    cuts(cell, VIA3, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
    box(cell, MET4, x - 0.6, y - 0.6, x + 0.6, y + 0.6)


def draw_diode(layout):
    """Diode-connected lvt nfet, two fingers around a shared drain (anode)."""
    cell = layout.create_cell("rectifier_diode")
    gates = [CONTACTED, 2 * CONTACTED + LENGTH]

    box(cell, DIFF, 0, 0, DIFF_LONG, WIDTH)
    box(cell, NSDM, -0.2, -0.2, DIFF_LONG + 0.2, WIDTH + 0.2)
    box(cell, LVTN, -0.65, -0.5, DIFF_LONG + 0.65, WIDTH + 0.7)

    # gates joined over the drain, poly contact above the diffusion
    for x in gates:
        box(cell, POLY, x, -0.15, x + LENGTH, WIDTH + 0.15)
    box(cell, POLY, gates[0], WIDTH + 0.15, gates[1] + LENGTH, WIDTH + 0.48)
    middle = DIFF_LONG / 2
    box(cell, LICON, middle - 0.085, WIDTH + 0.23, middle + 0.085, WIDTH + 0.40)
    box(cell, NPC, middle - 0.185, WIDTH + 0.13, middle + 0.185, WIDTH + 0.50)

    # field-poly dummies at the outer edges, clear of the diffusion, tied to the body
    # through the tap strip so that no floating node reaches the extracted netlist
    for x in (-0.45, DIFF_LONG + 0.10):
        box(cell, POLY, x, -0.85, x + 0.35, WIDTH + 0.13)
        box(cell, LICON, x + 0.09, -0.77, x + 0.26, -0.60)
        box(cell, NPC, x - 0.01, -0.87, x + 0.36, -0.50)
    box(cell, LI, TAP_X[0] + 0.165, -0.80, DIFF_LONG + 0.45, -0.57)

    # body tap strip
    box(cell, TAP, TAP_X[0], 0, TAP_X[1], WIDTH)
    box(cell, PSDM, TAP_X[0] - 0.125, -0.125, TAP_X[1] + 0.125, WIDTH + 0.125)
    strip(cell, TAP_X[0] + 0.165, 0.175, TAP_X[1] - 0.165, WIDTH - 0.175)
    box(cell, LI, TAP_X[0] + 0.165, -0.80, TAP_X[1] - 0.165, 0.175)

    # sources (cathode) to the lower bus, drain (anode) and gates to the upper one
    left = 0.06
    right = DIFF_LONG - 0.23
    low, high = 0.175, WIDTH - 0.175
    for x in (left, right):
        strip(cell, x, low, x + 0.17, high)
        box(cell, MET1, x - 0.03, CATHODE_BUS[0], x + 0.2, low)
    strip(cell, middle - 0.085, low, middle + 0.085, high)
    box(cell, LI, middle - 0.085, high, middle + 0.085, WIDTH + 0.48)
    box(cell, MET1, middle - 0.115, high, middle + 0.115, ANODE_BUS[1])
    box(cell, MET1, left - 0.03, CATHODE_BUS[0], right + 0.2, CATHODE_BUS[1])
    box(cell, MET1, left - 0.03, ANODE_BUS[0], right + 0.2, ANODE_BUS[1])
    return cell


def draw_pfet(layout):
    """Diode-connected lvt pfet in its own n-well, four fingers, anode on the outer and middle diffusions."""
    cell = layout.create_cell("rectifier_pfet")
    gates = [CONTACTED + finger * FINGER_PITCH for finger in range(PFET_FINGERS)]
    strips = [0.06 + column * FINGER_PITCH for column in range(PFET_FINGERS + 1)]

    box(cell, DIFF, 0, 0, PFET_LONG, WIDTH)
    box(cell, PSDM, -0.2, -0.2, PFET_LONG + 0.2, WIDTH + 0.2)
    box(cell, LVTN, -0.65, -0.7, PFET_LONG + 0.65, WIDTH + 0.5)
    box(cell, NWELL, TAP_X[0] - 0.4, -1.1, PFET_LONG + 0.75, WIDTH + 0.6)

    # gates and both field-poly dummies joined below the diffusion, so the dummies sit on the
    # cathode with the gates and leave no floating node
    for x in gates:
        box(cell, POLY, x, -0.15, x + LENGTH, WIDTH + 0.15)
    for x in (-0.45, PFET_LONG + 0.10):
        box(cell, POLY, x, -0.5, x + 0.35, WIDTH + 0.15)
    box(cell, POLY, -0.45, -0.5, PFET_LONG + 0.45, -0.15)
    box(cell, NPC, -0.1, -0.51, PFET_LONG + 0.1, -0.14)

    # n-tap strip for the body, down to the cathode bus
    box(cell, TAP, TAP_X[0], 0, TAP_X[1], WIDTH)
    box(cell, NSDM, TAP_X[0] - 0.125, -0.125, TAP_X[1] + 0.125, WIDTH + 0.125)
    strip(cell, TAP_X[0] + 0.165, 0.175, TAP_X[1] - 0.165, WIDTH - 0.175)
    box(cell, MET1, TAP_X[0] + 0.135, CATHODE_BUS[0], TAP_X[1] - 0.135, 0.175)

    # drains and gates to the lower bus (cathode), sources to the upper one (anode)
    low, high = 0.175, WIDTH - 0.175
    for column, x in enumerate(strips):
        strip(cell, x, low, x + 0.17, high)
        if column % 2:
            box(cell, LI, x, -0.49, x + 0.17, low)
            box(cell, LICON, x, -0.41, x + 0.17, -0.24)
            box(cell, MET1, x - 0.03, CATHODE_BUS[0], x + 0.2, low)
        else:
            box(cell, MET1, x - 0.03, high, x + 0.2, ANODE_BUS[1])
    box(cell, MET1, TAP_X[0] + 0.135, CATHODE_BUS[0], strips[-1] + 0.2, CATHODE_BUS[1])
    box(cell, MET1, strips[0] - 0.03, ANODE_BUS[0], strips[-1] + 0.2, ANODE_BUS[1])
    return cell


def draw_capacitor(layout, name, side):
    """MIM with its top plate contacted on met4 over the whole area."""
    cell = layout.create_cell(name)
    box(cell, CAPM, 0, 0, side, side)
    box(cell, MET3, -PLATE_MARGIN, -PLATE_MARGIN, side + PLATE_MARGIN, side + PLATE_MARGIN)
    cuts(cell, VIA3, 0.2, 0.2, side - 0.2, side - 0.2)
    box(cell, MET4, 0, 0, side, side)
    return cell


def tie_tap(cell, x0):
    """Tap strip of an nfet unit to the vss bus."""
    x1, x2 = x0 + TAP_X[0], x0 + TAP_X[1]
    box(cell, MET1, x1 + 0.1, VSS_BUS[0], x2 - 0.1, WIDTH - 0.1)
    box(cell, MET1, x1 - 0.2, VSS_BUS[0], x2 + 0.2, VSS_BUS[1])
    cuts(cell, VIA1, x1 - 0.1, VSS_BUS[0] + 0.1, x2 + 0.1, VSS_BUS[1] - 0.1)


def build(path):
    layout = new_layout()
    top = layout.create_cell("rectifier")
    diode = draw_diode(layout)
    pfet = draw_pfet(layout)
    pump = draw_capacitor(layout, "rectifier_pump_cap", PUMP_SIDE)
    hold = draw_capacitor(layout, "rectifier_hold_cap", HOLD_SIDE)

    # diode row, nfets on the substrate and the pfets in their own n-wells
    origins = [index * DIODE_PITCH for index in range(8)]
    for index, x0 in enumerate(origins):
        if index in PFETS:
            top.insert(db.DCellInstArray(pfet.cell_index(), db.DTrans(x0, 0)))
        else:
            top.insert(db.DCellInstArray(diode.cell_index(), db.DTrans(x0, 0)))
            tie_tap(top, x0)

    # xd1 anode straight to its tap on vss
    box(top, MET1, origins[0] + TAP_X[0] + 0.1, ANODE_BUS[0], origins[0] + 0.1, ANODE_BUS[1])
    box(top, MET1, origins[0] + TAP_X[0] + 0.1, WIDTH - 0.2, origins[0] + TAP_X[1] - 0.1, ANODE_BUS[1])

    # cathode of each unit to the anode of the next, with a tower to its capacitor plate
    links = [x0 + LINK_OFFSET for x0 in origins]
    for index, x in enumerate(links):
        x0 = origins[index]
        box(top, MET1, x0 + 0.1, CATHODE_BUS[0], x + 0.3, CATHODE_BUS[1])
        box(top, MET1, x - 0.3, CATHODE_BUS[0], x + 0.3, ANODE_BUS[1] if index < 7 else RISER_Y + 0.4)
        if index < 7:
            box(top, MET1, x - 0.3, ANODE_BUS[0], origins[index + 1] + 0.1, ANODE_BUS[1])
        stack(top, x, RISER_Y)

    # pump capacitors on a tighter pitch than the diodes, so that the rf plate stays small
    middle = (links[0] + links[6]) / 2
    pump_x = [middle + (k - 1.5) * PUMP_PITCH - PUMP_SIDE / 2 for k in range(4)]
    for k, x in enumerate(pump_x):
        top.insert(db.DCellInstArray(pump.cell_index(), db.DTrans(x, PUMP_BOTTOM)))
        riser = links[2 * k]
        box(top, MET4, riser - 1.0, RISER_Y - 0.6, riser + 1.0, PUMP_BOTTOM + 1.0)
    rf_plate = (pump_x[0] - PLATE_MARGIN, PUMP_BOTTOM - PLATE_MARGIN,
                pump_x[-1] + PUMP_SIDE + PLATE_MARGIN, PUMP_BOTTOM + PUMP_SIDE + PLATE_MARGIN)
    box(top, MET3, *rf_plate)

    # hold capacitors, each under its own riser
    hold_bottom = HOLD_TOP - HOLD_SIDE
    hold_x = [links[2 * k + 1] - HOLD_SIDE / 2 for k in range(4)]
    for k, x in enumerate(hold_x):
        top.insert(db.DCellInstArray(hold.cell_index(), db.DTrans(x, hold_bottom)))
        riser = links[2 * k + 1]
        box(top, MET4, riser - 1.0, HOLD_TOP - 1.0, riser + 1.0, RISER_Y + 0.6)
    vss_plate = (hold_x[0] - PLATE_MARGIN, hold_bottom - PLATE_MARGIN,
                 hold_x[-1] + HOLD_SIDE + PLATE_MARGIN, VSS_BUS[1] + 0.1)
    box(top, MET3, *vss_plate)

    # vss bus over the top of the hold plate
    bus_x1 = origins[0] + TAP_X[0] - 0.3
    box(top, MET2, bus_x1, VSS_BUS[0], vss_plate[2], VSS_BUS[1])
    cuts(top, VIA2, vss_plate[0] + 0.5, VSS_BUS[0] + 0.1, vss_plate[2] - 0.5, VSS_BUS[1] - 0.1)

    # ports
    port(top, MET3, "rf", rf_plate[0] + 1, rf_plate[3] - 3, rf_plate[0] + 3, rf_plate[3] - 1)
    port(top, MET3, "vss", vss_plate[0] + 1, vss_plate[1] + 1, vss_plate[0] + 3, vss_plate[1] + 3)
    vout_x = links[7]
    port(top, MET4, "vout", vout_x - 1.0, HOLD_TOP - 1.0, vout_x + 1.0, HOLD_TOP + 1.0)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rectifier.gds")
