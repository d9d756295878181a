Design review
=============

The plan was reviewed before any design work by reviewers who had the requirements and the plan
only. They worked cases by hand and reported faults they could show. The table keeps each failing
case, its severity, the fix carried by the design and the test or run that covers it. A later
review of the same plan found one more case, listed after the first eight.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A sign-only trim search stops up to one step short, so +2.49 mV raw with a 1.25 mV step
       leaves 1.24 mV, and neighbours can differ by two steps.
     - blocks offset_residual and dnl
     - Half-unit sink in every comparator, off while cal is high, on in conversion and steered by
       the sign bit (cells/comparator.spice). The residual lands within half a step.
     - comp bench runs the real cal_seq under d_cosim and measures the residual in conversion.
       The sequencer's own bench with offsets either side of each step boundary is not built yet
       (pending seq_bench).
   * - PMOS wells of the ladder switches on avdd couple each ripple edge into the taps
       (8 to 17 mV at ss_cold).
     - blocks ripple16
     - Wells of the ladder, precharge and comparator input switches on vrefh. The T/H switch well
       is on vrefh too.
     - ripple16 row; the adc bench prints ripple_tap_mv (t8) and ripple_vhold_mv.
   * - The trim step I_unit/gm spreads 1.41 times from ss_cold to ff_hot in weak inversion.
     - blocks trim_range or dnl
     - Preamplifier pair run in strong inversion (cells/comparator.spice), so the step stays
       inside 1.0 to 1.25 mV.
     - comp bench prints step_mv at every corner; trim_range_pos and trim_range_neg rows.
   * - The floating string settles with a 60 to 110 ns time constant, leaving 0.9 mV after a
       one-segment move at 1 MS/s.
     - erodes levels32, fails the 2 MS/s stretch
     - String precharged to vin while tracking, R_S near 5 kOhm with R_F above 200 R_S, and the
       32 levels ordered so that consecutive ones move by up to 750 mV.
     - ladder bench prints settle_200ns_mv and settle_440ns_mv; the adc bench uses that order.
   * - cal falling, or reset during calibration, while sel_en is high decodes random coarse
       latches and can select two segments at once.
     - erodes margin, breaks break-before-make
     - cal is retimed inside coarse_enc on the falling edge of sel_en, and every select line is
       gated by sel_en.
     - The adc bench asserts reset in the middle of the search while sel_en is high, lets the
       search restart and end, and prints overlap_ns, the longest time two select lines are
       high together. No run of it has finished yet, so no figure is recorded.
   * - When the string connects, the fine preamplifiers take charge from vhold; with 2.3 pF that
       is 1.3 to 1.9 mV a level.
     - blocks levels32 and model_agreement
     - 10 pF MIM hold capacitor with a 500 Ohm switch, and the string precharged to vin.
     - the adc bench prints vhold_disturb_mv; the model's vhold term is not built yet.
   * - About 3300 MOSFETs in the whole converter cost 4.3 GB and 24 minutes a run.
     - blocks CI
     - Static trim lines straight from the bridges; the model's agreement taken in the adc run;
       at most 2500 MOSFETs.
     - README records the MOSFET count, time and memory of the adc run.
   * - The error sum used 0.9 mV for the residual while the row allows 1.2 mV, and body effect
       moves a trimmed fine comparator's offset with common mode.
     - erodes levels32
     - Residual budgeted at 1.2 mV; the preamplifier pair has its body on its common source.
     - comp bench measures the residual at 0.75, 1.15 and 1.55 V common mode.
   * - DNL at a segment boundary (code 16) sees the trim step plus the connection charge and
       kickback that shift f1 but not t1: 1.25 + 0.5 mV is 0.56 LSB against 0.5 LSB, before
       common-mode drift.
     - blocks dnl
     - Not fixed yet. The model will carry connection charge, kickback, settling, loading and
       drift as terms that act on the fine thresholds only, and is to be run on schematic
       parameters before the comparator is drawn.
     - pending: model (dnl row).
