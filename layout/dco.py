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
BOUNDARY = (235, 4)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ------------------------------------------------------------------------------
# Row template (um)
# ------------------------------------------------------------------------------
# Every leaf cell is one row: VSS rail on a p-tap at y = 0, n devices, a gate
# channel, p devices in the n-well, and the supply rail on an n-tap at ROW_H.
# Devices sit in columns at PITCH; sd(i) is a source/drain strip, gate(i) the
# gate to its right. n and p gates share columns, so an n gate of l = 0.15 has
# wider source and drain regions than the schematic's 0.29 um. Both device
# bands are 1.68 um tall, so the widest fingers keep the rows short in x.

ROW_H        = 5.12
RAIL_HALF    = 0.24
TAP_HALF     = 0.205
N_BOTTOM     = 0.50
N_TOP        = 2.18
P_BOTTOM     = 2.94
P_TOP        = 4.62
GATE_Y       = 2.56
NWELL_BOTTOM = 2.76
NWELL_TOP    = 5.51
PITCH        = 0.69
FIRST_SD     = 0.31
MARGIN       = 0.14
TRACK        = {"n1": 1.56, "n2": 1.96, "g": GATE_Y, "p1": 3.16, "p2": 3.56}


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


def mcon(cell, x, y):
    square(cell, MCON, x, y, 0.085)
    box(cell, MET1, x - 0.17, y - 0.13, x + 0.17, y + 0.13)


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
        square(cell, MET3, x, y, 0.25)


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


def row_body(cell, width, lvt=True):
    """Taps, rails, wells, implants and the channel's npc for a leaf cell."""
    box(cell, TAP, 0, -TAP_HALF, width, TAP_HALF)
    box(cell, PSDM, -0.13, -0.375, width + 0.13, 0.375)
    box(cell, NSDM, -0.13, 0.375, width + 0.13, N_TOP + 0.125)
    box(cell, PSDM, -0.13, P_BOTTOM - 0.125, width + 0.13, P_TOP + 0.125)
    box(cell, NWELL, -0.2, NWELL_BOTTOM, width + 0.2, NWELL_TOP)
    box(cell, NPC, 0, GATE_Y - 0.185, width, GATE_Y + 0.185)
    box(cell, TAP, 0, ROW_H - TAP_HALF, width, ROW_H + TAP_HALF)
    box(cell, NSDM, -0.13, P_TOP + 0.125, width + 0.13, ROW_H + 0.375)
    if lvt:
        box(cell, LVTN, 0, N_BOTTOM - 0.18, width, P_TOP + 0.18)
    for y in (0, ROW_H):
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


# ------------------------------------------------------------------------------
# Delay inverter
# ------------------------------------------------------------------------------

def draw_inv(layout):
    """dco_inv: two p fingers of 1.68 over two n fingers of 0.84, drain between."""
    cell = layout.create_cell("dco_inv")
    width = cell_width(3)
    row_body(cell, width)
    fet(cell, "p", 0, 2, 1.68, 0.35)
    fet(cell, "n", 0, 2, 0.84, 0.15)
    for i in (0, 2):
        to_rail(cell, sd(i), "n")
        to_rail(cell, sd(i), "p")
    across(cell, sd(1))
    poly_bar(cell, gate(0), gate(1))
    gate_contact(cell, gate(0))
    mcon(cell, gate(0), GATE_Y)
    mcon(cell, sd(1), TRACK["p2"])

    label(cell, MET1, "IN", gate(0), GATE_Y)
    label(cell, MET1, "OUT", sd(1), TRACK["p2"])
    label(cell, MET1, "VCTRL", width / 2, ROW_H)
    label(cell, MET1, "VSS", width / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Keeper latch
# ------------------------------------------------------------------------------

def draw_latch(layout):
    """dco_latch: A on track p1, B on track n2; both drains cross the channel."""
    cell = layout.create_cell("dco_latch")
    width = cell_width(3)
    row_body(cell, width)
    fet(cell, "p", 0, 2, 1.68, 0.35)
    fet(cell, "n", 0, 2, 0.84, 0.15)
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

    label(cell, MET1, "A", sd(0), TRACK["p1"])
    label(cell, MET1, "B", sd(2), TRACK["n2"])
    label(cell, MET1, "VCTRL", width / 2, ROW_H)
    label(cell, MET1, "VSS", width / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Clocked inverter
# ------------------------------------------------------------------------------
# Strips 0 to 10. n: NM | EN | OUT | EN | NM | IN | VSS, gap, VSS | IN | PM.
# p from strip 2: NM | IN | VCTRL, gap, VCTRL | IN | PM | ENB x4 | PM | IN | VCTRL.
# The enable pair sits beside its data device, so NM spans two strips and PM
# three. Tracks: n1 NM, n2 IN, p1 PM, p2 OUT; EN and ENB in the channel.

CINV_STRIPS = 11
CINV_EN     = gate(0)
CINV_ENB    = gate(7)
CINV_OUT    = (sd(1), sd(8))
CINV_IN     = (gate(3), gate(9))


def draw_cinv(layout):
    cell = layout.create_cell("dco_cinv")
    width = cell_width(CINV_STRIPS)
    row_body(cell, width)

    # devices
    fet(cell, "n", 0, 2, 1.68, 0.15)  # XMNE
    fet(cell, "n", 2, 1, 1.68, 0.15)  # XMND
    fet(cell, "n", 4, 1, 0.84, 0.15)  # XMNS
    fet(cell, "p", 2, 1, 0.84, 0.35)  # XMPS
    fet(cell, "p", 4, 1, 1.68, 0.35)  # XMPD, first finger
    fet(cell, "p", 5, 4, 1.68, 0.35)  # XMPE
    fet(cell, "p", 9, 1, 1.68, 0.35)  # XMPD, second finger

    # sources and crossings
    for i in (3, 4):
        to_rail(cell, sd(i), "n")
        to_rail(cell, sd(i), "p")
    to_rail(cell, sd(10), "p")
    across(cell, sd(2))
    across(cell, sd(5))
    strip(cell, sd(1), N_TOP - 0.3, TRACK["p2"] + 0.13)

    # gates
    poly_bar(cell, gate(0), gate(1))
    poly_bar(cell, gate(2), gate(4))
    poly_bar(cell, gate(5), gate(8))
    for x in (gate(3), gate(9), CINV_ENB, CINV_EN):
        gate_contact(cell, x)
    strip(cell, gate(3), TRACK["n2"] - 0.13, GATE_Y)
    strip(cell, gate(9), TRACK["n2"] - 0.13, GATE_Y)
    mcon(cell, CINV_ENB, GATE_Y)
    mcon(cell, CINV_EN, GATE_Y)

    # tracks
    track(cell, "n1", sd(0), sd(2), contacts=(sd(0), sd(2)))
    track(cell, "n2", *CINV_IN, contacts=CINV_IN)
    track(cell, "p1", sd(5), sd(9), contacts=(sd(5), sd(7), sd(9)))
    track(cell, "p2", *CINV_OUT, contacts=(sd(1), sd(6), sd(8)))

    label(cell, MET1, "IN", gate(6), TRACK["n2"])
    label(cell, MET1, "OUT", sd(6), TRACK["p2"])
    label(cell, MET1, "EN", CINV_EN, GATE_Y)
    label(cell, MET1, "ENB", CINV_ENB, GATE_Y)
    label(cell, MET1, "VCTRL", width / 2, ROW_H)
    label(cell, MET1, "VSS", width / 2, 0)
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
        label(cell, MET1, name, x, y)
    label(cell, MET1, "VCTRL", STAGE_W / 2, ROW_H)
    label(cell, MET1, "VSS", STAGE_W / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Edge mux and input stage
# ------------------------------------------------------------------------------
# Xap | Xbp | Xkeep | Xan | Xbn. OUTN runs on p2 from Xap to the latch's B
# strip; OUTP leaves the latch's p1 on met2 for p2 of Xan and Xbn. The input
# stage is the same drawing with its enables and the off half's inputs tied.

CINV_W = cell_width(CINV_STRIPS)
MUX_W  = 4 * CINV_W + INV_W
MUX_X  = {"a_p": 0, "b_p": CINV_W, "keep": 2 * CINV_W, "a_n": 2 * CINV_W + INV_W, "b_n": 3 * CINV_W + INV_W}
SEL_Y  = GATE_Y
SELB_Y = 1.70
MUX_PINS = {"AP": (MUX_X["a_p"] + gate(6), TRACK["n2"]), "BP": (MUX_X["b_p"] + gate(6), TRACK["n2"]),
            "AN": (MUX_X["a_n"] + gate(6), TRACK["n2"]), "BN": (MUX_X["b_n"] + gate(6), TRACK["n2"]),
            "OUTN": (MUX_X["a_p"] + sd(6), TRACK["p2"]), "OUTP": (MUX_X["b_n"] + sd(6), TRACK["p2"])}


def draw_mux_body(cell, cinv, latch):
    for name in ("a_p", "b_p", "a_n", "b_n"):
        place(cell, cinv, MUX_X[name], 0)
    place(cell, latch, MUX_X["keep"], 0)
    keep, right = MUX_X["keep"], MUX_X["a_n"]
    track(cell, "p2", MUX_X["a_p"] + CINV_OUT[0], keep + sd(2), contacts=(keep + sd(2),))
    track(cell, "p2", right + CINV_OUT[0], MUX_X["b_n"] + CINV_OUT[1])
    via1(cell, keep + gate(1), TRACK["p1"])
    via1(cell, right + CINV_OUT[0], TRACK["p2"])
    wire(cell, MET2, [(keep + gate(1), TRACK["p1"]), (right + CINV_OUT[0], TRACK["p1"]),
                      (right + CINV_OUT[0], TRACK["p2"])], 0.26)


def enables(cell, high, low):
    """Enable contacts up to the two met3 lines: high passes the B half."""
    for name in ("a_p", "b_p", "a_n", "b_n"):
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
    label(cell, MET3, high, 0.3, SEL_Y)
    label(cell, MET3, low, 0.3, SELB_Y)


def draw_mux(layout, cinv, latch):
    cell = layout.create_cell("dco_mux")
    draw_mux_body(cell, cinv, latch)
    enables(cell, "SEL", "SELB")
    for name, (x, y) in MUX_PINS.items():
        label(cell, MET1, name, x, y)
    label(cell, MET1, "VCTRL", MUX_W / 2, ROW_H)
    label(cell, MET1, "VSS", MUX_W / 2, 0)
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
    via1(cell, 1.4, 0)
    wire(cell, MET2, [(1.4, 0), (1.4, SEL_Y)], 0.26)
    via2(cell, 1.4, SEL_Y)

    pins = {"INP": MUX_PINS["AP"], "INN": MUX_PINS["AN"], "OUTP": MUX_PINS["OUTP"], "OUTN": MUX_PINS["OUTN"]}
    for name, (x, y) in pins.items():
        label(cell, MET1, name, x, y)
    label(cell, MET1, "VCTRL", MUX_W / 2, ROW_H)
    label(cell, MET1, "VSS", MUX_W / 2, 0)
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
        label(cell, MET1, name, x, y)
    label(cell, MET1, "VDD", width / 2, ROW_H)
    label(cell, MET1, "VSS", width / 2, 0)
    return cell


# ------------------------------------------------------------------------------
# Replica supply regulator
# ------------------------------------------------------------------------------
# The regulator's area below the replica row. Its four pins are met3 and met4
# stubs on its top edge, which the supply columns and the VREP drop reach.
#
# The devices sit in one band along the top edge: the resistor's foot and the
# p devices in their well at the left, the amplifier's input pair, then the
# two rows of the NB mirror with the tail and bleed. A routing channel runs
# below the band, and the six MIMs fill the rest: the Miller MIM under the
# amplifier, and the five reservoir MIMs on one met3 plate tied to VSS.

VREP_W, VREP_H = 116.0, 80.0

CAPM    = (89, 44)
POLYRES = (66, 13)
URPM    = (79, 20)

SD_SPACE  = 0.29
BAR_H     = 0.35
BAR_GAP   = 0.25
MIM_SIDE  = 31.0
MIM_PITCH = 0.8
MIM_GAP   = 3.0
RES_HEAD  = 2.08


def span(fingers, length):
    return fingers * length + (fingers + 1) * SD_SPACE


def mos(cell, kind, x, y, width, length, fingers, bar_above=True):
    """Diffusion, implant, gates and contacted strips of a multi-finger device.

    Returns the source/drain strip centres and the gate bar's centre line.
    """
    end = x + span(fingers, length)
    box(cell, DIFF, x, y, end, y + width)
    box(cell, NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, end + 0.125, y + width + 0.125)
    strips = [x + SD_SPACE / 2 + i * (length + SD_SPACE) for i in range(fingers + 1)]
    if bar_above:
        bar = y + width + BAR_GAP + BAR_H / 2
        for s in strips[:-1]:
            box(cell, POLY, s + SD_SPACE / 2, y - 0.13, s + SD_SPACE / 2 + length, bar)
    else:
        bar = y - BAR_GAP - BAR_H / 2
        for s in strips[:-1]:
            box(cell, POLY, s + SD_SPACE / 2, bar, s + SD_SPACE / 2 + length, y + width + 0.13)
    for s in strips:
        licons(cell, s, y, y + width)
    return strips, bar


def gate_bar(cell, x1, x2, y):
    """Contacted poly bar from x1 to x2 centred on y, with met1 over it."""
    box(cell, POLY, x1, y - BAR_H / 2, x2, y + BAR_H / 2)
    box(cell, NPC, x1 - 0.1, y - 0.185, x2 + 0.1, y + 0.185)
    count = max(1, int((x2 - x1 - 0.1 - 0.17) / 0.34) + 1)
    start = round(((x1 + x2) / 2 - (count - 1) * 0.17) * 200) / 200
    for k in range(count):
        square(cell, LICON, start + k * 0.34, y, 0.085)
    box(cell, LI, x1, y - 0.165, x2, y + 0.165)
    count = max(1, int((x2 - x1 - 0.12 - 0.17) / 0.36) + 1)
    start = round(((x1 + x2) / 2 - (count - 1) * 0.18) * 200) / 200
    for k in range(count):
        square(cell, MCON, start + k * 0.36, y, 0.085)
    box(cell, MET1, x1, y - 0.145, x2, y + 0.145)


def column(cell, x, y1, y2):
    """Li, mcons and met1 up a source/drain strip from y1 to y2."""
    strip(cell, x, y1, y2)
    count = max(1, int((y2 - y1 - 0.17) / 0.36) + 1)
    start = round(((y1 + y2) / 2 - (count - 1) * 0.18) * 200) / 200
    for k in range(count):
        square(cell, MCON, x, start + k * 0.36, 0.085)
    box(cell, MET1, x - 0.13, start - 0.145, x + 0.13, start + (count - 1) * 0.36 + 0.145)


def tap_rail(cell, kind, x1, x2, y):
    """Substrate or well tap along y with its met1 rail."""
    box(cell, TAP, x1, y - TAP_HALF, x2, y + TAP_HALF)
    box(cell, PSDM if kind == "p" else NSDM, x1 - 0.125, y - 0.375, x2 + 0.125, y + 0.375)
    box(cell, LI, x1, y - 0.165, x2, y + 0.165)
    box(cell, MET1, x1, y - RAIL_HALF, x2, y + RAIL_HALF)
    x = x1 + 0.2
    while x <= x2 - 0.2:
        square(cell, LICON, x, y, 0.085)
        square(cell, MCON, x, y, 0.085)
        x += 0.69


def via2_pad(cell, x, y):
    """Via2 with a met3 pad large enough to stand alone."""
    via2(cell, x, y)
    box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def mim(cell, x, y):
    """Capm square from x, y with its via3 array and met4 top plate.

    The caller draws the met3 bottom plates and joins those that share a net.
    """
    box(cell, CAPM, x, y, x + MIM_SIDE, y + MIM_SIDE)
    count = int((MIM_SIDE - 2 * 0.14 - 0.2) / MIM_PITCH) + 1
    used = (count - 1) * MIM_PITCH + 0.2
    start = (MIM_SIDE - used) / 2
    for i in range(count):
        for j in range(count):
            vx = x + start + i * MIM_PITCH
            vy = y + start + j * MIM_PITCH
            box(cell, VIA3, vx, vy, vx + 0.2, vy + 0.2)
    top = (x + start - 0.1, y + start - 0.1, x + start + used + 0.1, y + start + used + 0.1)
    box(cell, MET4, *top)
    return top


def xhigh_res(cell, x, y, length):
    """Upright res_xhigh_po of w = 0.69 with its body from y + RES_HEAD.

    Returns the met1 boxes of the lower and upper heads.
    """
    width = 0.69
    top = y + 2 * RES_HEAD + length
    box(cell, POLY, x, y, x + width, top)
    box(cell, POLYRES, x, y + RES_HEAD, x + width, y + RES_HEAD + length)
    box(cell, PSDM, x - 0.11, y - 0.11, x + width + 0.11, top + 0.11)
    box(cell, NPC, x - 0.095, y - 0.095, x + width + 0.095, top + 0.095)
    box(cell, URPM, x + width / 2 - 0.635, y - 0.2, x + width / 2 + 0.635, top + 0.2)
    heads = []
    for end, sign in ((y, 1), (top, -1)):
        centre = x + width / 2
        box(cell, LICON, centre - 0.095, end + sign * 0.08, centre + 0.095, end + sign * 2.08)
        box(cell, LI, x, end, x + width, end + sign * 2.16)
        for k in range(6):
            cy = end + sign * (0.175 + k * 0.36)
            square(cell, MCON, x + 0.165, cy, 0.085)
            square(cell, MCON, x + width - 0.165, cy, 0.085)
        head = (x + 0.05, min(end + sign * 0.03, end + sign * 2.135), x + width - 0.05, max(end + sign * 0.03, end + sign * 2.135))
        box(cell, MET1, *head)
        heads.append(head)
    return heads


def draw_vrep(layout, stubs):
    """dco_vrep: the regulator that holds VREP at VCTRL for the replica path.

    It is drawn with the band on y = 0 and the pins on that edge, and turned
    over onto VREP_H at the end.
    """
    cell = layout.create_cell("dco_vrep")
    rail = 0.5
    diff = rail + 0.5

    # bias mirror, pass device and loads
    # The loads, like the input pair below, are single fingers side by side in
    # one orientation.
    x_mirror = 4.0
    x_pass = x_mirror + span(3, 1.0) + 1.5
    x_load1 = x_pass + span(20, 0.5) + 1.0
    x_load2 = x_load1 + span(1, 0.5) + 1.0
    well_right = x_load2 + span(1, 0.5) + 2.0
    box(cell, NWELL, x_mirror - 0.4, rail - 0.4, well_right, rail + 5.4)
    tap_rail(cell, "n", x_mirror, well_right - 0.4, rail)
    mirror, mirror_bar = mos(cell, "p", x_mirror, diff, 2.0, 1.0, 3)
    passing, pass_bar = mos(cell, "p", x_pass, diff, 4.0, 0.5, 20)
    load1, load_bar = mos(cell, "p", x_load1, diff, 4.0, 0.5, 1)
    load2, _ = mos(cell, "p", x_load2, diff, 4.0, 0.5, 1)
    box(cell, LVTN, x_pass - 0.18, diff - 0.18, load2[1] + 0.325, diff + 4.18)
    gate_bar(cell, mirror[0] + 0.145, mirror[-1] - 0.145, mirror_bar)
    gate_bar(cell, passing[0] + 0.145, passing[-1] - 0.145, pass_bar)
    gate_bar(cell, load1[0] + 0.145, load2[1] - 0.145, load_bar)
    sources = [(x, 2.0) for x in mirror[0::2]]
    sources += [(x, 4.0) for x in passing[0::2] + [load1[0], load2[0]]]
    for x, width in sources:
        column(cell, x, diff, diff + width)
        box(cell, MET1, x - 0.13, rail, x + 0.13, diff + width / 2)
    column(cell, mirror[1], diff, diff + 2.0)
    box(cell, MET1, mirror[1] - 0.13, diff + 1.0, mirror[1] + 0.13, mirror_bar)
    column(cell, mirror[3], diff, diff + 2.0)
    via1(cell, mirror[3], diff + 1.0)
    for x in passing[1::2]:
        column(cell, x, diff, diff + 4.0)
        via1(cell, x, diff + 2.0)
    box(cell, MET2, passing[1] - 0.13, diff + 1.84, passing[-2] + 0.13, diff + 2.16)
    column(cell, load1[1], diff, diff + 4.0)
    box(cell, MET1, load1[1] - 0.13, diff + 2.0, load1[1] + 0.13, load_bar)
    column(cell, load2[1], diff, diff + 4.0)
    via1(cell, load2[1], diff + 2.0)

    # input pair
    x_pair1 = well_right + 1.1
    x_pair2 = x_pair1 + span(1, 2.0) + 1.0
    pair1, pair_bar = mos(cell, "n", x_pair1, diff, 2.0, 2.0, 1)
    pair2, _ = mos(cell, "n", x_pair2, diff, 2.0, 2.0, 1)
    box(cell, LVTN, x_pair1 - 0.2, diff - 0.18, pair2[1] + 0.345, diff + 2.18)
    gate_bar(cell, pair1[0] + 0.145, pair1[1] - 0.145, pair_bar)
    gate_bar(cell, pair2[0] + 0.145, pair2[1] - 0.145, pair_bar)
    for x in pair1 + pair2:
        column(cell, x, diff, diff + 2.0)
    via1(cell, pair1[0], diff + 0.5)
    via1(cell, pair2[0], diff + 0.5)
    via1(cell, pair1[1], diff + 1.1)
    via1(cell, pair2[1], diff + 1.1)

    # NB mirror, tail and bleed
    # Row 1 strips: 0 NB, odd VSS, 2 to 8 TAIL, 10 to 54 VREP. Row 2 strips:
    # even VSS, odd VREP. The gate bar between the rows is NB.
    x_rows = x_pair2 + span(1, 2.0) + 1.85
    row1, nb_bar = mos(cell, "n", x_rows, diff, 1.0, 1.0, 55)
    upper = nb_bar + BAR_H / 2 + BAR_GAP
    row2, _ = mos(cell, "n", x_rows, upper, 1.0, 1.0, 56, bar_above=False)
    top_rail = upper + 1.5
    right = row2[-1] + 0.45
    tap_rail(cell, "p", x_pair1 - 0.5, row2[-1] + 0.3, rail)
    tap_rail(cell, "p", x_rows, row2[-1] + 0.3, top_rail)
    gate_bar(cell, row1[0] - 0.13, row2[-1] - 0.145, nb_bar)
    nb_via = x_rows - 0.6
    box(cell, MET1, nb_via - 0.2, nb_bar - 0.145, row1[0], nb_bar + 0.145)
    for i, x in enumerate(row1):
        column(cell, x, diff, diff + 1.0)
        if i == 0:
            box(cell, MET1, x - 0.13, diff + 0.5, x + 0.13, nb_bar)
        elif i % 2:
            box(cell, MET1, x - 0.13, rail, x + 0.13, diff + 0.5)
        else:
            via1(cell, x, diff + 0.5)
    for i, x in enumerate(row2):
        column(cell, x, upper, upper + 1.0)
        if i % 2:
            via1(cell, x, upper + 0.5)
        else:
            box(cell, MET1, x - 0.13, upper + 0.5, x + 0.13, top_rail)
    box(cell, MET2, pair1[0] - 0.13, diff + 0.34, row1[8] + 0.13, diff + 0.66)
    box(cell, MET2, row1[10] - 0.13, diff + 0.34, row1[54] + 0.13, diff + 0.66)
    box(cell, MET2, row2[1] - 0.13, upper + 0.34, row2[55] + 0.13, upper + 0.66)
    box(cell, MET2, row1[54] - 0.13, diff + 0.5, row1[54] + 0.13, upper + 0.5)
    box(cell, MET1, right - 0.15, rail - RAIL_HALF, right + 0.15, top_rail + RAIL_HALF)

    # resistor, foot on the PB bar
    heads = xhigh_res(cell, 1.0, rail + 1.5, 45.0)
    box(cell, MET1, heads[0][0], mirror_bar - 0.145, mirror[0] + 0.2, mirror_bar + 0.145)

    # routing channel
    channel = {"G": rail + 6.0, "DA": rail + 6.6, "NB": rail + 7.2}
    plate_bottom = rail + 7.6
    g_drop = passing[0] + 0.5
    da_drop = (load1[1] + load2[0]) / 2
    g_stack = x_pair1 - 0.5
    vrep_gate = pair1[0] + 0.855
    vctrl_gate = pair2[0] + 0.775
    vrep_row2 = row2[1]
    track(cell, channel["G"], g_drop, pair2[1], vias=(g_drop, load2[1], g_stack, pair2[1]))
    track(cell, channel["DA"], da_drop, pair1[1], vias=(da_drop, pair1[1]))
    track(cell, channel["NB"], mirror[3], nb_via, vias=(mirror[3], nb_via))
    for x, y in ((g_drop, pass_bar), (da_drop, load_bar), (nb_via, nb_bar), (vrep_gate, pair_bar), (vctrl_gate, pair_bar)):
        via1(cell, x, y)
    for x, y1, y2 in ((g_drop, pass_bar, channel["G"]), (load2[1], diff + 2.0, channel["G"]),
                      (pair2[1], diff + 1.1, channel["G"]), (da_drop, load_bar, channel["DA"]),
                      (pair1[1], diff + 1.1, channel["DA"]), (mirror[3], diff + 1.0, channel["NB"]),
                      (nb_via, nb_bar, channel["NB"]), (passing[-2], diff + 2.0, plate_bottom + 0.5),
                      (vrep_gate, pair_bar, plate_bottom + 0.5)):
        box(cell, MET2, x - 0.13, y1, x + 0.13, y2)
    for x in (passing[-2], vrep_gate):
        via2(cell, x, plate_bottom + 0.5)
    via2_pad(cell, vctrl_gate, pair_bar)
    via2_pad(cell, vrep_row2, upper + 0.5)
    box(cell, MET3, vrep_row2 - 0.2, upper + 0.5, vrep_row2 + 0.2, plate_bottom + 1.0)
    via1(cell, g_stack, channel["G"])
    via2_pad(cell, g_stack, channel["G"])
    via3(cell, g_stack, channel["G"])

    # MIMs
    # The Miller MIM's plate is VREP and the reservoir plate VSS, so the two
    # stand MIM_GAP apart: 1.2 um between bottom plates in the KLayout deck and
    # 1.34 um from a capm to unrelated met3 in Magic's.
    low = rail + 10.0
    high = low + MIM_SIDE + MIM_GAP
    columns = (3.5, 3.5 + MIM_SIDE + MIM_GAP, 3.5 + 2 * MIM_SIDE + MIM_GAP + 1.0)
    miller = mim(cell, columns[0], low)
    box(cell, MET3, columns[0] - 0.14, plate_bottom, columns[0] + MIM_SIDE + 1.2, low + MIM_SIDE + 0.14)

    # The bleed rows' VREP riser lies right of the Miller plate since the pass
    # device grew, so a met3 tab below the reservoir plate joins the two.
    box(cell, MET3, columns[0] + MIM_SIDE, plate_bottom, vrep_row2 + 0.2, plate_bottom + 1.0)
    box(cell, MET4, g_stack - 0.5, channel["G"] - 0.5, g_stack + 0.5, miller[1] + 1.0)
    tops = [mim(cell, columns[1], low), mim(cell, columns[2], low)]
    tops += [mim(cell, x, high) for x in columns]
    box(cell, MET3, columns[1] - 0.14, low - 0.14, columns[2] + MIM_SIDE + 0.14, high + MIM_SIDE + 0.14)
    box(cell, MET3, columns[0] - 0.14, high - 0.14, columns[1], high + MIM_SIDE + 0.14)

    # reservoir top plates
    # They reach VREP through a via3 column on the Miller plate's margin.
    edge = columns[0] + MIM_SIDE + 0.6
    y = low + 0.5
    while y < low + MIM_SIDE - 0.5:
        box(cell, VIA3, edge, y, edge + 0.2, y + 0.2)
        y += MIM_PITCH
    box(cell, MET4, edge - 0.1, low + 0.3, tops[0][0] + 1.0, low + MIM_SIDE - 0.3)
    box(cell, MET4, tops[0][2] - 1.0, low + 5.0, tops[1][0] + 1.0, low + 26.0)
    box(cell, MET4, tops[2][2] - 1.0, high + 5.0, tops[3][0] + 1.0, high + 26.0)
    box(cell, MET4, tops[3][2] - 1.0, high + 5.0, tops[4][0] + 1.0, high + 26.0)
    box(cell, MET4, columns[1] + 5.0, tops[0][3] - 1.0, columns[1] + 26.0, tops[3][1] + 1.0)

    # VSS to the reservoir plate
    box(cell, MET3, columns[2] + MIM_SIDE, top_rail - 0.25, right + 0.25, low + 10.0)
    for x in (right - 2.0, right - 1.0, right):
        via1(cell, x, top_rail)
        via2(cell, x, top_rail)
    head = (heads[1][0] + heads[1][2]) / 2
    for k in range(3):
        via1(cell, head, heads[1][1] + 0.4 + k * 0.6)
        via2(cell, head, heads[1][1] + 0.4 + k * 0.6)
    box(cell, MET3, head - 0.25, heads[1][1] + 0.15, columns[0], heads[1][1] + 1.85)

    # pins
    # VDD and VCTRL cross over the mirror rows to their stubs, VDD nearer the
    # edge, so neither crosses the other or the VSS stub.
    vss, vdd, vctrl, vrep = (stubs[name][1] for name in ("VSS", "VDD", "VCTRL", "VREP"))
    via1(cell, vss, rail)
    via2(cell, vss, rail)
    box(cell, MET3, vss - 0.4, 0.0, vss + 0.4, 0.9)
    vdd_drop = well_right - 1.0
    via1(cell, vdd_drop, rail)
    via2_pad(cell, vdd_drop, rail)
    box(cell, MET3, vdd_drop - 0.2, rail, vdd_drop + 0.2, 1.75)
    box(cell, MET3, vdd_drop - 0.2, 1.35, vdd + 0.4, 1.75)
    box(cell, MET3, vdd - 0.4, 0.0, vdd + 0.4, 1.75)
    box(cell, MET3, vctrl_gate - 0.2, 2.15, vctrl + 0.4, 2.55)
    box(cell, MET3, vctrl_gate - 0.2, 2.15, vctrl_gate + 0.2, pair_bar)
    box(cell, MET3, vctrl - 0.4, 0.0, vctrl + 0.4, 2.15)
    box(cell, MET4, vrep - 1.0, 0.0, vrep + 1.0, tops[0][1] + 1.0)
    for name, (layer, x) in stubs.items():
        label(cell, layer, name, x, 0.5)

    cell.transform(db.Trans(0, True, 0, grid(VREP_H)))
    box(cell, BOUNDARY, 0, 0, VREP_W, VREP_H)
    return cell


# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# Four rows above the regulator: the replica path on VREP, its restorer row on
# VDD, the ring on VCTRL and the ring's restorer row. The ring row is the
# replica row moved up by ROW_STEP, and each restorer row lies ROW_STEP / 2
# above its path, so stage outputs, taps and restorers repeat exactly.

X_REF      = 3.0
X_MUX      = X_REF + 2 * INV_W
X_STAGE1   = X_MUX + MUX_W
X_STAGE2   = X_STAGE1 + STAGE_W
X_END      = X_STAGE2 + STAGE_W
ROW_GAP    = 2.56
ROW_STEP   = 2 * (ROW_H + ROW_GAP)
Y_REP      = VREP_H + 4.0
Y_REP_TAP  = Y_REP + ROW_STEP / 2
Y_RING     = Y_REP + ROW_STEP
Y_RING_TAP = Y_RING + ROW_STEP / 2
BLOCK_W    = VREP_W
BLOCK_H    = Y_RING_TAP + ROW_H + 1.06

# Feedback legs: the pairs drop from stage 2 at the same columns, but for
# REFR_N, which leaves its stage nearer the stage's input. The mux input
# columns are chosen so that the ring's A run and the replica's B run have
# equal length (see mux_inputs). PH_N runs on met4 over the feedback lanes,
# and the stage 1 outputs cross to stage 2 inside the row, clear of both
# rails.
#
# The four met3 lanes lie one above the other with a VSS shield on each side,
# the ring's pair next to the ring row and the replica's pair below it, so no
# ring lane has a replica lane for a neighbour. The shields run the whole
# width to the VSS column. REFR_P takes the lowest lane, as its riser is the
# only mux input column clear of the replica restorers' met2. Each riser to
# the mux runs between two met2 guards, tied to the shields and the ring's
# VSS rail, since the risers of the two paths lie only 4 to 5 um apart.
LEG_P, LEG_N = X_STAGE2 + 4.0, X_STAGE2 + 2.2
LEG_REFR_N   = X_STAGE2 + 1.4
LANE_PITCH   = 0.65
LANE_PH_N    = -0.6
LANE_PRE_P   = -1.9
LANE_PRE_N   = LANE_PRE_P - 2 * LANE_PITCH
LANE_REFR_N  = LANE_PRE_N - 2 * LANE_PITCH
LANE_REFR_P  = LANE_REFR_N - 2 * LANE_PITCH
LANE_SHIELDS = [LANE_PRE_P + LANE_PITCH - 2 * k * LANE_PITCH for k in range(5)]
SHIELD_LEFT  = X_MUX + 6.2
GUARD_OFFSET = 0.6
STAGE_OUT_P  = TRACK["p1"]
STAGE_OUT_N  = TRACK["n2"]
LANE_STAGE_N = 1.2
LANE_STAGE_P = 4.3

# Stage 1's restorer overhangs the mux and abuts the input stage's restorer,
# which leaves the space above stage 2 free for the replica's legs.
X_TAP_IN  = X_MUX + 24.935
X_TAP_S1  = X_TAP_IN

# Supply columns right of the rows
COL_VSS, COL_VDD, COL_VCTRL = X_END + 2.0, X_END + 3.2, X_END + 4.4
DROP_VREP = 48.0
STRAP_Y   = (ROW_H + 0.46, ROW_H + 2.46)


def mux_inputs():
    """Pick the mux's input columns so the A and B runs of each pair match.

    A run: down from stage 2 to its lane, along, and up to the A input. B run:
    up by ROW_STEP from the replica stage 2 and along to the B input. Equal
    length needs x_B - x_A = (leg_B - leg_A) + 2 (lane_A - y_out + ROW_STEP / 2).
    """
    x_ap = MUX_X["a_p"] + 6.8
    x_an = MUX_X["a_n"] + 6.56
    x_bp = x_ap + 2 * (LANE_PRE_P - STAGE_OUT_P + ROW_STEP / 2)
    x_bn = x_an + (LEG_REFR_N - LEG_N) + 2 * (LANE_PRE_N - STAGE_OUT_N + ROW_STEP / 2)
    return x_ap, x_an, x_bp, x_bn


# ------------------------------------------------------------------------------
# Ring and replica paths
# ------------------------------------------------------------------------------

def restorer(top, cell, right, y):
    """A restorer turned over about x, so INN lies left of INP."""
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M90, grid(right), grid(y))))


def restorer_pins(left):
    return left + RESTORE_PINS["INP"][0], left + RESTORE_PINS["INN"][0]


def path_rows(top, x0, y0, head, stage, crossed):
    """One path from its mux (or input stage) to stage 2, with its local wires.

    Stage 2 of the ring takes stage 1's outputs crossed, the replica's straight.
    """
    s1, s2 = x0 + MUX_W, x0 + MUX_W + STAGE_W
    place(top, head, x0, y0)
    place(top, stage, s1, y0)
    place(top, stage, s2, y0)

    # head OUTP to stage 1 INP
    stack(top, x0 + 30.4, y0 + TRACK["p2"], 3)
    wire(top, MET3, [(x0 + 30.4, y0 + TRACK["p2"]), (s1 + gate(0), y0 + TRACK["p2"])], 0.3)
    via2(top, s1 + gate(0), y0 + TRACK["p2"])
    wire(top, MET2, [(s1 + gate(0), y0 + TRACK["p2"]), (s1 + gate(0), y0 + GATE_Y)], 0.26)
    via1(top, s1 + gate(0), y0 + GATE_Y)

    # head OUTN to stage 1 INN
    via1(top, x0 + 15.5, y0 + TRACK["p2"])
    wire(top, MET2, [(x0 + 15.5, y0 + TRACK["p2"]), (x0 + 15.5, y0 + LANE_PH_N)], 0.26)
    for x in (x0 + 15.5, s1 + 4.655):
        lane_via(top, x, y0 + LANE_PH_N)
    wire(top, MET4, [(x0 + 15.5, y0 + LANE_PH_N), (s1 + 4.655, y0 + LANE_PH_N)], 0.3)
    wire(top, MET2, [(s1 + 4.655, y0 + LANE_PH_N), (s1 + 4.655, y0 + GATE_Y)], 0.26)
    via1(top, s1 + 4.655, y0 + GATE_Y)

    # stage 1 to stage 2 and to the tap restorer above
    to_n, to_p = (s2 + gate(0), s2 + 4.655) if crossed else (s2 + 4.655, s2 + gate(0))
    tap_p, tap_n = restorer_pins(x0 + X_TAP_S1 - X_MUX)
    tap_y = y0 + ROW_STEP / 2 + TRACK["n2"]
    via1(top, tap_n, y0 + TRACK["n2"])
    wire(top, MET2, [(tap_n, y0 + LANE_STAGE_N), (tap_n, tap_y)], 0.26)
    via1(top, tap_n, tap_y)
    via2(top, tap_n, y0 + LANE_STAGE_N)
    wire(top, MET3, [(tap_n, y0 + LANE_STAGE_N), (to_n, y0 + LANE_STAGE_N)], 0.3)
    via2(top, to_n, y0 + LANE_STAGE_N)
    wire(top, MET2, [(to_n, y0 + LANE_STAGE_N), (to_n, y0 + GATE_Y)], 0.26)
    via1(top, to_n, y0 + GATE_Y)

    via1(top, s1 + 4.5, y0 + TRACK["p1"])
    wire(top, MET2, [(s1 + 4.5, y0 + TRACK["p1"]), (s1 + 4.5, y0 + LANE_STAGE_P)], 0.26)
    via2(top, s1 + 4.5, y0 + LANE_STAGE_P)
    wire(top, MET3, [(tap_p, y0 + LANE_STAGE_P), (to_p, y0 + LANE_STAGE_P)], 0.3)
    via2(top, to_p, y0 + LANE_STAGE_P)
    wire(top, MET2, [(to_p, y0 + LANE_STAGE_P), (to_p, y0 + GATE_Y)], 0.26)
    via1(top, to_p, y0 + GATE_Y)
    via2(top, tap_p, y0 + LANE_STAGE_P)
    wire(top, MET2, [(tap_p, y0 + LANE_STAGE_P), (tap_p, tap_y)], 0.26)
    via1(top, tap_p, tap_y)

    # supply strap contacts, clear of the stage 1 lanes
    for x in (x0 + 1.0, x0 + 4.0, x0 + 7.0, x0 + 10.0, x0 + 13.0, x0 + 18.5, x0 + 23.0, x0 + 26.0, s2 + 5.5):
        strap_tap(top, x, y0)


def lane_via(top, x, y):
    """Met2 riser up to a met4 lane, its met3 pad kept short in y."""
    via2(top, x, y)
    via3(top, x, y)
    box(top, MET3, x - 0.4, y - 0.19, x + 0.4, y + 0.19)


def strap_tap(top, x, y0):
    """Vias from a supply rail up to its strap, which lies just above the row."""
    stack(top, x, y0 + ROW_H, 4)
    box(top, MET4, x - 0.3, y0 + ROW_H - 0.165, x + 0.3, y0 + STRAP_Y[0] + 0.3)


def feedback(top, name, leg, y_from, lane, x_to):
    """A feedback run: leg from a stage 2 output, lane and guarded riser to a mux input."""
    via1(top, leg, y_from)
    wire(top, MET2, [(leg, y_from), (leg, lane)], 0.26)
    via2(top, leg, lane)
    wire(top, MET3, [(leg, lane), (x_to, lane)], 0.3)
    via2(top, x_to, lane)
    wire(top, MET2, [(x_to, lane), (x_to, Y_RING + TRACK["n2"])], 0.26)
    via1(top, x_to, Y_RING + TRACK["n2"])
    for x in (x_to - GUARD_OFFSET, x_to + GUARD_OFFSET):
        wire(top, MET2, [(x, lane - 0.15), (x, Y_RING)], 0.26)
        via1(top, x, Y_RING)
        for shield in LANE_SHIELDS:
            if lane < Y_RING + shield:
                via2(top, x, Y_RING + shield)
    label(top, MET3, name, (leg + x_to) / 2, lane)
    return abs(y_from - lane) + abs(leg - x_to) + abs(Y_RING + TRACK["n2"] - lane)


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

def draw_top(layout, cells):
    top = layout.create_cell("dco")
    box(top, BOUNDARY, 0, 0, BLOCK_W, BLOCK_H)
    stubs = {"VSS": (MET3, COL_VSS), "VDD": (MET3, COL_VDD), "VCTRL": (MET3, COL_VCTRL), "VREP": (MET4, DROP_VREP)}
    place(top, draw_vrep(layout, stubs), 0, 0)

    # rows
    path_rows(top, X_MUX, Y_RING, cells["mux"], cells["stage"], crossed=True)
    path_rows(top, X_MUX, Y_REP, cells["input"], cells["stage"], crossed=False)
    place(top, cells["inv"], X_REF, Y_REP)             # Xvn
    place(top, cells["inv"], X_REF + INV_W, Y_REP)     # Xvp
    place(top, cells["restore"], X_TAP_S1, Y_RING_TAP)      # Xtd1
    place(top, cells["restore"], X_TAP_S1, Y_REP_TAP)       # Xtr1
    restorer(top, cells["restore"], X_TAP_IN, Y_REP_TAP)    # Xtin

    # input stage taps
    for x in (X_MUX + 16.0, X_MUX + 20.83):
        via1(top, x, Y_REP + TRACK["p2"])
        wire(top, MET2, [(x, Y_REP + TRACK["p2"]), (x, Y_REP_TAP + TRACK["n2"])], 0.26)
        via1(top, x, Y_REP_TAP + TRACK["n2"])

    # ================================================================ feedback
    x_ap, x_an, x_bp, x_bn = mux_inputs()
    lengths = {
        "PRE_P": feedback(top, "PRE_P", LEG_P, Y_RING + STAGE_OUT_P, Y_RING + LANE_PRE_P, X_MUX + x_ap),
        "PRE_N": feedback(top, "PRE_N", LEG_N, Y_RING + STAGE_OUT_N, Y_RING + LANE_PRE_N, X_MUX + x_an),
        "REFR_P": feedback(top, "REFR_P", LEG_P, Y_REP + STAGE_OUT_P, Y_RING + LANE_REFR_P, X_MUX + x_bp),
        "REFR_N": feedback(top, "REFR_N", LEG_REFR_N, Y_REP + STAGE_OUT_N, Y_RING + LANE_REFR_N, X_MUX + x_bn)}

    # lane shields
    for lane in LANE_SHIELDS:
        box(top, MET3, SHIELD_LEFT, Y_RING + lane - 0.15, COL_VSS + 0.4, Y_RING + lane + 0.15)

    # ================================================================ reference drivers
    xvn, xvp = X_REF, X_REF + INV_W
    stack(top, xvn + gate(0), Y_REP + GATE_Y, 3)
    wire(top, MET3, [(xvn + gate(0), Y_REP + GATE_Y), (0.15, Y_REP + GATE_Y)], 0.3)
    label(top, MET3, "REF_P", 0.2, Y_REP + GATE_Y)
    via1(top, xvp + gate(0), Y_REP + GATE_Y)
    wire(top, MET2, [(xvp + gate(0), Y_REP + GATE_Y), (xvp + gate(0), Y_REP - 0.45)], 0.26)
    via2(top, xvp + gate(0), Y_REP - 0.45)
    wire(top, MET3, [(xvp + gate(0), Y_REP - 0.45), (0.15, Y_REP - 0.45)], 0.3)
    label(top, MET3, "REF_N", 0.2, Y_REP - 0.45)

    stack(top, xvp + sd(1), Y_REP + TRACK["p2"], 3)
    wire(top, MET3, [(xvp + sd(1), Y_REP + TRACK["p2"]), (X_MUX + 3.0, Y_REP + TRACK["p2"])], 0.3)
    via2(top, X_MUX + 3.0, Y_REP + TRACK["p2"])
    wire(top, MET2, [(X_MUX + 3.0, Y_REP + TRACK["p2"]), (X_MUX + 3.0, Y_REP + TRACK["n2"])], 0.26)
    via1(top, X_MUX + 3.0, Y_REP + TRACK["n2"])

    stack(top, xvn + sd(1), Y_REP + TRACK["p2"], 3)
    wire(top, MET3, [(xvn + sd(1), Y_REP + TRACK["p2"]), (xvn + sd(1), Y_REP + ROW_H + 0.76),
                     (X_MUX + 21.6, Y_REP + ROW_H + 0.76)], 0.3)
    via2(top, X_MUX + 21.6, Y_REP + ROW_H + 0.76)
    wire(top, MET2, [(X_MUX + 21.6, Y_REP + ROW_H + 0.76), (X_MUX + 21.6, Y_REP + TRACK["n2"])], 0.26)
    via1(top, X_MUX + 21.6, Y_REP + TRACK["n2"])
    strap_tap(top, X_REF + INV_W, Y_REP)

    # input stage enables: the B half's high line is VDD from the replica restorer row
    via2(top, X_MUX + 0.15, Y_REP + SELB_Y)
    wire(top, MET2, [(X_MUX + 0.15, Y_REP + SELB_Y), (X_MUX + 0.15, Y_REP_TAP + ROW_H)], 0.26)
    via1(top, X_MUX + 0.15, Y_REP_TAP + ROW_H)

    # ================================================================ supplies
    # The straps run just above their rows rather than over the rails, which
    # keeps about 2 fF off PH_P and D1_P.
    # VCTRL strap along the ring. The coarse and fine DACs connect at its left
    # end, on the block edge.
    strap = (Y_RING + STRAP_Y[0], Y_RING + STRAP_Y[1])
    box(top, MET4, 0, strap[0], COL_VCTRL + 0.5, strap[1])
    via3(top, COL_VCTRL, sum(strap) / 2)
    label(top, MET4, "VCTRL", 0.5, sum(strap) / 2)

    # VREP strap along the replica path, down to the regulator. The fine DAC's
    # dump joins it at its left end.
    strap = (Y_REP + STRAP_Y[0], Y_REP + STRAP_Y[1])
    box(top, MET4, X_REF - 1.0, strap[0], X_END, strap[1])
    box(top, MET4, DROP_VREP - 1.0, VREP_H - 1.0, DROP_VREP + 1.0, strap[0])
    label(top, MET4, "VREP", X_REF - 0.5, sum(strap) / 2)

    # rails out to the columns
    for y in (Y_REP, Y_RING):
        box(top, MET1, X_END, y - RAIL_HALF, COL_VSS + 0.5, y + RAIL_HALF)
    for y in (Y_REP_TAP, Y_RING_TAP):
        start = X_MUX - 0.2 if y == Y_REP_TAP else X_TAP_S1
        box(top, MET1, start, y - RAIL_HALF, COL_VSS + 0.5, y + RAIL_HALF)
        box(top, MET1, start, y + ROW_H - RAIL_HALF, COL_VDD + 0.5, y + ROW_H + RAIL_HALF)
    for y in (Y_REP, Y_REP_TAP, Y_RING, Y_RING_TAP):
        stack(top, COL_VSS, y, 3)
    for y in (Y_REP_TAP, Y_RING_TAP):
        stack(top, COL_VDD, y + ROW_H, 3)
    box(top, MET3, COL_VSS - 0.4, VREP_H - 1.0, COL_VSS + 0.4, Y_RING_TAP + 0.3)
    box(top, MET3, COL_VDD - 0.4, VREP_H - 1.0, COL_VDD + 0.4, Y_RING_TAP + ROW_H + 0.3)
    box(top, MET3, COL_VCTRL - 0.4, VREP_H - 1.0, COL_VCTRL + 0.4, Y_RING + STRAP_Y[1] - 0.5)
    label(top, MET3, "VSS", COL_VSS, Y_RING)
    label(top, MET3, "VDD", COL_VDD, Y_RING_TAP + ROW_H)

    # ================================================================ ports
    label(top, MET3, "SEL", X_MUX + 0.3, Y_RING + SEL_Y)
    label(top, MET3, "SELB", X_MUX + 0.3, Y_RING + SELB_Y)
    label(top, MET3, "PH_P", X_STAGE1 - 1.0, Y_RING + TRACK["p2"])
    label(top, MET4, "PH_N", X_STAGE1 - 1.0, Y_RING + LANE_PH_N)
    return top, lengths


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    inv = draw_inv(layout)
    latch = draw_latch(layout)
    cinv = draw_cinv(layout)
    cells = {"inv": inv, "stage": draw_stage(layout, inv, latch), "mux": draw_mux(layout, cinv, latch),
             "input": draw_input(layout, cinv, latch), "restore": draw_restore(layout)}
    _, lengths = draw_top(layout, cells)
    layout.write(path)
    for name, length in lengths.items():
        print(f"{name:7s} feedback run {length:7.2f} um")


if __name__ == "__main__":
    main(sys.argv[1])
