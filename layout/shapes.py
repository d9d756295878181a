"""Drawing primitives shared by the cell scripts in layout/: layers, boxes, cut arrays and vias."""

import klayout.db as db

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "capm": (89, 44),
}
TEXT = {"m2": (69, 5), "m3": (70, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = None


def start(name):
    """Create the one cell that the primitives below draw into."""
    global top
    top = layout.create_cell(name)
    return top


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYER[layer])).insert(box)


def cuts(layer, x1, y1, x2, y2, size, space):
    """As many square cuts as fit in the box, centred in it."""
    nx = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
    sx = snap((x1 + x2) / 2 - ((nx - 1) * (size + space) + size) / 2)
    sy = snap((y1 + y2) / 2 - ((ny - 1) * (size + space) + size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("m3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via3(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def contact_column(x, y1, y2, metal=True):
    """licon, li and (with metal) mcon and metal 1 along a source or drain at x, from y1 to y2."""
    cuts("licon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.17)
    rect("li", x - 0.085, y1 - 0.08, x + 0.085, y2 + 0.08)
    if metal:
        cuts("mcon", x - 0.085, y1 + 0.03, x + 0.085, y2 - 0.03, 0.17, 0.19)
        rect("m1", x - 0.13, y1 - 0.06, x + 0.13, y2 + 0.06)


def tap_rail(x1, x2, y, kind):
    """A substrate (p) or well (n) tap along a row at height y, with its metal-1 rail."""
    rect("tap", x1, y - 0.205, x2, y + 0.205)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    cuts("licon", x1 + 0.2, y - 0.085, x2 - 0.2, y + 0.085, 0.17, 0.17)
    rect("li", x1 + 0.05, y - 0.085, x2 - 0.05, y + 0.085)
    cuts("mcon", x1 + 0.2, y - 0.085, x2 - 0.2, y + 0.085, 0.17, 0.19)
    rect("m1", x1, y - 0.165, x2, y + 0.165)


def ring_side(bx):
    """One side of a tap ring: tap, li, and licons clear of the corners."""
    rect("tap", *bx)
    rect("li", bx[0] + 0.12, bx[1] + 0.12, bx[2] - 0.12, bx[3] - 0.12)
    if bx[2] - bx[0] > bx[3] - bx[1]:
        cuts("licon", bx[0] + 0.6, bx[1] + 0.12, bx[2] - 0.6, bx[3] - 0.12, 0.17, 0.34)
    else:
        cuts("licon", bx[0] + 0.12, bx[1] + 0.6, bx[2] - 0.12, bx[3] - 0.6, 0.17, 0.34)
