#!/usr/bin/env python3
"""Draw the comparator bias cell (cells/bias.spice) in SKY130 and write it as GDS.

Usage: python3 layout/bias.py build/gds/bias.gds
"""

import sys

import klayout.db as db

from shapes import TEXT, contact_column, cuts, layout, rect, ring_side, snap, start, via1

top = start("bias")


def label(net, x, y):
    rect("m2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    top.shapes(layout.layer(*TEXT["m2"])).insert(db.DText(net, snap(x), snap(y)))


# diode: two fingers of w=20, l=8, sources outside, drain in the middle
w, l = 20.0, 8.0
xs1, xd, xs2 = 0.0, l + 0.4, 2 * l + 0.8
rect("diff", xs1 - 0.145, 0.0, xs2 + 0.145, w)
rect("nsdm", xs1 - 0.27, -0.125, xs2 + 0.27, w + 0.125)
for xg in (xs1 + 0.2 + l / 2, xd + 0.2 + l / 2):
    rect("poly", xg - l / 2, -0.13, xg + l / 2, w + 0.16)
for x in (xs1, xd, xs2):
    contact_column(x, 0.06, w - 0.06, metal=(x == xd))

# gate bar, contacted over the drain so that one li column ties gate and drain
y_bar = w + 0.16
yc = y_bar + 0.165
rect("poly", xs1 + 0.2, y_bar, xs2 - 0.2, y_bar + 0.33)
rect("licon", xd - 0.085, yc - 0.085, xd + 0.085, yc + 0.085)
rect("npc", xd - 0.195, yc - 0.195, xd + 0.195, yc + 0.195)
rect("li", xd - 0.085, 0.0, xd + 0.085, yc + 0.165)

# resistor: one res_high_po_0p35 stripe of l=2, ibias at the top, nbias at the bottom
# Its poly must stay 0.48 from diffusion and tap, and its rpm 0.2 from the diode's nsdm.
head = 2.08
xr = xs2 + 1.15
yb = 0.08
yt = yb + 2 * head + 2.0
rect("poly", xr - 0.175, yb, xr + 0.175, yt)
rect("polyres", xr - 0.175, yb + head, xr + 0.175, yt - head)
rect("npc", xr - 0.27, yb - 0.095, xr + 0.27, yt + 0.095)
for y1, y2 in ((yb + 0.08, yb + head), (yt - head, yt - 0.08)):
    rect("licon", xr - 0.095, y1, xr + 0.095, y2)
    rect("li", xr - 0.175, y1 - 0.08, xr + 0.175, y2 + 0.08)
    cuts("mcon", xr - 0.085, y1 + 0.01, xr + 0.085, y2 - 0.01, 0.17, 0.19)
    rect("m1", xr - 0.125, y1 - 0.07, xr + 0.125, y2 + 0.07)
rect("rpm", xr - 0.635, yb - 0.2, xr + 0.635, yt + 0.2)

# p-tap ring on avss, 0.4 um clear of the diode's diffusion and 0.48 um of the resistor's poly
ring = (xs1 - 0.96, -0.81, xr + 1.065, max(yt, w + 1.24) + 0.89)
width = 0.41
for bx in ((ring[0], ring[1], ring[0] + width, ring[3]), (ring[2] - width, ring[1], ring[2], ring[3]),
           (ring[0], ring[1], ring[2], ring[1] + width), (ring[0], ring[3] - width, ring[2], ring[3])):
    ring_side(bx)
    rect("psdm", bx[0] - 0.125, bx[1] - 0.125, bx[2] + 0.125, bx[3] + 0.125)

# The resistor's psdm is run out to the ring's, because a narrower gap than 0.38 um between
# them breaks psdm.1.
rect("psdm", xr - 0.285, ring[1], ring[2], ring[3])

# sources down to the ring on li
for x in (xs1, xs2):
    rect("li", x - 0.085, ring[1] + 0.12, x + 0.085, 0.1)

# ibias: drain over the gate bar to the resistor's top head
y_ibias = yt - 0.3
rect("m1", xd - 0.13, 0.0, xd + 0.13, y_ibias + 0.15)
rect("m1", xd - 0.13, y_ibias - 0.15, xr + 0.125, y_ibias + 0.15)
via1(xd + 1.2, y_ibias)
label("ibias", xd + 1.2, y_ibias)

# nbias at the resistor's bottom head
via1(xr, yb + 1.0)
label("nbias", xr, yb + 1.0)

# avss on the ring's bottom side
y_ring = ring[1] + width / 2
x_avss = xd
cuts("mcon", x_avss - 0.5, y_ring - 0.085, x_avss + 0.5, y_ring + 0.085, 0.17, 0.19)
rect("m1", x_avss - 0.6, y_ring - 0.145, x_avss + 0.6, y_ring + 0.145)
via1(x_avss, y_ring)
label("avss", x_avss, y_ring)

# avdd has no device here; the pad only carries its label
label("avdd", xs1 + 0.6, y_ibias)

layout.write(sys.argv[1])
