Comparator layout
=================

.. image:: comparator_layout.png
   :width: 280

layout/comparator.py draws the comparator (cells/comparator.spice) with klayout.db, and
``make layout`` writes build/gds/comparator.gds. The cell is 44.3 um wide and 122.1 um tall
(comparator.area_um2 = 5405.8).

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
     - One row, mirrored about xmlt: xmon1 xmbn1 xmn1 xml1 xmlt xml2 xmn2 xmbn2 xmon2, with
       the two switches at the left end.
   * - PMOS
     - xmp1, xmp2, xmr1 to xmr4, xmbp1, xmbp2, xmop1, xmop2, xmsp; xsvp, xsrp
     - One row, mirrored between xmp1 and xmp2, in an n-well on avdd. xsvp and xsrp are at
       the left end, in an n-well of their own on vrefh.

cells/comparator.spice writes RLb as three series segments of l=30.5 and each degeneration
resistor as two of l=9.75, as drawn. The MOSFETs keep their schematic sizes, which the drawn
devices give once parallel ones are merged.

Checks
------

``signoff run signoff/comp.toml --only drc,lvs`` and the full run below found no DRC error in
the kit's KLayout deck or in Magic's full rules, and netgen matched the layout to the schematic.
The extracted netlist (``signoff extract signoff/comp.toml comparator``, build/extracted/
comparator.spice) holds 47 MOSFETs, against 48 allowed: the schematic's 38, two more pair
fingers, two pair dummies, four more trim devices and two trim dummies. It also holds 16
resistor segments (four of them dummies) and the two MIM capacitors. The planted fault
tests/faults/pair_gates_crossed.patch exchanges the gates of two pair fingers and is caught by
lvs.

Residual offset on the extracted layout
---------------------------------------

The clean-clone CI run of commit 709045b (``signoff run signoff/comp.toml -j 2``, 2026-12-23,
comp bench fired from clkgen's buffer and fire driver cells, ``[spice] options = "trtol=2
xtrtol=2"``) gave SIGNOFF OPEN. DRC, LVS, extraction and the layout fault passed. The row
offset_residual fails in any case while the bias cell of the bench has no layout, and the
extracted comparator missed 1.2 mV in 8 of 30 samples:

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 24 12 12

   * - Corner
     - Residual, worst (mV)
     - Samples over 1.2 mV
     - Raw offset, range (mV)
     - Trim range, pos / neg, worst (mV)
     - Step (mV)
   * - tt
     - 1.24
     - 1 of 10
     - -16.2 to -0.9
     - 16.1 / 15.2
     - 1.02 to 1.05
   * - ss_cold
     - 1.63
     - 2 of 10
     - -11.4 to +1.9
     - 16.2 / 15.4
     - 1.03 to 1.07
   * - ff_hot
     - 5.32
     - 5 of 10
     - -21.6 to -5.0
     - 16.3 / 14.7
     - 1.01 to 1.05

An earlier run of the same layout, with the comp bench fired through the whole clkgen and at a
setting with bypass, read 4.23, 1.93 and 11.73 mV worst at tt, ss_cold and ff_hot.

The raw offset is pulled negative by about 13 mV at tt. The same bench on the schematic
(``signoff sim signoff/comp.toml comp --corner tt --schematic --samples 3``) gave +0.8 to
+3.1 mV. The pull comes from the drawing, and the samples whose offset exceeds the trim range
(word 15) miss the residual. doc/failures/layout.rst records what is known of its cause.
