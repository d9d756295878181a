Trim reference layout
=====================

layout/trimref.py draws the trim reference (cells/trimref.spice) with klayout.db, and
``make layout`` writes build/gds/trimref.gds. The cell is 91 by 42 um (trimref.area_um2 = 3821
in signoff/comp.toml).

Floorplan
---------

The reference resistor lies along the bottom of the cell as three horizontal stripes, and three
rows of transistors stand above it: the NMOS on a p-tap rail on avss, the two lvt PMOS each in
an n-well of its own, and the avdd mirror in one n-well. Every row has a tap rail below it,
which the sources on the rail's net reach on metal 1, and a channel above it, where metal-1
stubs from the other terminals and from the gate contacts meet one metal-2 track a net. The
five nets that join more than one channel (x, a, g, b and ntrim) run on metal-3 verticals at
the right edge. x also reaches the resistor's lower end there. Every port is labelled on
metal 2: vrefh on the resistor's upper end, avss on the NMOS rail, and vrefl, avdd and ntrim
on their tracks.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Group
     - Devices
     - Arrangement
   * - Reference resistor
     - xrt (res_high_po_0p35, l=240)
     - Three stripes of l=80 in series, joined on metal 1 at alternate ends. netgen merges
       the series segments, so the schematic keeps one device of l=240.
   * - Fold
     - xma, xm1, xmb (nfet_01v8_lvt, l=8)
     - Fingers of w=10: two for xma and xmb, each with its drain between two sources, and one
       for xm1.
   * - Start-up
     - xms (nfet_01v8, w=0.42, l=4)
     - One finger beside xmb.
   * - Gate-line diode
     - xmd (nfet_01v8, w=2.5, l=0.5, m=4)
     - Four gates on one diffusion, sources on the outside, so each finger keeps its own
       channel of w=2.5 and the narrow-width effect of the schematic.
   * - Level shift
     - xp2 (w=100), xp1 (w=50) (pfet_01v8_lvt, l=2)
     - Fingers of w=10, ten for xp2 and five for xp1. xp2 sits in an n-well on x and xp1 in
       one on vrefl, each with its n-tap rail tied to its source.
   * - Mirror
     - xpd (w=16), xpm (w=60) (pfet_01v8, l=4)
     - One diffusion of nineteen fingers of w=4 under one gate bar on b: xpd's four, then
       xpm's fifteen. The n-well and its tap rail are on avdd.

Checks
------

``signoff run signoff/comp.toml --only drc,lvs`` on commit dd336e1 found no DRC error for
trimref in the kit's KLayout deck or in Magic's rules, and netgen matched the layout to the
schematic (10 devices after merging, 5 ports). Antenna and density rules were not run. The
extracted wiring is 279 fF (``--only pex``).

The trimref bench, run with ``signoff sim signoff/comp.toml trimref --corner tt,ss_cold,ff_hot``
on the same commit, gave the following on the extracted netlist. The schematic column comes
from the same command with ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - settle_us, extracted
     - settle_us, schematic
     - unit_na, extracted
     - unit_na, schematic
     - x_err_mv, extracted
     - x_err_mv, schematic
   * - tt
     - 5.85
     - 5.92
     - 157.8
     - 155.3
     - 3.44
     - 3.69
   * - ss_cold
     - 6.40
     - 6.47
     - 160.8
     - 158.2
     - 8.84
     - 9.11
   * - ff_hot
     - 5.44
     - 5.51
     - 156.7
     - 154.2
     - -0.15
     - -0.04

trimref_startup (at most 10 us) is met at every corner. The unit current is 1.6% higher drawn
than in the schematic, from two effects that we separated at tt on copies of the schematic
bench deck run with ngspice. With the mirror as fingers of w=4 the unit reads 158.7 nA
(+2.2%), because the schematic's single devices of w=16 and w=60 fall in other model bins than
the drawn fingers and do not quite give the ratio of 3.75. With the resistor as three
segments the reference current reads 3.295 uA against 3.321 uA (-0.8%), because every segment
adds its own contact resistance, and the unit 154.4 nA. The trim step scales with the unit
current, so it moves up by about 1.6% too. The converter's configurations (signoff/adc.toml and
signoff/frontend.toml) still simulate the trim reference's schematic.
