Comparator layout failures
==========================

Trim units over the MOSFET budget
---------------------------------

The first plan drew every trim unit (w=0.84, l=20) as its own gate: 15 units, the half unit and
two dummies, 18 devices for the five sinks. Magic writes one device for each separate gate
region and ext2spice does not merge parallel devices (its merge setting is none, also after
``ext2spice lvs``), so the cell would have held 51 MOSFETs before the pair's fingers, against 48.
Writing the sinks with m= would not help either: Magic cannot write it, and the kit's models
scale mismatch by the subcircuit's mult, not by m, so m copies share one draw at the sigma of
a single unit. The units of a sink that sit side by side now form one continuous channel, which
Magic extracts as one device with the summed width, and whose mismatch the model scales by its
whole area. u1, u2 and u3 are each split in two halves about the array's centre. The cell holds
47 MOSFETs.

Rails not reaching the avss spine
---------------------------------

The first extraction found every NMOS body and source on an untied substrate. The rails carry a
via 1 and a via 2 side by side at the spine, and their two metal-2 pads stood 0.055 um apart.
A metal-2 bridge now joins them, at the avss and the avdd spine.

DRC of the first drawing
------------------------

The first drawing had 14 kinds of violation, all in contacts and implants:

- Cut arrays were placed from unsnapped centres, so some licons and mcons came out 0.165 or
  0.175 um wide and overlapped (licon.2, licon.3, ct.1_b, ct.2). Each array's corner is now
  snapped to the 5 nm grid before the cuts are stepped off.
- Source and drain li and metal 1 ended flush with their cuts (li.5, li.6, m1.5). They now
  reach 0.08 um (li) and 0.06 um (metal 1) past the outermost cut.
- Each pair finger had its own nsdm, 0.26 um from the next (nsdm.1). One nsdm and one lvtn now
  cover all six fingers.
- The sides of the tap rings overlapped at the corners with their licons (licon.2). The licons
  now keep 0.6 um from each corner.
- A via 1 and a via 2 on the same track left a 0.11 um notch in metal 2 between their pads
  (m2.2). The tracks are now as wide as a via-2 pad, 0.37 um.

Raw offset pulled by the latch's wiring (open)
----------------------------------------------

On the extracted layout the comp bench found a raw offset of -12.8 mV on average at tt (-9.2 at
ss_cold, -18.0 at ff_hot), against +0.8 to +3.1 mV on the schematic with the same bench. Samples
past the trim range (word 15) then miss offset_residual, up to 11.7 mV at ff_hot. Three runs of
the tt deck without mismatch, all at ``klu trtol=2 xtrtol=2 bypass=1`` like the runs above,
located it in the wiring capacitance of the latch:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Extracted netlist at tt, no mismatch
     - Raw offset (mV)
   * - as extracted
     - -11.15
   * - without any wiring capacitor
     - -0.10
   * - without the wiring capacitors on la, lb, x1, x2, lt, ba, bb and fire
     - +0.35

The routing gives the two halves of the latch unequal coupling: la to x1 1.06 fF against lb to
x2 1.60 fF, lb 0.4 fF more to ground than la, and lb, x2 and fire crossing each other more than
their partners. The cause is the channel wiring, which gives each net its track in name order
and its metal-3 vertical wherever the grid is free, so a net and its partner do not get mirror
places. This is not fixed yet. The fix is to route la/lb, x1/x2 and ba/bb as mirrored pairs
(tracks side by side, verticals placed about the latch's centre line) and to keep fire off
both or equally near both, then to run the comp bench again. The setting has since dropped
bypass=1, so that run will also show how much of the pull the setting carried.
