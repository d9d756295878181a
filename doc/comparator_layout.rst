Comparator layout
=================

.. image:: comparator_layout.png
   :width: 280

The picture is made from the GDS by tools/plot_layout.py (``make plots``).

layout/comparator.py draws the comparator (cells/comparator.spice) with klayout.db, and
``make layout`` writes build/gds/comparator.gds. The cell's area is
comparator.area_um2 = 6720.2 (signoff/comp.toml, run of commit 28f4200 given under Checks).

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
     - inp, cref, ref
     - inp and cref (the calibration switches' input) run on metal-3 verticals at the left edge
       beside the avss spine, three pitches apart, so that no latch or buffer node comes within
       0.1 fF of either. ref only reaches the pair's gates. cref also has a track in the channel
       over the pair, and ref's track there runs out to cref's vertical, so that the two ports,
       which the converter ties to one tap, are labelled side by side at the left edge.

cells/comparator.spice writes RLb as three series segments of l=30.5 and each degeneration
resistor as two of l=4.875, as drawn. The MOSFETs keep their schematic sizes, which the drawn
devices give once parallel ones are merged. Each trim unit is drawn as its own device, because
units merged into one wider channel would not scale with the unit (the narrow-width effect), so
the extracted netlist holds the 15 units of xmu0 to xmu3 one by one, each with its own mismatch.

Checks
------

The run of ``signoff run signoff/comp.toml -j 2`` on the layout of commit 28f4200, made while the trim
reference was not yet drawn, found no DRC error in the kit's KLayout deck or in Magic's full rules for either cell,
and netgen matched both layouts to their schematics. In the same run the planted fault
tests/faults/pair_gates_crossed.patch, which exchanges the gates of the two right-hand pair
fingers, was caught by lvs. The comparator is 51.1 by 131.5 um (comparator.area_um2 = 6720.2),
and the bias cell is 469.0 um2: the diode as two fingers of w=20, l=8, its gate resistor and a
p-tap ring on avss.

The extracted comparator holds 57 MOSFETs: the schematic's 50 once the copies of the trim sinks
are counted (39 instances, xmu1 to xmu3 being 2, 4 and 8 units), two more pair fingers, two pair
dummies, two trim dummies and the second half of the clock device. The budget of 48 was set for
trim units merged into wider channels, which the unit sinks no longer allow. The cell also holds
16 resistor segments (four of them dummies) and the two MIM capacitors.

Rows on the extracted layout
----------------------------

The same run simulated the comp bench on the extracted comparator and bias cell, with the trim
reference's schematic beside them, ten mismatch samples at each corner. The worst figure of each
row at each corner:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - offset_residual (mV)
     - decide_time (ns)
     - cal_conv_offset (mV)
     - cm_drift (mV)
     - trim_step (mV)
     - Raw offset (mV)
   * - tt
     - 0.63
     - 4.9
     - 0.026
     - 0.25
     - 1.089 to 1.176
     - -1.7 to +8.1, mean +5.1
   * - ss_cold
     - 0.52
     - 7.5
     - 0.050
     - 0.30
     - 1.087 to 1.184
     - -3.8 to +6.2, mean +3.3
   * - ff_hot
     - 0.78
     - 3.9
     - -0.050
     - 0.20
     - 1.116 to 1.197
     - +1.6 to +11.4, mean +7.9
   * - Limit
     - 1.2
     - 2.37
     - -0.2 to 0.2
     - 0.3
     - 0.968 to 1.37
     -

offset_residual, cal_conv_offset and trim_step are met at every sample. cm_drift is missed
at one sample, ss_cold sample 5, by 0.4 uV (0.3004 mV). decide_time is missed at all 30
samples, while the same bench on the schematic (``signoff sim signoff/comp.toml comp --corner
tt,ss_cold,ff_hot --schematic --samples 2`` at commit d21c054, 50 fF shunts) took 0.8 to 1.5 ns.
The wiring capacitance of the drawn latch is what slows it. la and lb carry about 27 fF each,
8 fF of it between the two, which regeneration sees twice. An earlier run of this layout with
the 50 fF shunts, against the schematics of d21c054, gave 7.8 ns for ss_cold sample 7. That
sample's deck, rerun in ngspice with the wiring capacitors on la, lb, x1, x2, lt and fire
removed from its netlist, took 2.0 ns, and with every wiring capacitor removed 1.3 ns.

In that run signoff failed every row of this configuration in any case, because the trim
reference had no layout yet and was simulated from its schematic. The rows have not been rerun
with the drawn trim reference.

The first drawing had pulled the raw offset about 13 mV negative through unequal latch wiring,
and the next one coupled the buffer outputs into inp. doc/failures/layout.rst gives both, with
their fixes. The converter still simulates the comparator's schematic (comparator_in_adc in
signoff/pending).
