Comparator layout
=================

.. image:: comparator_layout.png
   :width: 280

The picture is made from the GDS by tools/plot_layout.py (``make plots``).

layout/comparator.py draws the comparator (cells/comparator.spice) with klayout.db, and
``make layout`` writes build/gds/comparator.gds. The cell's area is
comparator.area_um2 = 5673.6 (signoff/comp.toml).

Floorplan
---------

The cell is five rows of devices, bottom to top: the resistors with the two MIM capacitors over
the load array, the tail with the input pair, the trim array with its enables, the NMOS of the
input switches, latch and buffers, and their PMOS. Each row is wired through the channel above
it. Metal-1 stubs rise from the terminals to one metal-2 track a net, and nets that meet in more
than one channel run on metal-3 verticals. The resistor row also has a channel of its own below
it, for the lower ends of its segments. avss runs on a metal-3 spine at the left edge and avdd
on one at the right edge. The substrate rails of the NMOS rows and the n-well rail of the PMOS
row reach these spines. Every port is labelled on metal 2 (avss and avdd on metal 3).

.. list-table::
   :header-rows: 1
   :widths: 24 28 48

   * - Group
     - Devices
     - Arrangement
   * - Input pair
     - xm1, xm2 (nfet_01v8_lvt), two fingers of w=4, l=1 each; two dummies
     - One row D A B B A D, the right half mirrored, so that the fingers of each side share a
       centroid and a current direction. The pair sits in its own p-well on tail, inside a
       deep n-well with an n-well ring on avdd. A p-tap ring on tail holds the dummies, whose
       gate, source and drain are all on tail.
   * - Tail
     - xmt (w=6, l=2)
     - Beside the pair, outside the deep n-well.
   * - Trim sinks
     - xmu0 to xmu3, xmuh; two dummies
     - One array of vertical columns under one gate of l=20: D u3 u2 u1 u0 uh u1 u2 u3 D. The
       unit is w=0.84. u1, u2 and u3 are split in two halves about the array's centre, and the
       units of each half sit side by side as one channel (so u3 is two devices of w=3.36).
       The half unit (w=0.5) is in the middle, and the end dummies (w=0.84) have gate, source
       and drain on nbias.
   * - Trim enables, sign steering
     - xme0 to xme3, xmeh, xmsn; xmsp
     - The NMOS are to the right of the trim array. xmsp is in the PMOS row.
   * - Loads
     - xrla1, xrlb1a to c, xrla2, xrlb2a to c: eight segments of l=30.5; two dummies
     - One array A B B A B A A B (A is side 1), so that both sides share a centroid. RLa of
       the two sides is in the middle two places, and the dummies at the ends are on avss.
   * - Degeneration
     - xrs1a, xrs1b, xrs2a, xrs2b: four segments of l=9.75; two dummies
     - A B B A between dummies on avss, beside the loads.
   * - Kickback shunts
     - xcd1, xcd2 (5 x 5 um MIM)
     - Over the load array. The bottom plates on avss reach the avss spine, and the top plates
       come out on metal 4.
   * - Latch, clock, buffers, input switches (NMOS)
     - xmlt, xml1, xml2, xmn1, xmn2, xmbn1, xmbn2, xmon1, xmon2, xsvn, xsrn
     - One row, mirrored about the latch's axis: xmon1 xmbn1 xmn1 xml1 xmlt xmlt xml2 xmn2
       xmbn2 xmon2, with the two switches at the left end. xmlt is two halves of w=0.5 with lt
       on their outer sides, so x1 and x2 have the same neighbours.
   * - PMOS
     - xmp1, xmp2, xmr1 to xmr4, xmbp1, xmbp2, xmop1, xmop2, xmsp; xsvp, xsrp
     - One row, mirrored about the same axis, in an n-well on avdd: xmop1 xmbp1 xmr3 xmr1 xmp1
       xmp2 xmr2 xmr4 xmbp2 xmop2, then xmsp. xsvp and xsrp are at the left end, in an n-well
       of their own on vrefh.
   * - Latch wiring
     - outp/outn, ba/bb, la/lb, x1/x2, d1/d2, fire, lt
     - In the two channels over the latch rows each pair takes two adjacent metal-2 tracks
       between avss shields, and fire and lt share the last group. The pairs' metal-3
       verticals stand at mirrored places about the axis, and fire's vertical on it.
   * - Input wiring
     - inp, ref
     - Metal-3 verticals at the left edge beside the avss spine, three pitches apart, so that
       no latch or buffer node comes within 0.1 fF of either.

cells/comparator.spice writes RLb as three series segments of l=30.5 and each degeneration
resistor as two of l=9.75, as drawn. The MOSFETs keep their schematic sizes, which the drawn
devices give once parallel ones are merged.

Checks
------

The clean-clone CI run of commit d7ba111 (``signoff run signoff/comp.toml -j 2``, 2026-12-23)
gave SIGNOFF PASS. It found no DRC error in the kit's KLayout deck
or in Magic's full rules for either cell, and netgen matched both layouts to their schematics.
The extracted comparator (``signoff extract signoff/comp.toml comparator``) holds 48 MOSFETs,
the budget: the schematic's 38, two more pair fingers, two pair dummies, four more trim devices,
two trim dummies and the second half of the clock device. It also holds 16 resistor segments
(four of them dummies) and the two MIM capacitors. The planted fault
tests/faults/pair_gates_crossed.patch exchanges the gates of two pair fingers and is caught by
lvs. The bias cell is 67.4 um2: the diode as two fingers of w=5, l=2, its gate resistor and a
p-tap ring on avss.

Residual offset on the extracted layout
---------------------------------------

The same run simulated the comp bench on the extracted comparator and bias cell, ten mismatch
samples at each corner, and met offset_residual everywhere:

.. list-table::
   :header-rows: 1
   :widths: 16 16 24 24 20

   * - Corner
     - Residual, worst (mV)
     - Raw offset, range and mean (mV)
     - Trim range, pos / neg, least (mV)
     - Step (mV)
   * - tt
     - 0.82
     - -5.1 to +6.3, mean +0.3
     - 16.2 / 16.2
     - 1.05 to 1.10
   * - ss_cold
     - 0.68
     - -4.3 to +5.9, mean 0.0
     - 16.6 / 16.5
     - 1.07 to 1.13
   * - ff_hot
     - 0.57
     - -6.2 to +7.1, mean +1.0
     - 15.8 / 15.8
     - 1.03 to 1.07

The first drawing had pulled the raw offset about 13 mV negative through unequal latch wiring,
and the next one coupled the buffer outputs into inp. doc/failures/layout.rst gives both, with
their fixes. The converter still simulates the comparator's schematic (comparator_in_adc in
signoff/pending).
