Comparator layout
=================

.. image:: comparator_layout.png
   :width: 280

The picture is made from the GDS by tools/plot_layout.py (``make plots``).

layout/comparator.py draws the comparator (cells/comparator.spice) with klayout.db, and
``make layout`` writes build/gds/comparator.gds. The cell's area is
comparator.area_um2 = 6720.2 (signoff/comp.toml, run of commit 259a923 given under Checks).

Floorplan
---------

The cell is five rows of devices, bottom to top: the resistors and the tail, with the two MIM
capacitors over the load array, the input pair, the trim array, the NMOS of the input switches,
latch, buffers and trim enables, and the PMOS. Each row is wired through the channel above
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
     - xmt (w=24, l=8)
     - One gate in the resistor row, right of the degeneration, with a p-tap column on avss
       beside its source.
   * - Trim sinks
     - xmu0 to xmu3 (1, 2, 4 and 8 units), xmuh and xmuhs in series; two dummies
     - One array of 19 vertical columns under one gate of l=20 on ntrim, every column one unit
       of w=1.45 with its own diffusion, mirrored about the centre:
       D u3 u3 u3 u3 u2 u2 u1 uh u0 uhs u1 u2 u2 u3 u3 u3 u3 D. u0 is the centre column and the
       two halves of the half unit flank it. Their lower ends meet on metal 2 at uhs, and the
       upper end of xmuhs goes to avss, so its current flows upwards. The end dummies have
       gate, source and drain on ntrim.
   * - Trim enables, sign steering
     - xme0 to xme3, xmeh, xmsn; xmsp
     - The NMOS are in the latch's NMOS row, to the right of xmon2. xmsp is in the PMOS row.
   * - Loads
     - xrla1, xrlb1a to c, xrla2, xrlb2a to c: eight segments of l=30.5; two dummies
     - One array A B B A B A A B (A is side 1), so that both sides share a centroid. RLa of
       the two sides is in the middle two places, and the dummies at the ends are on avss.
   * - Degeneration
     - xrs1a, xrs1b, xrs2a, xrs2b: four segments of l=4.875; two dummies
     - A B B A between dummies on avss, beside the loads.
   * - Kickback shunts
     - xcd1, xcd2 (7.07 x 7.07 um MIM)
     - Over the load array. The bottom plates on avss reach the avss spine, and the top plates
       come out on metal 4.
   * - Latch, clock, buffers, input switches (NMOS)
     - xmlt, xml1, xml2, xmn1, xmn2, xmbn1, xmbn2, xmon1, xmon2, xsvn, xsrn
     - One row, mirrored about the latch's axis: xmon1 xmbn1 xmlt xml1 xmn1 xmn2 xml2 xmlt
       xmbn2 xmon2, with the two switches at the left end. xmn1 and xmn2 meet at the axis, so
       the cross-coupling is local. xmlt is two halves of w=2 outside the input pair, each with
       lt beside the pair's source.
   * - PMOS
     - xmp1, xmp2, xmr1 to xmr4, xmbp1, xmbp2, xmop1, xmop2, xmsp; xsvp, xsrp
     - One row, mirrored about the same axis, in an n-well on avdd: xmop1 xmbp1 xmr3 xmr1 xmp1
       xmp2 xmr2 xmr4 xmbp2 xmop2, then xmsp. xsvp and xsrp are at the left end, in an n-well
       of their own on vrefh.
   * - Latch wiring
     - outp/outn, ba/bb, la/lb, x1/x2, d1/d2, fire, lt
     - In the two channels over the latch rows each pair takes two adjacent metal-2 tracks
       between avss shields. The groups take the lowest tracks of the channel, bottom up
       la/lb, x1/x2, fire and lt, d1/d2, ba/bb, outp/outn, so the stubs of the regeneration
       nodes stay short. la and lb run side by side only over the 2 um where the cross-coupled
       pairs meet. The pairs' metal-3 verticals stand at mirrored places about the axis, and
       fire's vertical on it. Every other vertical keeps two pitches (1.6 um) from those of
       la and lb.
   * - Input wiring
     - inp, cref, ref
     - inp and cref (the calibration switches' input) run on metal-3 verticals at the left edge
       beside the avss spine, three pitches apart. In the extraction of commit 259a923 the
       largest coupling from a latch or buffer node is 0.16 fF, from ba to inp, because inp's
       stub from the switches now rises past the latch groups to a higher track (0.07 fF on
       the layout of 28f4200). ref only reaches the pair's gates. cref also has a track in the channel
       over the pair, and ref's track there runs out to cref's vertical, so that the two ports,
       which the converter ties to one tap, are labelled side by side at the left edge.

cells/comparator.spice writes RLb as three series segments of l=30.5 and each degeneration
resistor as two of l=4.875, as drawn. The MOSFETs keep their schematic sizes, which the drawn
devices give once parallel ones are merged. Each trim unit is drawn as its own device, because
units merged into one wider channel would not scale with the unit (the narrow-width effect), so
the extracted netlist holds the 15 units of xmu0 to xmu3 one by one, each with its own mismatch.

Checks
------

The run of ``signoff run signoff/comp.toml -j 3`` on the layout of commit 259a923 found no DRC
error in the kit's KLayout deck or in Magic's full rules for the comparator, the bias cell and
the trim reference, and netgen matched all three layouts to their schematics. In the same run
the planted fault tests/faults/pair_gates_crossed.patch, which exchanges the gates of the two
right-hand pair fingers, was caught by lvs. The comparator is 51.1 by 131.5 um
(comparator.area_um2 = 6720.2), the bias cell 469.0 um2 and the trim reference 3821 um2.

The extracted comparator holds 57 MOSFETs: the schematic's 50 once the copies of the trim sinks
are counted (39 instances, xmu1 to xmu3 being 2, 4 and 8 units), two more pair fingers, two pair
dummies, two trim dummies and the second half of the clock device. The budget of 48 was set for
trim units merged into wider channels, which the unit sinks no longer allow. The cell also holds
16 resistor segments (four of them dummies) and the two MIM capacitors.

Wiring capacitance of the latch nodes, summed over the C lines that touch each net in the
extracted netlist of that run, against the layout of commit 28f4200:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Layout
     - la, lb (fF)
     - la to lb (fF)
     - lt (fF)
     - x1, x2 (fF)
   * - 28f4200
     - 26.7, 27.5
     - 8.0
     - 16.9
     - 12.6, 13.2
   * - 259a923
     - 13.1, 13.8
     - 2.4
     - 7.6
     - 7.1, 7.4

In the earlier drawing the stubs of the latch nodes rose about 15 um at 0.5 um pitch to tracks
in the middle of a 35-track channel, and the cross-coupling crossed the centre of the NMOS row.
Lowering the latch groups to the bottom of the channel and keeping other verticals clear of la
and lb removed most of that load. The buffer nodes ba and bb still carry
11 and 12 fF, and fire 16 fF.

Rows on the extracted layout
----------------------------

The same run simulated the comp bench on the extracted comparator, bias cell and trim reference,
ten mismatch samples at each corner (trimref_startup once a corner). The worst figure of each
row at each corner:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - decide_time (ns)
     - offset_residual (mV)
     - cal_conv_offset (mV)
     - cm_drift (mV)
     - trim_step (mV)
     - trimref_startup (us)
   * - tt
     - 2.19
     - 0.67
     - 0.076
     - 0.20
     - 1.098 to 1.211
     - 5.85
   * - ss_cold
     - 3.62
     - 0.38
     - 0.051
     - 0.20
     - 1.097 to 1.221
     - 6.40
   * - ff_hot
     - 1.68
     - 0.77
     - 0.075
     - 0.15
     - 1.124 to 1.226
     - 5.44
   * - Limit
     - 2.37
     - 1.2
     - -0.2 to 0.2
     - 0.3
     - 0.968 to 1.37
     - 10

Every row is met at every sample except decide_time at ss_cold, which is missed at all ten
samples (3.45 to 3.62 ns). On the layout of commit 28f4200, with the latch at its earlier sizes
(xmlt w=1, regeneration devices w=1), the same row read 4.9 ns at tt, 7.5 ns at ss_cold and
3.9 ns at ff_hot.

The first drawing had pulled the raw offset about 13 mV negative through unequal latch wiring,
and the next one coupled the buffer outputs into inp. doc/failures/layout.rst gives both, with
their fixes. The converter still simulates the comparator's schematic (comparator_in_adc in
signoff/pending).
