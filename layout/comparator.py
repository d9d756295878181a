#!/usr/bin/env python3
"""Draw the comparator cell (cells/comparator.spice) in SKY130 and write it as GDS.

Usage: python3 layout/comparator.py build/gds/comparator.gds

The cell is built in rows, bottom to top: the resistors with the tail, the input pair, the trim
array, the NMOS of the latch, buffers, input switches and trim enables, then the PMOS.
Each row is wired through the channel above it: metal-1 stubs rise from the terminals to one
metal-2 track a net, and nets that meet in more than one channel run on metal-3 verticals.
The resistor row also reaches down into a channel of its own below it.
"""

import sys

import klayout.db as db

from shapes import TEXT, contact_column, cuts, layout, rect, ring_side, snap, start, tap_rail, via1, via2, via3

PORTS = "vin ref cref cal cal_b fire trim4 trim3 trim2 trim1 trim0 outp outn nbias ntrim avdd avss vrefh".split()
# nets of the two latch halves, outermost first, and the net on the mirror axis
PAIRS = [("outp", "outn"), ("ba", "bb"), ("la", "lb"), ("x1", "x2"), ("d1", "d2")]
CENTRE = ["fire", "lt"]
# the latch pairs' track groups from the bottom of a channel up; fire and lt go third
STACK = [("la", "lb"), ("x1", "x2"), ("d1", "d2"), ("ba", "bb"), ("outp", "outn")]
# regeneration nodes whose metal-3 verticals keep two pitches from any other vertical
QUIET = ["la", "lb"]
# The inputs' verticals run at the left edge, beside the avss spine and apart from each other.
# A femtofarad from a buffer output to inp moves vhold by 0.2 mV when fifteen comparators
# decide together, and on a fine tap of some 200 kOhm such a kick moves the threshold.
INPUTS = ["inp", "cref"]
TRACK = 0.55        # pitch of the metal-2 tracks in a channel
M3_PITCH = 0.8      # pitch of the metal-3 verticals
X0 = 3.0            # left edge of the rows; the avss spine lies left of it

top = start("comparator")
stubs = []          # (channel, net, x, y): a metal-1 stub from y to the net's track in the channel
extra = {}          # net: [y] where its metal-3 vertical must also reach
blocked = []        # boxes that no metal-3 vertical may cross


def mos(kind, xg, y0, w, l, d, g, s, flip=False, down=(), up=True, implant=True):
    """A transistor with a vertical gate at xg, its channel from y0 to y0 + w, and the gate
    contact above. Source left and drain right, or the other way when flipped. Terminals whose
    nets are in down go to the rail below; the others get stubs up (unless up is False).
    Returns (x of the left diffusion edge, x of the right one, top of the gate pad)."""
    reach = max(0.5, l / 2 + 0.2)
    xs, xd = (xg + reach, xg - reach) if flip else (xg - reach, xg + reach)
    x1, x2 = xg - reach - 0.145, xg + reach + 0.145
    rect("diff", x1, y0, x2, y0 + w)
    if implant:
        rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + w + 0.125)
    pad = max(l, 0.35)
    yp = y0 + w + 0.16
    rect("poly", xg - l / 2, y0 - 0.13, xg + l / 2, yp)
    rect("poly", xg - pad / 2, yp, xg + pad / 2, yp + 0.33)
    yc = yp + 0.165
    rect("licon", xg - 0.085, yc - 0.085, xg + 0.085, yc + 0.085)
    rect("npc", xg - max(pad / 2, 0.185) - 0.01, yc - 0.195, xg + max(pad / 2, 0.185) + 0.01, yc + 0.195)
    rect("li", xg - 0.175, yc - 0.085, xg + 0.175, yc + 0.085)
    terminals = [(xs, s), (xd, d)]
    for x, net in terminals:
        contact_column(x, y0 + 0.06, y0 + w - 0.06, metal=up or net in down)
    if up or g in down:
        rect("mcon", xg - 0.085, yc - 0.085, xg + 0.085, yc + 0.085)
        rect("m1", xg - 0.13, yc - 0.145, xg + 0.13, yc + 0.145)
    top_y = yp + 0.33
    for x, net, y in [(xs, s, y0 + w - 0.06), (xd, d, y0 + w - 0.06), (xg, g, yc)]:
        if net in down:
            rail_stub(x, y0 + 0.2, net)
        elif up:
            stubs.append([None, net, x, y])
    return x1, x2, top_y


rails = {}          # row: (y of the rail's centre, {net: [x1, x2]})


def place_row(kind, x, y0, devices, down=()):
    """Devices side by side from x, gate over gate; the next free x and the highest contact."""
    top = y0
    for name, w, l, d, g, s, flip in devices:
        x += max(0.5, l / 2 + 0.2) + 0.145
        _, x2, t = mos(kind, x, y0, w, l, d, g, s, flip=flip, down=down)
        top = max(top, t)
        x = x2 + 0.75
    return x, top


def rail_stub(x, y, net):
    """Metal 1 from a terminal down to the rail of the current row."""
    yr = ROW["rail"]
    rect("m1", x - 0.13, yr, x + 0.13, y)


RAILS = []


def tap_strip(x1, x2, y, net, kind):
    """A substrate (p) or well (n) tap along a row, with its metal-1 rail on net."""
    RAILS.append((x1, x2, y, net))
    tap_rail(x1, x2, y, kind)


# ---------------------------------------------------------------------------------------------
# channels: metal-2 tracks, one a net, fed by the stubs of the row below (or, for the channel
# under the resistors, of the row above)

channels = []       # [y bottom, [nets], {net: y}]


def open_channel(y, nets, below=False, mirrored=False):
    """Tracks for nets from y up. Returns the channel's top. In a mirrored channel the two
    nets of each latch pair take adjacent tracks between avss shields, so that each sees the
    mirror image of the other's neighbours. These groups take the lowest tracks, because the
    stubs of the latch nodes would otherwise run long and side by side across the channel."""
    order = sorted(dict.fromkeys(nets))
    if mirrored:
        latch = [net for pair in PAIRS for net in pair] + CENTRE
        groups = [[a, b] for a, b in sorted(PAIRS, key=STACK.index) if a in order]
        groups.insert(2, [net for net in CENTRE if net in order])
        rest = [net for net in order if net not in latch]
        order = []
        for n, group in enumerate(groups):
            order += [f"avss.{n}"] + group
        order += rest
    tracks = {net: y + 0.5 + n * TRACK for n, net in enumerate(order)}
    channels.append({"tracks": tracks, "below": below})
    return y + 0.5 + len(order) * TRACK + 0.3


def row_nets():
    return [net for ch, net, x, y in stubs if ch is None]


def bind(index):
    for stub in stubs:
        if stub[0] is None:
            stub[0] = index


# ---------------------------------------------------------------------------------------------
# resistors

def resistor_array(x0, yb, length, plan):
    """Stripes of res_high_po_0p35 at a pitch of 0.83, each (top net, bottom net).
    Returns the x of each stripe and the array's top."""
    pitch, head = 0.83, 2.08
    xs = [x0 + n * pitch for n in range(len(plan))]
    yt = yb + 2 * head + length
    for x, (net_top, net_bottom) in zip(xs, plan):
        rect("poly", x - 0.175, yb, x + 0.175, yt)
        rect("polyres", x - 0.175, yb + head, x + 0.175, yt - head)
        rect("npc", x - 0.27, yb - 0.095, x + 0.27, yt + 0.095)
        for y1, y2, net, sign in ((yb + 0.08, yb + head, net_bottom, -1), (yt - head, yt - 0.08, net_top, 1)):
            rect("licon", x - 0.095, y1, x + 0.095, y2)
            rect("li", x - 0.175, y1 - 0.08 * (sign < 0) - 0.0, x + 0.175, y2 + 0.08 * (sign < 0))
            cuts("mcon", x - 0.085, y1 + 0.01, x + 0.085, y2 - 0.01, 0.17, 0.19)
            rect("m1", x - 0.125, y1 - 0.07, x + 0.125, y2 + 0.07)
            stubs.append(["R" + ("t" if sign > 0 else "b"), net, x, y2 if sign > 0 else y1])
    rect("psdm", xs[0] - 0.285, yb - 0.11, xs[-1] + 0.285, yt + 0.11)
    rect("rpm", xs[0] - 0.635, yb - 0.2, xs[-1] + 0.635, yt + 0.2)
    return xs, yt


# ---------------------------------------------------------------------------------------------
# floorplan

ROW = {}
y = 0.0

# channel under the resistors
c0_nets = ["avss", "tap1", "m1b", "tap2", "m2b", "sd1", "sd2"]
y_r = open_channel(y, c0_nets, below=True) + 0.3

# resistors: eight load segments of l=30.5, interdigitated so that each side's four segments
# and its tap segment share a centroid (A B B A B A A B, side 1 = A), dummies at the ends; the
# degeneration in segments of l=4.875, A B B A, dummies at the ends.
x_load = X0 + 7.0
load = [("avss", "avss"),
        ("m1a", "tap1"), ("d2", "m2b"), ("m2a", "m2b"), ("avdd", "tap1"),
        ("avdd", "tap2"), ("m1a", "m1b"), ("d1", "m1b"), ("m2a", "tap2"),
        ("avss", "avss")]
xs_load, yt_load = resistor_array(x_load, y_r, 30.5, load)
x_deg = xs_load[-1] + 3.0
degeneration = [("avss", "avss"), ("s1", "sd1"), ("s2", "sd2"), ("tail", "sd2"), ("tail", "sd1"), ("avss", "avss")]
xs_deg, yt_deg = resistor_array(x_deg, y_r, 4.875, degeneration)

# tail (w=24, l=8) as one gate beside the degeneration, its source on a p-tap column on the right
x_tail = xs_deg[-1] + 0.635 + 1.2
w_tail, l_tail = 24.0, 8.0
y_tail = y_r + 0.5
xg = x_tail + l_tail / 2 + 0.345
_, x2, _ = mos("n", xg, y_tail, w_tail, l_tail, "tail", "nbias", "avss", flip=True)
tap = (x2 + 0.4, y_tail, x2 + 0.81, y_tail + w_tail)
ring_side(tap)
rect("psdm", tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
cuts("mcon", tap[0] + 0.12, tap[1] + 0.6, tap[2] - 0.12, tap[3] - 0.6, 0.17, 0.19)
rect("m1", xg + l_tail / 2 + 0.2 - 0.13, tap[1], tap[2], tap[3])
x_right = tap[2] + 1.0

# kickback shunts: 7.07 x 7.07 um MIM capacitors over the load array, bottom plates on avss reaching
# the avss spine, top plates up to metal 4
cap_x = x_load - 1.0
CAP = 7.07
cap_top_pins = {}
for n, net in enumerate(("d1", "d2")):
    cy = y_r + 6.0 + n * 12.0
    rect("m3", 0.3, cy - 0.4, cap_x + CAP + 0.4, cy + CAP + 0.4)
    rect("capm", cap_x, cy, cap_x + CAP, cy + CAP)
    cuts("via3", cap_x + 0.4, cy + 0.4, cap_x + CAP - 0.4, cy + CAP - 0.4, 0.2, 0.2)
    rect("m4", cap_x + 0.2, cy + 0.2, cap_x + CAP - 0.2, cy + CAP - 0.2)
    cap_top_pins[net] = cy + CAP / 2 + (n * 2 - 1) * 1.0
    blocked.append(db.DBox(0.0, cy - 0.8, cap_x + CAP + 0.8, cy + CAP + 0.8))

for stub in stubs:
    stub[0] = 0 if stub[0] == "Rb" else None
y = open_channel(max(yt_load, yt_deg) + 0.4, row_nets())
bind(1)

# ---- row A: the input pair in its own p-well on tail inside a deep n-well
# the pair: islands D A B B A D, one finger each (w=4, l=1), the right half mirrored
dn_x1 = X0 + 1.0
dn_y1 = y + 0.4
hole = 1.1                      # deep n-well beyond the n-well ring's hole
ring_in = dn_x1 + hole          # inner edge of the n-well ring
ptap_x = ring_in + 0.45         # p-tap ring (tail) inside
isl_y = dn_y1 + hole + 0.45 + 0.41 + 0.6
w_pair, l_pair, pitch = 4.0, 1.0, 2.2
fingers = [("dummy", False), ("A", False), ("B", False), ("B", True), ("A", True), ("dummy", True)]
xg0 = ptap_x + 0.41 + 0.6 + 0.845
pad_top = isl_y
gates = []
for n, (role, flip) in enumerate(fingers):
    xg = xg0 + n * pitch
    gates.append(xg)
    if role == "dummy":
        xa, xb, pad_top = mos("nlvt", xg, isl_y, w_pair, l_pair, "tail", "tail", "tail", flip=flip, up=False, implant=False)
    else:
        d, g, s = ("d1", "inp", "s1") if role == "A" else ("d2", "ref", "s2")
        xa, xb, pad_top = mos("nlvt", xg, isl_y, w_pair, l_pair, d, g, s, flip=flip, implant=False)
x_last = xg0 + 5 * pitch + 0.845
ptap_top = pad_top + 0.6
# p-tap ring on tail
pt = (ptap_x, isl_y - 0.6 - 0.41, x_last + 0.6, ptap_top + 0.41)
for bx in ((pt[0], pt[1], pt[0] + 0.41, pt[3]), (pt[2], pt[1], pt[2] + 0.41, pt[3]),
           (pt[0], pt[1], pt[2] + 0.41, pt[1] + 0.41), (pt[0], pt[3] - 0.41, pt[2] + 0.41, pt[3])):
    ring_side(bx)
    rect("psdm", bx[0] - 0.125, bx[1] - 0.125, bx[2] + 0.125, bx[3] + 0.125)
rect("nsdm", xg0 - 0.97, isl_y - 0.125, x_last + 0.125, isl_y + w_pair + 0.125)
rect("lvtn", xg0 - 1.025, isl_y - 0.18, x_last + 0.18, isl_y + w_pair + 0.18)
# the dummies' gates, sources and drains on the ring
for xg in (gates[0], gates[-1]):
    for xc in (xg - 0.7, xg, xg + 0.7):
        rect("li", xc - 0.085, isl_y + w_pair - 0.2, xc + 0.085, pt[3] - 0.12)
# the ring's stub to tail, at its right side
xr = pt[2] + 0.205
rect("mcon", xr - 0.085, pt[3] - 0.29, xr + 0.085, pt[3] - 0.12)
rect("m1", xr - 0.13, pt[3] - 0.35, xr + 0.13, pt[3] - 0.06)
stubs.append([None, "tail", xr, pt[3] - 0.2])
# deep n-well and the n-well ring on avdd
dn_x2 = pt[2] + 0.41 + 0.45 + hole
dn_y2 = pt[3] + 0.45 + hole
rect("dnwell", dn_x1, dn_y1, dn_x2, dn_y2)
for bx in ((dn_x1 - 0.5, dn_y1 - 0.5, dn_x1 + hole, dn_y2 + 0.5), (dn_x2 - hole, dn_y1 - 0.5, dn_x2 + 0.5, dn_y2 + 0.5),
           (dn_x1 - 0.5, dn_y1 - 0.5, dn_x2 + 0.5, dn_y1 + hole), (dn_x1 - 0.5, dn_y2 - hole, dn_x2 + 0.5, dn_y2 + 0.5)):
    rect("nwell", *bx)
nt = (dn_x1 - 0.5 + 0.6, dn_y1 - 0.5 + 0.6, dn_x2 + 0.5 - 0.6, dn_y2 + 0.5 - 0.6)
for bx in ((nt[0], nt[1], nt[0] + 0.41, nt[3]), (nt[2] - 0.41, nt[1], nt[2], nt[3]),
           (nt[0], nt[1], nt[2], nt[1] + 0.41), (nt[0], nt[3] - 0.41, nt[2], nt[3])):
    ring_side(bx)
rect("nsdm", nt[0] - 0.125, nt[1] - 0.125, nt[2] + 0.125, nt[1] + 0.41 + 0.125)
rect("nsdm", nt[0] - 0.125, nt[3] - 0.41 - 0.125, nt[2] + 0.125, nt[3] + 0.125)
rect("nsdm", nt[0] - 0.125, nt[1] - 0.125, nt[0] + 0.41 + 0.125, nt[3] + 0.125)
rect("nsdm", nt[2] - 0.41 - 0.125, nt[1] - 0.125, nt[2] + 0.125, nt[3] + 0.125)
xr = nt[2] - 0.205
rect("mcon", xr - 0.085, nt[3] - 0.29, xr + 0.085, nt[3] - 0.12)
rect("m1", xr - 0.13, nt[3] - 0.35, xr + 0.13, nt[3] - 0.06)
stubs.append([None, "avdd", xr, nt[3] - 0.2])
top_a = dn_y2 + 0.5
x_right = max(x_right, dn_x2 + 0.5)
# cref gets a track here too, so that its pin sits beside ref's
y = open_channel(top_a + 0.3, row_nets() + ["cref"])
extra["cref"] = [channels[-1]["tracks"]["cref"]]
bind(2)

# ---- row B: the trim sinks in one array of vertical columns under one gate (l=20), one
# column a unit, each with its own diffusion, mirrored about the centre: D u3 u3 u3 u3 u2 u2 u1
# uh u0 uhs u1 u2 u2 u3 u3 u3 u3 D. Each column is (top, bottom) net; avss at the bottom goes to
# the rail.
ROW["rail"] = y + 0.4
yb = y + 1.2
sd = 0.33
UNIT = 1.45
half = [("u3", "avss")] * 4 + [("u2", "avss")] * 2 + [("u1", "avss")]
# xmuh and xmuhs flank u0 and meet at their lower ends on metal 2, so xmuhs runs upwards into avss
columns = ([("dummy", "dummy")] + half + [("uh", "uhs"), ("u0", "avss"), ("avss", "uhs")]
           + half[::-1] + [("dummy", "dummy")])
gap = 0.45
xc = X0 + 1.8
col_x = []
for net_top, net_bottom in columns:
    col_x.append((xc, xc + UNIT, net_top, net_bottom))
    xc += UNIT + gap
xa, xb = col_x[0][0], col_x[-1][1]
yt = yb + 2 * sd + 20.0
series = []
for x1, x2, net_top, net_bottom in col_x:
    rect("diff", x1, yb, x2, yt)
    xm = (x1 + x2) / 2
    for ya, yz in ((yb + 0.06, yb + 0.23), (yt - 0.23, yt - 0.06)):
        cuts("licon", x1 + 0.14, ya, x2 - 0.14, yz, 0.17, 0.17)
        rect("li", x1 + 0.04, ya, x2 - 0.04, yz)
    if net_top == "dummy":
        continue
    rect("mcon", xm - 0.085, yb + 0.06, xm + 0.085, yb + 0.23)
    if net_bottom == "avss":
        rect("m1", xm - 0.13, ROW["rail"], xm + 0.13, yb + 0.29)
    else:
        rect("m1", xm - 0.13, yb, xm + 0.13, yb + 0.29)
        via1(xm, yb + 0.145)
        series.append(xm)
    rect("mcon", xm - 0.085, yt - 0.23, xm + 0.085, yt - 0.06)
    rect("m1", xm - 0.13, yt - 0.29, xm + 0.13, yt)
    stubs.append([None, net_top, xm, yt - 0.1])
rect("m2", min(series) - 0.16, yb - 0.015, max(series) + 0.16, yb + 0.305)
rect("nsdm", xa - 0.125, yb - 0.125, xb + 0.125, yt + 0.125)
rect("poly", xa - 0.9, yb + sd, xb + 0.9, yb + sd + 20.0)
for xp, dummy in ((xa - 0.5, col_x[0]), (xb + 0.5, col_x[-1])):
    cuts("licon", xp - 0.085, yb + sd + 0.3, xp + 0.085, yb + sd + 19.7, 0.17, 0.34)
    rect("npc", xp - 0.2, yb + sd + 0.2, xp + 0.2, yb + sd + 19.8)
    rect("li", xp - 0.085, yb + 0.06, xp + 0.085, yt - 0.06)
    for ya, yz in ((yb + 0.06, yb + 0.23), (yt - 0.23, yt - 0.06)):
        rect("li", min(xp, dummy[0]), ya, max(xp, dummy[1]), yz)
xp = xb + 0.5
rect("mcon", xp - 0.085, yt - 1.2, xp + 0.085, yt - 1.03)
rect("m1", xp - 0.13, yt - 1.26, xp + 0.13, yt - 0.97)
stubs.append([None, "ntrim", xp, yt - 1.1])
tap_strip(X0 - 2.0, xb + 1.5, ROW["rail"], "avss", "p")
x_right = max(x_right, xb + 1.5)
y = open_channel(yt + 0.4, row_nets())
bind(3)

# ---- rows D and E: the latch, buffers and clock device mirrored about one axis in both rows,
# with the input switches to the left. The cross-coupled pairs meet at the axis in both rows,
# so that la and lb stay short and overlap only there. The clock device is split in two halves
# outside the latch's input pair.
def advance(devices):
    return sum(2 * (max(0.5, l / 2 + 0.2) + 0.145) + 0.75 for _, w, l, *_ in devices)


switches_n = [("xsvn", 2.0, 0.15, "inp", "cal_b", "vin", False), ("xsrn", 2.0, 0.15, "inp", "cal", "cref", False)]
switches_p = [("xsvp", 2.0, 0.15, "inp", "cal", "vin", False), ("xsrp", 2.0, 0.15, "inp", "cal_b", "cref", False)]
latch_n = [("xmon1", 0.42, 0.15, "outp", "ba", "avss", False), ("xmbn1", 0.42, 0.15, "ba", "la", "avss", False),
           ("xmlta", 2.0, 0.15, "lt", "fire", "avss", False), ("xml1", 2.0, 1.0, "x1", "d1", "lt", False),
           ("xmn1", 2.0, 0.5, "la", "lb", "x1", False)]
latch_p = [("xmop1", 0.84, 0.15, "outp", "ba", "avdd", False), ("xmbp1", 0.42, 0.15, "ba", "la", "avdd", False),
           ("xmr3", 0.42, 0.15, "x1", "fire", "avdd", False), ("xmr1", 0.42, 0.15, "la", "fire", "avdd", False),
           ("xmp1", 2.0, 0.5, "la", "lb", "avdd", False)]


def mirror(devices):
    swap = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}
    return [(name, w, l, swap.get(d, d), swap.get(g, g), swap.get(s, s), not flip)
            for name, w, l, d, g, s, flip in reversed(devices)]


x_switches = X0 + 1.5 + advance(switches_n)
x_well = x_switches - 0.3 + 0.5 + 1.4
AXIS = max(x_switches + advance(latch_n), x_well + 0.7 + advance(latch_p)) - 0.375

# row D: NMOS
ROW["rail"] = y + 0.4
y0 = y + 1.0
place_row("n", X0 + 1.5, y0, switches_n)
x_latch = AXIS + 0.375 - advance(latch_n)
x, top_d = place_row("n", x_latch, y0, latch_n + mirror(latch_n), down=("avss",))
# the trim enables, the half unit's enable and the NMOS of the sign steering, clear of the latch
enables = [("xme3", "tsum", "trim3", "u3"), ("xme2", "tsum", "trim2", "u2"), ("xme1", "tsum", "trim1", "u1"),
           ("xme0", "tsum", "trim0", "u0"), ("xmeh", "tsum", "cal_b", "uh"), ("xmsn", "tap2", "trim4", "tsum")]
x, top_enables = place_row("n", x + 1.0, y0, [(name, 0.42, 0.15, d, g, s, False) for name, d, g, s in enables])
top_d = max(top_d, top_enables)
tap_strip(X0 - 2.0, x, ROW["rail"], "avss", "p")
x_right = max(x_right, x)
y = open_channel(top_d + 0.3, row_nets(), mirrored=True)
bind(4)

# row E: PMOS; the input switches in their own n-well on vrefh, the rest on avdd
ROW["rail"] = y + 0.5
y0 = y + 1.3
x, top_e = place_row("p", X0 + 1.5, y0, switches_p)
x_vrefh = x - 0.3
tap_strip(X0 - 0.5, x_vrefh, ROW["rail"], "vrefh", "n")
rect("m1", x_vrefh - 0.26, ROW["rail"], x_vrefh, top_e)
stubs.append([None, "vrefh", x_vrefh - 0.13, top_e - 0.2])
rect("nwell", X0 - 0.8, ROW["rail"] - 0.6, x_vrefh + 0.5, top_e + 0.3)
pmos = latch_p + mirror(latch_p) + [("xmsp", 0.42, 0.15, "tap1", "trim4", "tsum", False)]
x, top_pmos = place_row("p", AXIS + 0.375 - advance(latch_p), y0, pmos, down=("avdd",))
top_e = max(top_e, top_pmos)
x_right = max(x_right, x)
tap_strip(x_well + 0.3, x_right + 4.0, ROW["rail"], "avdd", "n")
rect("nwell", x_well, ROW["rail"] - 0.6, x_right + 4.3, top_e + 0.3)
y = open_channel(top_e + 0.6, row_nets(), mirrored=True)
bind(5)
y_top = y

# ---------------------------------------------------------------------------------------------
# wiring: tracks, metal-3 verticals and the supply spines

x_avdd = x_right + 6.0
spine = {"avss": 0.8, "avdd": x_avdd}
for net, x in spine.items():
    rect("m3", x - 0.5, 0.0, x + 0.5, y_top)
    blocked.append(db.DBox(x - 1.0, 0.0, x + 1.0, y_top))

# the rails of the NMOS rows reach the avss spine, the avdd rail the avdd spine
for x1, x2, yr, net in RAILS:
    if net == "avss":
        xs = spine[net]
        rect("m1", xs - 0.3, yr - 0.165, x1, yr + 0.165)
        via1(xs + 0.2, yr)
        via2(xs - 0.2, yr)
        rect("m2", xs - 0.3, yr - 0.16, xs + 0.3, yr + 0.16)
    elif net == "avdd":
        xs = spine[net]
        rect("m1", x2, yr - 0.165, xs + 0.3, yr + 0.165)
        via1(xs - 0.2, yr)
        via2(xs + 0.2, yr)
        rect("m2", xs - 0.3, yr - 0.16, xs + 0.3, yr + 0.16)

places = {}         # net: [(channel, x)]
for ch, net, x, ys in stubs:
    places.setdefault(net, []).append((ch, x, ys))

# metal-3 verticals: every net in more than one channel, or with a pin beyond its channel
vertical = {}
needs = {net: {ch for ch, _, _ in found} for net, found in places.items()}
for net in ("d1", "d2"):
    extra[net] = [cap_top_pins[net]]
wanted = [net for net in needs if net not in spine and (len(needs[net]) > 1 or net in extra)]


def span(net):
    ys = [channels[ch]["tracks"][net] for ch in needs[net]] + extra.get(net, [])
    return min(ys), max(ys)


taken = []          # (x, y1, y2, net)


def free(x, y1, y2, net=None):
    def pitch(other):
        return 2 * M3_PITCH if net in QUIET or other in QUIET else M3_PITCH
    if any(abs(x - tx) < pitch(other) - 1e-6 and y1 < ty2 + 0.8 and ty1 < y2 + 0.8 for tx, ty1, ty2, other in taken):
        return False
    return not any(box.left - 0.5 < x < box.right + 0.5 and y1 - 0.5 < box.top and box.bottom < y2 + 0.5 for box in blocked)


def claim(net, x):
    y1, y2 = span(net)
    taken.append((x, y1, y2, net))
    vertical[net] = x
    rect("m3", x - 0.15, y1 - 0.185, x + 0.15, y2 + 0.185)


def centroid(net):
    return sum(x for _, x, _ in places[net]) / len(places[net])


# the latch's nets first: fire on the axis, each pair at mirrored places about it
for net in CENTRE:
    if net in wanted:
        claim(net, AXIS)
for a, b in sorted(PAIRS, key=lambda pair: -(span(pair[0])[1] - span(pair[0])[0])):
    if a not in wanted:
        continue
    offsets = [k * M3_PITCH for k in range(1, 40)]
    for dx in sorted(offsets, key=lambda dx: abs(AXIS - dx - centroid(a)) + abs(AXIS + dx - centroid(b))):
        if free(AXIS - dx, *span(a), a) and free(AXIS + dx, *span(b), b):
            claim(a, AXIS - dx)
            claim(b, AXIS + dx)
            break
    else:
        raise SystemExit(f"no room for the metal-3 verticals of {a} and {b}")

for net in sorted(wanted, key=lambda net: -(span(net)[1] - span(net)[0])):
    if net in vertical:
        continue
    grid = [2.0 + n * M3_PITCH for n in range(int((x_avdd - 3.0) / M3_PITCH))]
    order = lambda x: abs(x - centroid(net))
    if net in INPUTS:
        others = [vertical[other] for other in INPUTS if other in vertical]
        grid = [x for x in grid if all(abs(x - o) > 3 * M3_PITCH for o in others)]
        order = lambda x: x
    for x in sorted(grid, key=order):
        if free(x, *span(net), net):
            claim(net, x)
            break
    else:
        raise SystemExit(f"no room for the metal-3 vertical of {net}")

# caps' top plates to their verticals on metal 4
for net, yc in cap_top_pins.items():
    x = vertical[net]
    rect("m4", cap_x + 2.0, yc - 0.3, x + 0.2, yc + 0.3)
    via3(x, yc)

for index, channel in enumerate(channels):
    for net, yt in channel["tracks"].items():
        xs = [x for ch, x, _ in places.get(net, []) if ch == index]
        if net.startswith("avss."):
            xs, net = [2 * AXIS - x_latch + 0.5], "avss"
        if net in vertical:
            xs.append(vertical[net])
            via2(vertical[net], yt)
        if net in spine:
            xs.append(spine[net])
            via2(spine[net], yt)
        if net == "ref":
            xs.append(vertical["cref"])
        x1, x2 = min(xs), max(xs)
        if net in CENTRE:
            x1, x2 = min(x1, 2 * AXIS - x2), max(x2, 2 * AXIS - x1)
        rect("m2", x1 - 0.185, yt - 0.185, x2 + 0.185, yt + 0.185)
for ch, net, x, ys in stubs:
    yt = channels[ch]["tracks"][net]
    rect("m1", x - 0.13, min(ys, yt), x + 0.13, max(ys, yt))
    via1(x, yt)

# port labels: on a metal-2 track of the net, the supplies on their metal-3 spines
for net in PORTS:
    if net in spine:
        layer, x, yl = "m3", spine[net], y_top / 2
    else:
        index, channel = next((n, c) for n, c in enumerate(channels) if net in c["tracks"])
        layer, yl = "m2", channel["tracks"][net]
        x = min(x for ch, x, _ in places[net] if ch == index) if net not in ("ref", "cref") else vertical["cref"]
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(net, snap(x), snap(yl)))

layout.write(sys.argv[1])
