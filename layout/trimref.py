#!/usr/bin/env python3
"""Draw the trim reference (cells/trimref.spice) in SKY130 and write it as GDS.

Usage: python3 layout/trimref.py build/gds/trimref.gds
"""

import sys

import klayout.db as db

from shapes import TEXT, contact_column, cuts, layout, rect, snap, start, tap_rail, via1, via2

top = start("trimref")
TRACK = 0.55
stubs = []          # (row, net, x, y): metal 1 from y up to the net's track in the row's channel
rails = []          # (x1, x2, y, net, kind)


def label(net, x, y):
    top.shapes(layout.layer(*TEXT["m2"])).insert(db.DText(net, snap(x), snap(y)))


def tap_strip(x1, x2, y, net, kind):
    """A substrate (p) or well (n) tap along a row, with its metal-1 rail."""
    rails.append((x1, x2, y, net, kind))
    tap_rail(x1, x2, y, kind)


def strip(row, kind, x0, y0, w, l, nets, gate, rail, lift=(), lvt=False):
    """Fingers of w and l side by side on one diffusion, under one gate bar contacted at the
    right end. nets names each source or drain column from the left. Columns on the rail's net
    go down to the rail (the first of them also up when its net is in lift); the others and
    the gate go up to the row's channel. Returns the x of the last column."""
    pitch = l + 0.4
    xs = [x0 + n * pitch for n in range(len(nets))]
    x1, x2 = xs[0] - 0.145, xs[-1] + 0.145
    rect("diff", x1, y0, x2, y0 + w)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + w + 0.125)
    if lvt:
        rect("lvtn", x1 - 0.18, y0 - 0.18, x2 + 0.18, y0 + w + 0.18)
    for x in xs[:-1]:
        rect("poly", x + 0.2, y0 - 0.13, x + 0.2 + l, y0 + w + 0.16)

    # gate bar with its contact beyond the last column
    y_bar = y0 + w + 0.16
    xg = xs[-1] + 0.6
    yc = y_bar + 0.165
    rect("poly", xs[0] + 0.2, y_bar, xg + 0.2, y_bar + 0.33)
    rect("licon", xg - 0.085, yc - 0.085, xg + 0.085, yc + 0.085)
    rect("npc", xg - 0.195, yc - 0.195, xg + 0.195, yc + 0.195)
    rect("li", xg - 0.085, yc - 0.175, xg + 0.085, yc + 0.175)
    rect("mcon", xg - 0.085, yc - 0.085, xg + 0.085, yc + 0.085)
    rect("m1", xg - 0.13, yc - 0.145, xg + 0.13, yc + 0.145)
    stubs.append((row, gate, xg, yc))

    lifted = set()
    for x, net in zip(xs, nets):
        contact_column(x, y0 + 0.06, y0 + w - 0.06)
        if net == rail:
            rect("m1", x - 0.13, RAIL[row], x + 0.13, y0 + 0.2)
            if net not in lift or net in lifted:
                continue
            lifted.add(net)
        stubs.append((row, net, x, y0 + w - 0.06))
    return xs[-1]


RAIL = {}

# ---- reference resistor: three stripes of l=80 in series, lying along the bottom
# A stripe ends in 590 ohm of contact, so each extra segment adds 0.25% to the 240 um body.
head, length, pitch = 2.08, 80.0, 0.83
xr1 = 0.5
xr2 = xr1 + 2 * head + length
ys = [0.8 + n * pitch for n in range(3)]
for y in ys:
    rect("poly", xr1, y - 0.175, xr2, y + 0.175)
    rect("polyres", xr1 + head, y - 0.175, xr2 - head, y + 0.175)
    rect("npc", xr1 - 0.095, y - 0.27, xr2 + 0.095, y + 0.27)
    for x1, x2 in ((xr1 + 0.08, xr1 + head), (xr2 - head, xr2 - 0.08)):
        rect("licon", x1, y - 0.095, x2, y + 0.095)
        rect("li", x1 - 0.08, y - 0.175, x2 + 0.08, y + 0.175)
        cuts("mcon", x1 + 0.01, y - 0.085, x2 - 0.01, y + 0.085, 0.17, 0.19)
        rect("m1", x1 - 0.07, y - 0.125, x2 + 0.07, y + 0.125)
rect("psdm", xr1 - 0.11, ys[0] - 0.285, xr2 + 0.11, ys[-1] + 0.285)
rect("rpm", xr1 - 0.2, ys[0] - 0.635, xr2 + 0.2, ys[-1] + 0.635)

# series joins: right ends of stripes 0 and 1, left ends of 1 and 2
rect("m1", xr2 - head - 0.01, ys[0], xr2 - 0.01, ys[1] + 0.125)
rect("m1", xr1 + 0.01, ys[1], xr1 + head + 0.01, ys[2] + 0.125)
via1(xr1 + 1.0, ys[0])
rect("m2", xr1 + 0.7, ys[0] - 0.3, xr1 + 1.3, ys[0] + 0.3)
label("vrefh", xr1 + 1.0, ys[0])
x_head = xr2 - 1.0
via1(x_head, ys[2])
y_res_top = ys[-1] + 0.635

# ---- row 1: NMOS on the p-tap rail (avss)
RAIL[1] = y_res_top + 0.9
y0 = RAIL[1] + 0.8
x = 1.5
x = strip(1, "n", x, y0, 10.0, 8.0, ["avss", "a", "avss"], "a", "avss", lvt=True) + 2.2
x = strip(1, "n", x, y0, 10.0, 8.0, ["avss", "g"], "a", "avss", lvt=True) + 2.2
x = strip(1, "n", x, y0, 10.0, 8.0, ["avss", "b", "avss"], "a", "avss", lvt=True) + 2.2
# start-up device: drain g, source a
x = strip(1, "n", x, y0, 0.42, 4.0, ["g", "a"], "x", "avss") + 2.0
# gate-line diode: four separate channels of w=2.5
x_end1 = strip(1, "n", x, y0, 2.5, 0.5, ["avss", "ntrim", "avss", "ntrim", "avss"], "ntrim", "avss") + 0.8
tap_strip(0.8, x_end1, RAIL[1], "avss", "p")
via1(1.4, RAIL[1])
rect("m2", 1.1, RAIL[1] - 0.3, 1.7, RAIL[1] + 0.3)
label("avss", 1.4, RAIL[1])
top_1 = y0 + 10.0 + 0.49

CHANNEL = {}


def channel(row, y):
    nets = sorted({net for r, net, _, _ in stubs if r == row} | EXTRA.get(row, set()))
    CHANNEL[row] = {net: y + 0.5 + n * TRACK for n, net in enumerate(nets)}
    return y + 0.5 + len(nets) * TRACK + 0.3


EXTRA = {}
y = channel(1, top_1 + 0.3)

# ---- row 2: the lvt PMOS, each in an n-well on its own source
RAIL[2] = y + 0.6
y0 = RAIL[2] + 0.8
w2 = 10.0
x0 = 1.5
x_n = strip(2, "p", x0, y0, w2, 2.0, ["x", "a"] * 5 + ["x"], "g", "x", lift=("x",), lvt=True)
tap_strip(x0 - 0.5, x_n + 0.7, RAIL[2], "x", "n")
rect("nwell", x0 - 0.8, RAIL[2] - 0.6, x_n + 1.0, y0 + w2 + 0.3)
x0 = x_n + 3.5
x_n = strip(2, "p", x0, y0, w2, 2.0, ["vrefl", "g"] * 3, "g", "vrefl", lift=("vrefl",), lvt=True)
tap_strip(x0 - 0.5, x_n + 0.7, RAIL[2], "vrefl", "n")
rect("nwell", x0 - 0.8, RAIL[2] - 0.6, x_n + 1.0, y0 + w2 + 0.3)
y = channel(2, y0 + w2 + 0.49 + 0.3)

# ---- row 3: the mirror, xpd's four fingers then xpm's fifteen, in one n-well on avdd
RAIL[3] = y + 0.6
y0 = RAIL[3] + 0.8
w3 = 4.0
x0 = 1.5
nets = ["avdd", "b", "avdd", "b", "avdd"] + ["ntrim", "avdd"] * 7 + ["ntrim"]
x_n = strip(3, "p", x0, y0, w3, 4.0, nets, "b", "avdd", lift=("avdd",))
tap_strip(x0 - 0.5, x_n + 0.7, RAIL[3], "avdd", "n")
rect("nwell", x0 - 0.8, RAIL[3] - 0.6, x_n + 1.0, y0 + w3 + 0.3)
y_top = channel(3, y0 + w3 + 0.49 + 0.3)

# ---- wiring: metal-3 verticals at the right for the nets that meet in more than one place
x_right = max(xr2, x_end1, x_n + 1.0) + 1.5
order = ["x", "a", "g", "b", "ntrim"]
vertical = {net: x_right + n * 0.8 for n, net in enumerate(order)}
reach = {net: [CHANNEL[row][net] for row in CHANNEL if net in CHANNEL[row]] for net in order}
reach["x"].append(ys[2])
for net, xv in vertical.items():
    rect("m3", xv - 0.15, min(reach[net]) - 0.185, xv + 0.15, max(reach[net]) + 0.185)

# resistor's bottom end (x) to its vertical
rect("m2", x_head - 0.16, ys[2] - 0.16, vertical["x"], ys[2] + 0.16)
via2(vertical["x"], ys[2])

for row, tracks in CHANNEL.items():
    for net, yt in tracks.items():
        xs = [x for r, n, x, _ in stubs if r == row and n == net]
        if net in vertical:
            xs.append(vertical[net])
            via2(vertical[net], yt)
        rect("m2", min(xs) - 0.185, yt - 0.185, max(xs) + 0.185, yt + 0.185)
for row, net, x, y in stubs:
    yt = CHANNEL[row][net]
    rect("m1", x - 0.13, min(y, yt), x + 0.13, max(y, yt))
    via1(x, yt)

# ports on their tracks
for row, net in ((3, "ntrim"), (2, "vrefl"), (3, "avdd")):
    x = min(x for r, n, x, _ in stubs if r == row and n == net)
    label(net, x, CHANNEL[row][net])

layout.write(sys.argv[1])
