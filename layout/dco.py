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
# Keeper latch
# ------------------------------------------------------------------------------

def draw_latch(layout):
    """dco_latch: A on track p1, B on track n2; both drains cross the channel."""
    cell = layout.create_cell("dco_latch")
    width = cell_width(3)
    row_body(cell, width)
    fet(cell, "p", 0, 2, 0.84, 0.35)
    fet(cell, "n", 0, 2, 0.42, 0.15)
    to_rail(cell, sd(1), "n")
    to_rail(cell, sd(1), "p")
    across(cell, sd(0))
    across(cell, sd(2))

    # gate B down to n2, gate A up to p1
    gate_contact(cell, gate(0))
    gate_contact(cell, gate(1))
    strip(cell, gate(0), TRACK["n2"] - 0.13, GATE_Y)
    strip(cell, gate(1), GATE_Y, TRACK["p1"] + 0.13)
    track(cell, "n2", gate(0), sd(2), contacts=(gate(0), sd(2)))
    track(cell, "p1", sd(0), gate(1), contacts=(sd(0), gate(1)))

    pin(cell, MET1, "A", sd(0), TRACK["p1"])
    pin(cell, MET1, "B", sd(2), TRACK["n2"])
    pin(cell, MET1, "VCTRL", width / 2, ROW_H)
    pin(cell, MET1, "VSS", width / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Clocked inverter
# ------------------------------------------------------------------------------
# Strips 0 to 10. p: NM | IN | VCTRL, gap, VCTRL | IN | PM | ENB x4 | PM | IN | VCTRL.
# n: NM | IN | VSS, gap, VSS | IN | PM, and NM | EN | OUT | EN | NM from strip 8.
# Tracks: p1 PM, p2 OUT, n1 NM, n2 IN; EN and ENB contacts in the channel.

CINV_STRIPS = 11
CINV_EN     = gate(8)
CINV_ENB    = gate(5)


def draw_cinv(layout):
    cell = layout.create_cell("dco_cinv")
    width = cell_width(CINV_STRIPS)
    row_body(cell, width)

    # devices
    fet(cell, "p", 0, 1, 0.42, 0.35)  # XMPS
    fet(cell, "p", 2, 1, 0.84, 0.35)  # XMPD, first finger
    fet(cell, "p", 3, 4, 0.84, 0.35)  # XMPE
    fet(cell, "p", 7, 1, 0.84, 0.35)  # XMPD, second finger
    fet(cell, "n", 0, 1, 0.84, 0.15)  # XMND
    fet(cell, "n", 2, 1, 0.42, 0.15)  # XMNS
    fet(cell, "n", 8, 2, 0.84, 0.15)  # XMNE

    # sources and crossings
    for i in (1, 2):
        to_rail(cell, sd(i), "n")
        to_rail(cell, sd(i), "p")
    to_rail(cell, sd(8), "p")
    across(cell, sd(0))
    across(cell, sd(3))
    strip(cell, sd(9), N_TOP - 0.3, TRACK["p2"] + 0.13)

    # gates
    poly_bar(cell, gate(0), gate(2))
    poly_bar(cell, gate(3), gate(6))
    poly_bar(cell, gate(8), gate(9))
    for x in (gate(1), gate(7), CINV_ENB, CINV_EN):
        gate_contact(cell, x)
    strip(cell, gate(1), TRACK["n2"] - 0.13, GATE_Y)
    strip(cell, gate(7), TRACK["n2"] - 0.13, GATE_Y)
    mcon(cell, CINV_ENB, GATE_Y)
    mcon(cell, CINV_EN, GATE_Y)

    # tracks
    track(cell, "p1", sd(3), sd(7), contacts=(sd(3), sd(5), sd(7)))
    track(cell, "p2", sd(4), sd(9), contacts=(sd(4), sd(6), sd(9)))
    track(cell, "n1", sd(0), sd(10), contacts=(sd(0), sd(8), sd(10)))
    track(cell, "n2", gate(1), gate(7), contacts=(gate(1), gate(7)))

    pin(cell, MET1, "IN", gate(4), TRACK["n2"])
    pin(cell, MET1, "OUT", sd(5), TRACK["p2"])
    pin(cell, MET1, "EN", CINV_EN, GATE_Y)
    pin(cell, MET1, "ENB", CINV_ENB, GATE_Y)
    pin(cell, MET1, "VCTRL", width / 2, ROW_H)
    pin(cell, MET1, "VSS", width / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Delay stage
# ------------------------------------------------------------------------------
# Xip | Xkeep | Xin. OUTN runs on n2 from Xip's drain to the latch's B, OUTP on
# p1 from the latch's A to Xin's drain.

INV_W   = cell_width(3)
STAGE_W = 3 * INV_W
STAGE_PINS = {"INP": (gate(0), GATE_Y), "INN": (2 * INV_W + gate(0), GATE_Y),
              "OUTP": (2 * INV_W + sd(1), TRACK["p1"]), "OUTN": (sd(1), TRACK["n2"])}


def place(parent, child, x, y):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(grid(x), grid(y))))


def draw_stage(layout, inv, latch):
    cell = layout.create_cell("dco_stage")
    place(cell, inv, 0, 0)
    place(cell, latch, INV_W, 0)
    place(cell, inv, 2 * INV_W, 0)
    track(cell, "n2", sd(1), INV_W + sd(2), contacts=(sd(1),))
    track(cell, "p1", INV_W + sd(0), 2 * INV_W + sd(1), contacts=(2 * INV_W + sd(1),))

    for name, (x, y) in STAGE_PINS.items():
        pin(cell, MET1, name, x, y)
    pin(cell, MET1, "VCTRL", STAGE_W / 2, ROW_H)
    pin(cell, MET1, "VSS", STAGE_W / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Edge mux and input stage
# ------------------------------------------------------------------------------
# Xap | Xbp | Xkeep | Xbn | Xan. OUTN runs on p2 from Xap to the latch's B
# strip; OUTP leaves the latch's p1 on met2 for p2 of Xbn and Xan. The input
# stage is the same drawing with its enables and the off half's inputs tied.

CINV_W = cell_width(CINV_STRIPS)
MUX_W  = 4 * CINV_W + INV_W
MUX_X  = {"a_p": 0, "b_p": CINV_W, "keep": 2 * CINV_W, "b_n": 2 * CINV_W + INV_W, "a_n": 3 * CINV_W + INV_W}
SEL_Y  = GATE_Y
SELB_Y = 0.86
MUX_PINS = {"AP": (MUX_X["a_p"] + gate(4), TRACK["n2"]), "BP": (MUX_X["b_p"] + gate(4), TRACK["n2"]),
            "BN": (MUX_X["b_n"] + gate(4), TRACK["n2"]), "AN": (MUX_X["a_n"] + gate(4), TRACK["n2"]),
            "OUTN": (MUX_X["a_p"] + sd(4), TRACK["p2"]), "OUTP": (MUX_X["a_n"] + sd(9), TRACK["p2"])}


def draw_mux_body(cell, cinv, latch):
    for name in ("a_p", "b_p", "b_n", "a_n"):
        place(cell, cinv, MUX_X[name], 0)
    place(cell, latch, MUX_X["keep"], 0)
    keep = MUX_X["keep"]
    track(cell, "p2", MUX_X["a_p"] + sd(4), keep + sd(2), contacts=(keep + sd(2),))
    track(cell, "p2", MUX_X["b_n"] + sd(4), MUX_X["a_n"] + sd(9))
    via1(cell, keep + gate(1), TRACK["p1"])
    via1(cell, MUX_X["b_n"] + sd(4), TRACK["p2"])
    wire(cell, MET2, [(keep + gate(1), TRACK["p1"]), (MUX_X["b_n"] + sd(4), TRACK["p1"]),
                      (MUX_X["b_n"] + sd(4), TRACK["p2"])], 0.26)


def enables(cell, high, low):
    """Enable contacts up to the two met3 lines: high passes the B half."""
    for name in ("a_p", "b_p", "b_n", "a_n"):
        x0 = MUX_X[name]
        on_high = {"EN": name.startswith("b"), "ENB": name.startswith("a")}
        for port, x in (("EN", x0 + CINV_EN), ("ENB", x0 + CINV_ENB)):
            via1(cell, x, GATE_Y)
            if on_high[port]:
                via2(cell, x, SEL_Y)
            else:
                wire(cell, MET2, [(x, GATE_Y), (x, SELB_Y)], 0.26)
                via2(cell, x, SELB_Y)
    box(cell, MET3, 0, SEL_Y - 0.2, MUX_W, SEL_Y + 0.2)
    box(cell, MET3, 0, SELB_Y - 0.2, MUX_W, SELB_Y + 0.2)
    pin(cell, MET3, high, 0.3, SEL_Y)
    pin(cell, MET3, low, 0.3, SELB_Y)


def draw_mux(layout, cinv, latch):
    cell = layout.create_cell("dco_mux")
    draw_mux_body(cell, cinv, latch)
    enables(cell, "SEL", "SELB")
    for name, (x, y) in MUX_PINS.items():
        pin(cell, MET1, name, x, y)
    pin(cell, MET1, "VCTRL", MUX_W / 2, ROW_H)
    pin(cell, MET1, "VSS", MUX_W / 2, 0)
    return cell


def draw_input(layout, cinv, latch):
    """dco_input: A half always on, B half off with its inputs at VSS."""
    cell = layout.create_cell("dco_input")
    draw_mux_body(cell, cinv, latch)
    enables(cell, "VSS", "VDD")
    for name in ("b_p", "b_n"):
        x = MUX_X[name] + gate(4)
        via1(cell, x, TRACK["n2"])
        via1(cell, x, 0)
        wire(cell, MET2, [(x, TRACK["n2"]), (x, 0)], 0.26)
    via1(cell, 0.6, 0)
    wire(cell, MET2, [(0.6, 0), (0.6, SEL_Y)], 0.26)
    via2(cell, 0.6, SEL_Y)

    pins = {"INP": MUX_PINS["AP"], "INN": MUX_PINS["AN"], "OUTP": MUX_PINS["OUTP"], "OUTN": MUX_PINS["OUTN"]}
    for name, (x, y) in pins.items():
        pin(cell, MET1, name, x, y)
    pin(cell, MET1, "VCTRL", MUX_W / 2, ROW_H)
    pin(cell, MET1, "VSS", MUX_W / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Tap restorer
# ------------------------------------------------------------------------------
# Strips 0 to 18 on VDD. n: XMNO | XMNA x4 | XMNB x4 | XMND, p: XMPO x4 | the
# level shifter's four devices in one diffusion | XMPD x4. A and B each join
# their n drains (n1), their p side and their output gates over a met2 riser
# at strips 8 and 10. Only the input pair is LVT.

RESTORE_STRIPS = 19
RESTORE_W      = cell_width(RESTORE_STRIPS)
RESTORE_PINS   = {"INP": (gate(5), TRACK["n2"]), "INN": (gate(12), TRACK["n2"]),
                  "OUT": (sd(2), TRACK["p2"]), "OUTB": (sd(16), TRACK["p2"])}


def draw_restore(layout):
    cell = layout.create_cell("ring_restore")
    width = RESTORE_W
    row_body(cell, width, lvt=False)
    for first in (4, 10):
        box(cell, LVTN, sd(first) - 0.35, N_TOP - 0.68, sd(first + 4) + 0.35, N_TOP + 0.18)

    # devices
    fet(cell, "n", 0, 2, 0.5, 0.15)    # XMNO
    fet(cell, "n", 4, 4, 0.5, 0.15)    # XMNA
    fet(cell, "n", 10, 4, 0.5, 0.15)   # XMNB
    fet(cell, "n", 16, 2, 0.5, 0.15)   # XMND
    fet(cell, "p", 0, 4, 0.5, 0.15)    # XMPO
    fet(cell, "p", 7, 4, 0.84, 0.15)   # XMPIA, XMPA, XMPB, XMPIB
    fet(cell, "p", 14, 4, 0.5, 0.15)   # XMPD

    # sources, outputs and drains
    for i in (1, 5, 7, 11, 13, 17):
        to_rail(cell, sd(i), "n")
    for i in (1, 3, 9, 15, 17):
        to_rail(cell, sd(i), "p")
    for i in (0, 2, 16, 18):
        across(cell, sd(i))
    for i in (0, 2, 4, 14, 16, 18):
        strip(cell, sd(i), P_BOTTOM, TRACK["p2"] + 0.13)
    for i in (4, 6, 8, 10, 12, 14):
        strip(cell, sd(i), TRACK["n1"] - 0.13, N_TOP)

    # gates
    poly_bar(cell, gate(0), gate(3))
    poly_bar(cell, gate(4), gate(7))
    poly_bar(cell, gate(10), gate(13))
    poly_bar(cell, gate(14), gate(17))
    for i in (1, 5, 8, 9, 12, 15):
        gate_contact(cell, gate(i))
    strip(cell, gate(5), TRACK["n2"] - 0.13, GATE_Y)
    strip(cell, gate(12), TRACK["n2"] - 0.13, GATE_Y)
    strip(cell, gate(8), GATE_Y, TRACK["p2"] + 0.13)
    strip(cell, gate(9), GATE_Y, TRACK["p1"] + 0.13)
    mcon(cell, gate(5), TRACK["n2"])
    mcon(cell, gate(12), TRACK["n2"])

    # outputs
    track(cell, "p2", sd(0), sd(4), contacts=(sd(0), sd(2), sd(4)))
    track(cell, "p2", sd(14), sd(18), contacts=(sd(14), sd(16), sd(18)))

    # A and B
    track(cell, "n1", sd(4), sd(8), contacts=(sd(4), sd(6), sd(8)), vias=(sd(8),))
    track(cell, "p1", sd(7), gate(9), contacts=(sd(7), gate(9)), vias=(sd(8),))
    track(cell, "n1", sd(10), sd(14), contacts=(sd(10), sd(12), sd(14)), vias=(sd(10),))
    track(cell, "p2", gate(8), sd(11), contacts=(gate(8), sd(11)), vias=(sd(10),))
    for x in (gate(1), gate(15)):
        mcon(cell, x, GATE_Y)
        via1(cell, x, GATE_Y)
    wire(cell, MET2, [(sd(8), TRACK["n1"]), (sd(8), TRACK["p1"])], 0.26)
    wire(cell, MET2, [(sd(10), TRACK["n1"]), (sd(10), TRACK["p2"])], 0.26)
    wire(cell, MET2, [(gate(1), GATE_Y), (sd(8), GATE_Y)], 0.26)
    wire(cell, MET2, [(sd(10), GATE_Y), (gate(15), GATE_Y)], 0.26)

    for name, (x, y) in RESTORE_PINS.items():
        pin(cell, MET1, name, x, y)
    pin(cell, MET1, "VDD", width / 2, ROW_H)
    pin(cell, MET1, "VSS", width / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    inv = draw_inv(layout)
    latch = draw_latch(layout)
    cinv = draw_cinv(layout)
    draw_stage(layout, inv, latch)
    draw_mux(layout, cinv, latch)
    draw_input(layout, cinv, latch)
    draw_restore(layout)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
