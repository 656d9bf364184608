# ------------------------------------------------------------------------------
# dco.py    klayout.db drawing of the ring and replica path
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
NPC   = (95, 20)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
LVTN  = (125, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ------------------------------------------------------------------------------
# Row template (um)
# ------------------------------------------------------------------------------
# Every leaf cell is one row: VSS rail on a p-tap at y = 0, n devices, a gate
# channel, p devices in the n-well, and the supply rail on an n-tap at ROW_H.
# Devices sit in columns at PITCH; sd(i) is a source/drain strip, gate(i) the
# gate to its right. n and p gates share columns, so an n gate of l = 0.15 has
# wider source and drain regions than the schematic's 0.29 um.

ROW_H        = 3.44
RAIL_HALF    = 0.24
TAP_HALF     = 0.205
N_BOTTOM     = 0.50
N_TOP        = 1.34
P_BOTTOM     = 2.10
P_TOP        = 2.94
GATE_Y       = 1.72
NWELL_BOTTOM = 1.92
NWELL_TOP    = 3.83
PITCH        = 0.69
FIRST_SD     = 0.31
MARGIN       = 0.14
TRACK        = {"n1": 0.72, "n2": 1.12, "g": GATE_Y, "p1": 2.32, "p2": 2.72}


def sd(i):
    return FIRST_SD + i * PITCH


def gate(i):
    return sd(i) + PITCH / 2


def cell_width(strips):
    return sd(strips - 1) + 0.17 + MARGIN


def grid(value):
    return int(round(value * 200)) * 5


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*LABEL[layer])
    cell.shapes(index).insert(db.Text(text, db.Trans(grid(x), grid(y))))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def mcon(cell, x, y, horizontal=True):
    square(cell, MCON, x, y, 0.085)
    if horizontal:
        box(cell, MET1, x - 0.17, y - 0.13, x + 0.17, y + 0.13)
    else:
        box(cell, MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.075)
    box(cell, MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.1)
    box(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(cell, MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.1)
    box(cell, MET3, x - 0.16, y - 0.19, x + 0.16, y + 0.19)
    box(cell, MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def stack(cell, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point."""
    via1(cell, x, y)
    if top >= 3:
        via2(cell, x, y)
    if top >= 4:
        via3(cell, x, y)


def track(cell, name, x1, x2, contacts=(), vias=()):
    """Met1 along a row track, with mcons down to li and via1s up to met2."""
    y = TRACK[name] if isinstance(name, str) else name
    box(cell, MET1, min(x1, x2) - 0.145, y - 0.13, max(x1, x2) + 0.145, y + 0.13)
    for x in contacts:
        square(cell, MCON, x, y, 0.085)
    for x in vias:
        via1(cell, x, y)


def wire(cell, layer, points, width):
    """A path through explicit points, square ends extended by half the width."""
    path = db.Path([db.Point(grid(x), grid(y)) for x, y in points], grid(width), grid(width / 2), grid(width / 2))
    cell.shapes(cell.layout().layer(*layer)).insert(path.polygon())


def strip(cell, x, y1, y2):
    """A vertical li strip over a source/drain column."""
    box(cell, LI, x - 0.085, y1, x + 0.085, y2)


def licons(cell, x, y1, y2):
    """A column of licons centred in y1..y2, with the li strip over them."""
    count = max(1, int((y2 - y1 - 0.12 + 0.17) / 0.34))
    start = (y1 + y2) / 2 - (count - 1) * 0.17
    for k in range(count):
        square(cell, LICON, x, start + k * 0.34, 0.085)
    strip(cell, x, start - 0.165, start + (count - 1) * 0.34 + 0.165)


def fet(cell, kind, first, fingers, width, length):
    """Diffusion, gates and contacted strips of one device from strip first.

    The diffusion is aligned to the gate channel, so narrow devices keep their
    drains near it. Each gate runs on into the channel to its poly bar.
    """
    if kind == "n":
        y1, y2 = N_TOP - width, N_TOP
    else:
        y1, y2 = P_BOTTOM, P_BOTTOM + width
    box(cell, DIFF, sd(first) - 0.17, y1, sd(first + fingers) + 0.17, y2)
    for i in range(first, first + fingers):
        if kind == "n":
            box(cell, POLY, gate(i) - length / 2, y1 - 0.13, gate(i) + length / 2, GATE_Y)
        else:
            box(cell, POLY, gate(i) - length / 2, GATE_Y, gate(i) + length / 2, y2 + 0.13)
    for i in range(first, first + fingers + 1):
        licons(cell, sd(i), y1, y2)


def poly_bar(cell, x1, x2):
    """Poly across the gate channel joining the gates from x1 to x2."""
    box(cell, POLY, x1 - 0.175, GATE_Y - 0.165, x2 + 0.175, GATE_Y + 0.165)


def gate_contact(cell, x):
    square(cell, LICON, x, GATE_Y, 0.085)
    box(cell, POLY, x - 0.135, GATE_Y - 0.165, x + 0.135, GATE_Y + 0.165)
    box(cell, LI, x - 0.085, GATE_Y - 0.165, x + 0.085, GATE_Y + 0.165)


def row_body(cell, width, supply_tap=True, lvt=True):
    """Taps, rails, wells, implants and the channel's npc for a leaf cell."""
    box(cell, TAP, 0, -TAP_HALF, width, TAP_HALF)
    box(cell, PSDM, -0.13, -0.375, width + 0.13, 0.375)
    box(cell, NSDM, -0.13, 0.375, width + 0.13, N_TOP + 0.125)
    box(cell, PSDM, -0.13, P_BOTTOM - 0.125, width + 0.13, P_TOP + 0.125)
    box(cell, NWELL, -0.2, NWELL_BOTTOM, width + 0.2, NWELL_TOP)
    box(cell, NPC, 0, GATE_Y - 0.185, width, GATE_Y + 0.185)
    if supply_tap:
        box(cell, TAP, 0, ROW_H - TAP_HALF, width, ROW_H + TAP_HALF)
        box(cell, NSDM, -0.13, P_TOP + 0.125, width + 0.13, ROW_H + 0.375)
    if lvt:
        box(cell, LVTN, 0, N_BOTTOM - 0.18, width, P_TOP + 0.18)
    for y in (0, ROW_H) if supply_tap else (0,):
        box(cell, LI, 0, y - 0.165, width, y + 0.165)
        box(cell, MET1, 0, y - RAIL_HALF, width, y + RAIL_HALF)
        x = 0.345
        while x <= width - 0.345:
            square(cell, LICON, x, y, 0.085)
            square(cell, MCON, x, y, 0.085)
            x += PITCH


def to_rail(cell, x, kind):
    """A source strip run out to its rail."""
    if kind == "n":
        strip(cell, x, 0, N_TOP - 0.2)
    else:
        strip(cell, x, P_BOTTOM + 0.2, ROW_H)


def across(cell, x):
    """A drain strip across the gate channel, joining the n and p drains."""
    strip(cell, x, N_TOP - 0.3, P_BOTTOM + 0.3)


def pin(cell, layer, text, x, y):
    label(cell, layer, text, x, y)


# ------------------------------------------------------------------------------
# Delay inverter
# ------------------------------------------------------------------------------

def draw_inv(layout):
    """dco_inv: two p fingers of 0.84 over two n fingers of 0.42, drain between."""
    cell = layout.create_cell("dco_inv")
    width = cell_width(3)
    row_body(cell, width)
    fet(cell, "p", 0, 2, 0.84, 0.35)
    fet(cell, "n", 0, 2, 0.42, 0.15)
    for i in (0, 2):
        to_rail(cell, sd(i), "n")
        to_rail(cell, sd(i), "p")
    across(cell, sd(1))
    poly_bar(cell, gate(0), gate(1))
    gate_contact(cell, gate(0))
    mcon(cell, gate(0), GATE_Y)
    mcon(cell, sd(1), TRACK["p2"])

    pin(cell, MET1, "IN", gate(0), GATE_Y)
    pin(cell, MET1, "OUT", sd(1), TRACK["p2"])
    pin(cell, MET1, "VCTRL", width / 2, ROW_H)
    pin(cell, MET1, "VSS", width / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_inv(layout)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
