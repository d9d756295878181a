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

That merge was later undone. A merged channel is one wide device, and the narrow-width effect
then left the w=0.84 unit at 0.7 of the w=6.72 sink's current per um, so the step across the 7
to 8 carry was two units. Every unit (now w=1.45) is again its own channel, the schematic
writes the copies with m= and mult= so that each sink's mismatch is scaled by its copies, and
the drawn cell holds 57 MOSFETs.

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

Raw offset pulled by the latch's wiring
---------------------------------------

On the first extracted layout the comp bench found a raw offset of -12.8 mV on average at tt
(-9.2 at ss_cold, -18.0 at ff_hot), against +0.8 to +3.1 mV on the schematic with the same bench.
Samples past the trim range (word 15) then missed offset_residual, up to 11.7 mV at ff_hot. Three
runs of the tt deck without mismatch, all at ``klu trtol=2 xtrtol=2 bypass=1``, located it in the
wiring capacitance of the latch:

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

The channel wiring gave each net its track in name order and its metal-3 vertical wherever the
grid was free, so a net and its partner did not get mirror places. la coupled 1.06 fF to x1
while lb coupled 1.60 fF to x2, lt lay next to lb only, and the single clock device had lt on
one side and avss on the other, so x2 sat next to the falling lt and x1 did not.

The latch is now drawn mirrored about one axis in both of its rows, with the input switches
moved left of it. The clock device is split into two halves of w=0.5 with lt on the outside
(netgen merges them into the schematic's w=1). In the two latch channels each pair takes two
adjacent tracks between avss shields (outp/outn, ba/bb, la/lb, x1/x2, d1/d2), fire and lt share
the last group, and the pairs' metal-3 verticals stand at mirrored places with fire on the axis.
A first try that ordered the tracks as a mirror image about fire (outp ba la x1 d1 fire d2 x2 lb
bb outn) still read +7.8 mV on average over the ten tt samples of ``signoff sim signoff/comp.toml
comp --corner tt``, against -1.6 mV for the final drawing in the same command, because the
right-hand net of each pair sat higher in the channel and its stubs crossed more tracks. With the shields the
differences left are 0.2 fF on la against lb and 0.4 fF on x1 against x2, and the full run of
signoff/comp.toml reads a raw offset of -0.6, -0.6 and -0.4 mV on average at tt, ss_cold and
ff_hot (doc/comparator_layout.rst).

Drawn comparator in the converter: codes off by up to 8 LSB (open)
--------------------------------------------------------------------

With the mirrored latch, the drawn comparator and bias diode were put into all thirty positions
of the adc run (``[[cell]]`` layout keys in signoff/adc.toml, ``signoff sim signoff/adc.toml adc
-j 6``, 2026-12-23, six runs at once). Every run calibrated in 21.76 cycles, but the codes broke:

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Run
     - levels32, worst (LSB)
     - ripple16, worst (LSB)
     - Minutes
   * - tt, samples 1 and 2
     - 1, 3
     - 1, 7
     - 81.4, 81.7
   * - ss_cold, samples 1 and 2
     - 5, 3
     - 8, 4
     - 77.4, 78.6
   * - ff_hot, samples 1 and 2
     - 8, 8
     - 8, 8
     - 77.5, 77.8

At tt sample 1 the five wrong codes all read one low, and the raw file shows vhold 1.1 to 2.1 mV
below its level at the fine decision for every code under 128, against -1.0 to +0.1 mV for
the codes from 128 up. The level sits half an LSB (1.56 mV) from a threshold, so that is enough. The
extraction of that drawing had 1.0 fF from outp to inp and 0.2 fF from ba to inp, because the
inputs' metal-3 verticals ran up beside those of outp and ba. outp falls in every comparator
whose latch goes one way, so at a low code some fourteen coarse comparators pull vhold down
together by about 14 x 1.0 fF x 1.8 V / 10 pF, some 2.5 mV. This fits the pattern but was not
proven by a run without the coupling.

The inputs' verticals now run at the cell's left edge, beside the avss spine. The extracted
coupling from inp to any latch or buffer node is at most 0.06 fF (ba), and from ref at most
0.02 fF (outp). signoff/comp.toml passes with this drawing (CI run of d7ba111).

The same six runs with this drawing (``signoff sim`` of signoff/adc.toml with the two layout
keys added, 2026-12-23, six at once and nothing beside them) mended ff_hot but not ss_cold:

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Run
     - levels32, worst (LSB)
     - ripple16, worst (LSB)
     - Minutes
   * - tt, samples 1 and 2
     - no figure
     - no figure
     - past 85, stopped by the adc bench
   * - ss_cold, sample 1
     - 7
     - 8
     - 83.5
   * - ss_cold, sample 2
     - no figure
     - no figure
     - past 85, stopped by the adc bench
   * - ff_hot, samples 1 and 2
     - 1, 1
     - 2, 1
     - 84.7, 82.7

At ss_cold sample 1 the wrong codes are off in both directions, several by 7 or 8 LSB (119 read
as 112, 247 as 240, 136 as 143), which is the fine MSB. That points at fine decisions that are
not complete when the fine encoder takes them, at the slowest corner, rather than at vhold. The
extracted latch carries 23 fF of wiring on la and on lb, 6.8 fF of it between the two, and
10.5 to 10.9 fF on x1 and x2, several times the devices' own capacitance, so its regeneration
is slower than the schematic's. Neither the comp bench, which reads offsets only, nor a run has
measured the decision time yet. signoff/adc.toml keeps the schematic comparator and
comparator_in_adc stands in signoff/pending.

The same runs showed the cost of the extraction. On an 8 us cut of the tt deck, run beside the
six adc runs, the drawn comparators made an iteration 42% dearer at the same points and
iterations: 428 s against 301 s. Grounding every coupling capacitor of the extraction gave
406 s, and dropping the four dummy MOSFETs and four dummy resistors 442 s, so neither the coupling capacitors nor the dummies
carry the cost. Where it goes was not found.

Latch too slow once extracted
-----------------------------

The redraw for the trim reference read decide_time 3.9 to 7.5 ns at ss_cold on the extracted
cell, against 0.8 to 1.5 ns on the schematic and the 2.37 ns row. In the mirrored channels the
latch tracks sat above about 17 unrelated tracks, so the stubs of la, lb, x1 and x2 rose about
15 um side by side at 0.5 um pitch, and the cross-coupling crossed the centre of the NMOS row:
la and lb carried 27 fF each, 8 fF of it between them. The cross-coupled pairs now meet at the
axis in both rows, the latch groups take the lowest tracks, other verticals keep 1.6 um from la
and lb, and the clock device and the cross-coupled devices are wider (w=4 and w=2). la and lb
carry 13 fF, and the decision takes 2.19 ns at tt, 1.68 ns at ff_hot and 3.45 to 3.62 ns at
ss_cold (signoff/comp.toml, commit 259a923), still over the row there. With the wiring on ba,
bb, outp and outn deleted from the extracted netlist, ss_cold sample 1 took 2.06 ns instead of
3.54 ns, so the minimum output buffers are now the largest cost. Moving the buffer tracks apart
gave 3.16 to 3.32 ns on three samples and was not adopted. Listed as comp:spec:decide_time.
