"""Layers and small drawing helpers that the drawn blocks share (sky130)"""

# Each block's own script places its devices; this module only names the kit's layers and draws
# rectangles, contacts, vias, tap rings and pin labels.

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    half = size / 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def gate_contact(cell, x, y):
    """Poly licon with its NPC, li, mcon and met1 pad, centred at (x, y)."""
    square(cell, LICON, x, y, 0.17)
    square(cell, NPC, x, y, 0.37)
    box(cell, LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    square(cell, MCON, x, y, 0.17)
    square(cell, MET1, x, y, 0.3)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)


def ring(cell, layer, x0, y0, x1, y1, width):
    box(cell, layer, x0, y0, x1, y0 + width)
    box(cell, layer, x0, y1 - width, x1, y1)
    box(cell, layer, x0, y0, x0 + width, y1)
    box(cell, layer, x1 - width, y0, x1, y1)


def tap_ring(cell, implant, x0, y0, x1, y1):
    """Contacted tap ring 0.5 um wide with li and met1 over it."""
    ring(cell, TAP, x0, y0, x1, y1, 0.5)
    ring(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125, 0.75)
    ring(cell, LI, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08, 0.34)
    ring(cell, MET1, x0, y0, x1, y1, 0.5)

    # contacts every 2 um along each side
    middle = 0.25
    for x_side in (x0 + middle, x1 - middle):
        y = y0 + 1.0
        while y < y1 - 1.0:
            square(cell, LICON, x_side, y, 0.17)
            square(cell, MCON, x_side, y, 0.17)
            y += 2.0
    for y_side in (y0 + middle, y1 - middle):
        x = x0 + 1.0
        while x < x1 - 1.0:
            square(cell, LICON, x, y_side, 0.17)
            square(cell, MCON, x, y_side, 0.17)
            x += 2.0


def label(cell, text, x, y, layer_label, layer_pin, size=0.5):
    square(cell, layer_pin, x, y, size)
    cell.add(gdstk.Label(text, (x, y), layer=layer_label[0], texttype=layer_label[1]))
