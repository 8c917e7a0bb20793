"""SKY130 drawing layers and cut sizes shared by the rectifier and trim bank scripts."""

import klayout.db as db

# GDS layer, datatype
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVTP = (78, 44)
HVI = (75, 20)

# label and pin purposes of each routing layer
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# cut: (size, space) in um
CUTS = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA1: (0.15, 0.17), VIA2: (0.2, 0.2), VIA3: (0.2, 0.2)}

DBU = 0.001
GRID = 0.005


def snap(value):
    """Nearest point of the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def box(cell, layer, x1, y1, x2, y2):
    """Rectangle in um on (layer, datatype)."""
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(cell, layer, x1, y1, x2, y2):
    """As many cuts of one kind as fit in the box, centred in it."""
    size, space = CUTS[layer]
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
    x0 = snap(((x1 + x2) - (columns - 1) * pitch - size) / 2)
    y0 = snap(((y1 + y2) - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x = snap(x0 + i * pitch)
            y = snap(y0 + j * pitch)
            box(cell, layer, x, y, x + size, y + size)


def port(cell, layer, name, x1, y1, x2, y2):
    """Metal with its pin shape and text label, so that Magic names the net."""
    box(cell, layer, x1, y1, x2, y2)
    box(cell, PIN[layer], x1, y1, x2, y2)
    index = cell.layout().layer(*LABEL[layer])
    cell.shapes(index).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))
