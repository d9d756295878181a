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
       The seq bench (benches/cal_seq_tb.sv) checks every word for offsets 0.1 step either side
       of each step boundary, beyond the trim range and with one sample of three inverted.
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
     - ``make rearm`` asserts reset again in the middle of the search while sel_en is high,
       lets the search restart and end, converts four levels and prints overlap_ns, the longest
       time two select lines are high together. At tt, samples 1 and 2 (schematic, xtrtol 2) it
       was 0 ns, and calibration ended 21.8 cycles after the second release. Every locked adc
       run prints overlap_ns over the end of calibration too.
   * - When the string connects, the fine preamplifiers take charge from vhold; with 2.3 pF that
       is 1.3 to 1.9 mV a level.
     - blocks levels32 and model_agreement
     - 10 pF MIM hold capacitor with a 500 Ohm switch, and the string precharged to vin.
     - the adc bench prints vhold_disturb_mv; the model bench's front-end simulation measures
       the shift as connection_mv and the model applies it to the fine thresholds.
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
     - Not fixed. The model carries the connection charge, settling, string loading and drift
       as terms on the fine thresholds only. On schematic parameters it confirms the case: vhold
       moves by up to 1.6 mV between the two decisions at ff_hot, and the trim DAC has a 2.4 mV
       gap between words 7 and 8 (doc/failures/model.rst).
     - model bench, dnl and inl rows (0.94 to 1.07 and 0.78 to 1.00 LSB, pending)

Review of the shorter delay line
--------------------------------

The whole-converter run took 108 minutes, so clkgen's delay line was halved from 20 to 10
cells, which halves the time points after each clock edge (doc/simulation_cost.rst). The
whole-converter bench also starts from zero supplies now, and the 2 MS/s pass and the reset
during calibration left the locked run for make targets. One reviewer who had no part in the
change read the specification, the plan, the changed cells and the logic testbench, ran short
simulations of the blocks at the three corners in a folder of its own, and worked the rest by
hand. It reported six cases. Timing below is from benches/logic.sp at trtol 2 with the fixes in.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The coarse comparators fire 3.5 to 4.6 ns after trk falls, inside the preamplifier's 6 to
       9 ns pole. On a 97 kHz near-full-scale sine at its steepest slope the coarse decision
       lags the held value by 1.0 to 1.9 mV (0.6 to 1.4 mV with 20 cells). At ss_cold a level
       1.0 mV above t8 on a rising slope read as 127 instead of 128.
     - erodes margin (0.15 dB of SNDR in the reviewer's model)
     - Kept. DC levels are not affected. The model reads the coarse comparators' input one
       preamplifier time constant early on the sine (6.1 to 9.5 ns over the corners).
     - model bench, sndr row
   * - Coarse delay, register clock, sel_en fall and track start all left the plan's windows
       (5 to 30, 5 to 20 and 10 to 40 ns).
     - none for a row
     - Windows revised: fire_c 4.0 to 5.4 ns after the falling edge, reg_clk 4.9 to 6.9 ns,
       sel_en falls 6.0 to 8.2 ns, trk rises 6.9 to 9.7 ns after the rising edge.
     - logic bench figures at every corner
   * - Only 1.7 to 2.3 ns from the coarse code to sel_en, and 2.0 to 2.7 ns from the fine code
       to reg_clk, with stand-in comparators that decide faster than the real ones at ss_cold
       (1.2 to 1.6 ns). A coarse input within a fraction of a uV of a tap could still be moving
       when sel_en rises, in about 5e-6 of conversions of a full-scale sine.
     - erodes margin (break-before-make of the segments)
     - sel_en now waits three more cells after late, and reg_clk rises when d4 falls on the
       second pass (1.4 line delays). sel_setup is 3.4, 3.3 and 2.6 ns and reg_setup 4.4, 4.7
       and 3.4 ns at tt, ss_cold and ff_hot.
     - logic bench sel_setup_ns and reg_setup_ns
   * - The ladder testbench read the coarse-tap kick 5 ns after pre falls, while the decision
       now comes 3.4 to 4.8 ns after it.
     - erodes margin (about 0.2 mV)
     - The bench takes the largest kick 3, 4 and 5 ns after pre falls (14.2 mV at ff_hot).
     - ladder bench coarse_kick_mv; pending ladder_coarse_kick
   * - The adc bench treated ngspice's note "Starting dynamic gmin stepping" as a failed
       operating point, and the unpowered operating point always takes gmin stepping.
     - blocked every adc row
     - The bench fails only on a failed stepping or a transient operating point.
     - tests/test_adcbench.py
   * - ``delete all`` after the first stop of the run also removed the later stops, so the cost
       of the ripple phase was counted with the levels.
     - none for a row
     - Each stop is set after the one before has fired.
     - tests/test_adcbench.py

The reviewer also found these to hold: the segment pfets are off before the precharge turns
on (sel_b at 1.45 to 1.62 V when pre_b crosses half supply), the pedestal seen by the coarse
comparators differs from the fine comparators' by 0.05 mV, vhold moves 0.01 mV from fire_c to
the end of hold, the fine decision ends by 2.4 ns, the cal retiming flip-flop takes cal well
before sel_en falls, every window gains about 7 ns at 2 MS/s, and the power-up sequence reaches
the first conversion with no code error or overlap.

Note that the logic testbench at ngspice's default trtol of 7 left two output flip-flops in
their old state at ss_cold with the new register clock. At trtol 2, the converter's own setting,
it gives no code error at any corner, so the testbench now runs at trtol 2.

Repairs after the first landing
-------------------------------

The review of the first landing listed eight repairs. What covers each of them now:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Repair
     - Covered by
   * - 1. Whole-converter run within 30 minutes while six run at once
     - Met by the CI run of commit 8f57729 (25.5 to 28.0 minutes a run) at a setting with
       bypass=1. Bypass was then found to freeze slow settling (below), and without it a run
       is longer than 30 minutes. Listed as adc_run_time. doc/simulation_cost.rst.
   * - 2. One simulator setting for every bench, proven on the converter
     - ``[spice] options = "trtol=2 xtrtol=2"`` in signoff/adc.toml and signoff/comp.toml; the
       adc bench adds the KLU solver and a 50 ns tmax. ``make setting-check`` at tt: 5 and 5 of
       the 30 words one step off a trtol 1, reltol 1e-4 run, none by two. The comp bench fires
       its comparator from clkgen's buffer and fire driver cells (listed as comp_fire_path).
   * - 3. Every corner and sample starts
     - Power-up from zero supplies; the adc bench fails on a failed stepping or a transient
       operating point (tests/test_adcbench.py).
   * - 4. ``make sim`` prints the logs of both samples
     - Makefile, tried on a fresh clone.
   * - 5. Ripple starts after the last ripple-free decision, power window before it
     - tests/test_plan.py.
   * - 6. Ripple margin
     - Not met. Attempt 1 (upper load resistors on vrefh) is recorded below and was rejected.
       Listed as ripple_margin.
   * - 7. Coarse-tap kick and fine-tap settling
     - In the CI run of 8f57729 codes 17 and 238 took the right segment in every run at
       ss_cold and ff_hot (a wrong coarse decision reads 223 or 240), and levels32 was within
       1 LSB. The circuit is not mended. Listed as ladder_coarse_kick and ladder_settling.
   * - 8. MOSFET budget of the drawn comparator
     - 48 MOSFETs in the extracted comparator against a budget of 48, with the clock device
       drawn in two halves (doc/comparator_layout.rst). The redraw with one trim unit copied
       fifteen times (plus the series half unit) has 57, against the review's estimate of
       about 55. signoff/comp.toml passes on it. In the
       adc run the first mirrored drawing misconverted by up to 8 LSB and made an iteration
       about 40% dearer, and the drawing with the inputs moved still missed levels32 at ss_cold
       (doc/failures/layout.rst), so the adc run still uses the schematic.
       Listed as comparator_in_adc.

The shared setting first held bypass=1 as well. On the block benches it moved the ladder's
fine-tap settling at 440 ns from 0.46 to 1.66 mV at tt and the comp bench's residual at
ff_hot sample 1 from 0.52 to 1.62 mV, against trtol 1 and reltol 1e-5 references, so bypass
was dropped everywhere. KLU made the comp bench stop with "timestep too small" at the first
level change, so only the adc bench uses it. It changes no tolerance.

Upper load resistors on vrefh (rejected)
----------------------------------------

To give ripple16 margin, the upper load resistors (xrla1, xrla2) of every comparator were fed
from vrefh instead of avdd. A cut of the fine path showed the load resistors carry about 90 %
of the disturbance on the fine taps. One reviewer, who had no part in the change, checked it
before any adoption. Whole-converter runs of the change (tt and ff_hot, sample 1, schematic,
with bypass) read no ripple shift at all, but code 255 read 254 at tt and 253 at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Finding
     - Number
     - Severity
   * - The pair leaves saturation at the top of the range at ff_hot, since its drains no
       longer follow avdd.
     - gain 2.17 against 2.71 at 1.55 V; gm/gds 11.5 against 85
     - blocks levels32 and the saturation requirement
   * - Offset drift over common mode at ff_hot grows with the trim word.
     - +1.0 and -1.85 mV over 0.75 to 1.55 V; residual 1.53 and 1.62 mV
     - blocks offset_residual
   * - On t15 at ff with high res the +15 word does not cross within 40 mV.
     - gain 0.99 at 1.50 V
     - blocks
   * - With vrefh up before avdd, tap1 forward-biases the sign pfet's well.
     - 648 to 804 uA from vrefh
     - blocks
   * - The reference carries 187 to 236 uA, set by the trim words, through any routing
       shared with the ladder top.
     - 0.94 to 1.18 mV at 5 Ohm, 1.2 to 1.5 LSB at 20 Ohm
     - erodes margin
   * - The comp bench with the change slowed to a crawl at ff_hot.
     - 0.37 us in 16 minutes
     - blocks CI

The change was not adopted. A second attempt would need the pair resized for the lower drain
level, the sign pfet's well on vrefh and a separate vrefh line for the loads.

Front end at the crossed corners
--------------------------------

Runs outside CI found the front end failing at ff, 1.71 V, 85 C: an input of 1.524 V read
code 245 instead of 247, with vhold 6.5 mV low, because the off lvt pfets on both string ends
leaked from vin through its 1 kOhm source during precharge. At ss, 1.71 V, -20 C the ladder
switches reached 1.08 % and 1.27 % of R_S. Finding 16 of the plan's review adds that both string
ends sit on vin, so the leakage budget is 0.3 uA in all, and that resizing cannot meet it,
because off-leakage times on-resistance does not change with width. What each repair came to:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Repair
     - Result
   * - 1. Front end at ff, 1.71 V, 85 C
     - Fixed by the choice of device. The segment switches are native nfets
       (nfet_03v3_nvt) with regular-Vt pfets at L = 0.18 (cells/ladder.spice). With vin 10 mV
       above vrefh the string ends drew 10.1 uA there before and 0.009 uA after the change
       (commit e79b93f). At commit 0c40203 they draw at most 0.043 uA at 10 mV beyond either
       reference, from the ladder bench's precharge windows. The whole converter there read
       its 32 levels within 1 LSB (doc/failures/ladder.rst, doc/crossings.rst).
   * - 2. T/H bench with its real loads
     - Fixed. benches/th.sp carries the ladder on vin and the thirty comparators on vhold and
       prints track_err_mv from 0.74 to 1.56 V. Rows th_track (the three corners, in
       signoff/adc.toml) and th_track_crossed (ff, 1.71 V, 85 C, in signoff/frontend.toml). The
       ladder bench prints leak_ua at 10 mV beyond both references and coarse_kick_mv, with the
       rows ladder_leak and ladder_kick_crossed at ff, 1.71 V, 85 C and ladder_kick at the
       three corners.
   * - 3. Ladder switches at ss, 1.71 V, -20 C
     - Fixed by the same change: 0.74 % with typical passives and 0.86 % with low ones, row
       ladder_switch_crossed in signoff/frontend.toml. The fine taps' settling at 440 ns is
       printed beside it and is listed where it misses (ladder_settling).
   * - 4. Levels off the code centres and beyond the references
     - ``make spread``: 32 levels drawn once with a fixed seed (tests/cases/spread_levels.txt),
       two in each segment, plus 10 mV beyond each reference, each code against
       floor((v - vrefl) / LSB) clamped to 0 and 255. Runs at tt and at ff, 1.71 V, 85 C in
       doc/crossings.rst.
   * - 5. The whole converter at ff, 1.71 V, 85 C
     - The locked run there, recorded in doc/crossings.rst.
   * - Finding 16
     - The error is budgeted at vhold (track_err_mv at most 0.3 mV) and met by a device that is
       off by 0.7 V with its gate at 0, not by resizing. Covered by the T/H bench with its real
       loads from vrefl - 10 mV to vrefh + 10 mV, the ladder bench's leak_ua, and the whole
       converter at that corner.

Review of the native-nfet ladder switches
-----------------------------------------

The change of switch device (commit e79b93f) was reviewed by one reviewer who had no part in
it. The reviewer read the specification, the plan and its review, the old and new ladder, the
T/H, ladder and logic benches and the measured figures, worked the cases from the kit's models,
and ran DC decks and copies of the ladder bench of its own at the crossed corners (schematic).
Seven cases, with what the design now does about each:

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The native precharge nfet, its gate at 0, conducts from an input that falls below
       about 0.6 V during the hold: at vin = 0.40 V the fine taps moved by 62 mV at ff,
       1.71 V, 85 C.
     - none for a row; a shared input may move during the hold
     - Precharge nfets back to nfet_01v8_lvt (commit 0c40203). The pfet carries the precharge
       from about 1.0 V up.
     - ladder bench settling and leak_ua. No bench moves the input during the hold. In a DC
       deck the lvt nfet with gate and input at 0 draws 3 to 18 nA at ff and 85 C, which can move
       a tap by at most 0.3 mV through the ladder's 16 kOhm at mid scale (estimate).
   * - The leakage window sat at vrefh + 10 mV, where the new ladder leaks least. At
       vrefl - 10 mV the string ends draw 0.045 uA, and far below the range far more (16 uA at
       0.5 V, up to 0.3 mA at 0 V, drawn from the references).
     - none; the row watched the wrong end
     - The ladder bench reads both ends and prints the larger. The datasheet states what an
       input below the range draws.
     - ladder_leak row
   * - Break-before-make was judged at half of dvdd, but a native switch conducts until its
       gate is near 0.4 V, and the logic bench's gate loads were still the old ladder's. With
       the new loads the margin read -0.5 to -0.7 ns.
     - erodes break-before-make
     - Select drivers in coarse_enc resized for the new gate loads (nor2_2 on the native
       gates, inv_4 on the wide pfet gates near vrefh, a smaller pre_b buffer). The logic
       bench counts sel as on from 0.2 dvdd and sel_b and pre_b from 0.7 dvdd, the levels at
       which the switches pass 10 kOhm at ff and 85 C.
     - logic bench bbm_margin_ns and bbm_ns at every corner (doc/crossings.rst)
   * - 15 of the 32 switches were single native nfets, where the specification asks for
       transmission gates.
     - deviation from the specification
     - A one-finger pfet at L = 0.18 joins every native nfet below 1.15 V.
     - ladder bench leak_ua
   * - With the string precharged to the top of each segment, the fine taps settle to
       0.36 mV at 440 ns at ff, 1.89 V, 85 C with high passives.
     - erodes the 0.31 mV line at one crossing
     - Not fixed. Listed as ladder_settling.
     - ladder bench at the crossings
   * - The 2 MS/s window got worse: settle_200ns_mv rose at tt from 3.4 to 6.0 mV, because
       the smaller precharge no longer returns the charge a segment switch takes.
     - stretch only
     - Not fixed. Listed as ladder_settling; the 2 MS/s pass is ``make fast``.
     - ladder bench settle_200ns_mv
   * - The ladder is not drawn. The native nfets need hvi and the native implant, and no
       diff or poly may straddle hvi, so each switch on t8..t16 becomes a thick-oxide island
       and a pfet island.
     - none yet
     - Gate area falls from 2816 to 1779 um2, so area should not block.
     - Magic DRC and netgen LVS once the ladder is drawn

Review of the comparator for margin
-----------------------------------

The comparator was changed for four reasons: the search saw another offset than conversion
did, the offset moved with the input common mode, the trim step spread 1.41 times over the
corners, and nothing measured when a decision was done. The changes are a calibration input
of its own (cref), half the degeneration for a gain near 4, the tail and bias diode at l=8,
trim sinks as copies of one w=1.45 unit, 100 fF kickback shunts, and a trim reference block
(cells/trimref.spice) that sets the sinks' gate line from vrefh - vrefl across res_high_po.
One reviewer who had no part in the change read the cells, the comp and trim reference
benches, the rows and the designer's runs at commit d21c054, and ran the comp bench and
decks of their own. Eleven cases, with what the design now does about each:

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The drawn comparator and bias diode no longer matched their schematics (cref, tail,
       sinks), so LVS failed and no row of signoff/comp.toml ran on the extracted cell.
     - fails CI
     - Comparator redrawn, bias diode drawn at w=40, l=8.
     - signoff/comp.toml DRC and LVS
   * - With the diode of the trim reference at l=2, ss_cold sample 4 read 14.42 mV of
       positive trim range (step 0.984 mV), and ff_hot sample 10 a step of 1.358 mV, so the
       window had no room for the 0.53 mV (one sigma) between the two halves of the range.
     - blocks trim_range_pos
     - Diode at l=0.5 in four fingers, so the step holds within 2% from ss_cold to ff_hot
       (doc/failures/comparator.rst).
     - trim_step, trim_range_pos and trim_range_neg rows; comp bench at the crossings
   * - The bench's ref had 1.2 kOhm behind it, but the mid coarse tap has 16 kOhm and a fine
       tap about 200 kOhm. With 16 kOhm, ff_hot read 0.25 mV more offset in conversion than in
       calibration.
     - blocks cal_conv_offset
     - Bench ref on 16 kOhm. 100 fF kickback shunts (were 50 fF). A 200 fF capacitor on ref
       was tried and removed, because it held the fine taps 31 mV off at 440 ns.
     - cal_conv_offset row
   * - 20 fF of wiring on each latch node moved the decision at ss_cold sample 1 from 1.5 to
       2.4 ns, over the 2.37 ns row, and the bench read the time in steps of 0.1 ns.
     - blocks decide_time on the extracted cell
     - The bench measures the interval with one trig/targ measurement. The row runs on the
       extracted cell, where it read 3.9 to 7.5 ns at ss_cold. The latch was resized (clock
       device w=4, cross-coupled devices w=2) and rewired, which halved the wiring on la and
       lb; ss_cold still reads 3.45 to 3.62 ns.
     - decide_time row, extracted
   * - Switching bit 3 of all thirty words at once kicks the shared gate line by 46 mV; the
       unit current is 2.2% high 2 us later, which can leave a word at 7 instead of 8.
     - erodes offset_residual, rare (an offset 4.4 sigma out)
     - The reference now runs on 3.75 times the current, which lowers the line's
       impedance. Not measured again.
     - listed as ntrim_kick
   * - The start-up bench held the sinks in saturation, but at power-up every word is 0 and
       the sinks sit with their drains at 0 V, which slowed the start-up from 6.9 to 8.4 us.
     - lighter load than in use
     - Bench with the drains at 0 V.
     - trimref_startup row
   * - The node held at vrefl sits 9 to 11 mV above it at ss, against the 10 mV in the cell's
       comment, which lowers the unit by 1.3%.
     - none
     - Comment corrected. The step at ss_cold includes it.
     - trim_step row
   * - The bench's unit current was read from a wide device and overstated a w=1.45 unit by
       29%.
     - none
     - The bench reads one real unit.
     - trimref bench unit_na
   * - The bench holds its input 500 ns before each decision, but in the converter fire_c
       comes 5 to 30 ns after the hold, when 44% of the hold step is still in the
       preamplifier at ff (time constant 6.1 ns, now about twice that with the larger
       shunts).
     - erodes codes near a coarse tap
     - Not changed. Codes 17 and 238 (1.5 LSB from a coarse tap) are in levels32.
     - levels32; listed as coarse_preamp_settling
   * - The tail has 0.17 V at 0.75 V common mode at ss_cold against a vdsat of 0.10 V, and
       its current still moves 3 to 5% over the common-mode range.
     - thin margin on cm_drift
     - Not changed.
     - cm_drift row
   * - The crossed corners' reasons in signoff/frontend.toml still said they were the
       worst corners for the step.
     - none
     - Reasons rewritten.
     - signoff/frontend.toml

The reviewer also found sound, with runs: the trim reference starts from every ramp order
tried and from forced zero-current states; a 50 mVpp ripple on avdd moves the unit current
by at most 0.23%; the m= and mult= copies give weights of exactly 2, 4 and 8 with a mismatch
draw each scaled by the copies; the half unit is 0.46 to 0.48 of a unit; a 200 kOhm ref
does not change the decision time.

Repairs for margin
------------------

The review of the comparator's margin (decision time, the offset the search sees, a trim
step that holds over the crossings, and a CI on two cores) listed five repairs, and
findings 14, 15 and 17 of the plan's review carry them. What covers each now:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Repair or finding
     - Covered by
   * - 1. Decision time
     - The comp bench prints decide_ns (fire at half dvdd to outputs 0.8 dvdd apart, 0.78 mV
       either side of the trip point, one trig/targ interval) and preamp_gain at every
       corner; the logic bench prints coarse_capture_ns and fine_capture_ns (4.75 and 5.95 ns
       at ss_cold, commit 9365ae7). Row decide_time in signoff/comp.toml, at most 2.37 ns.
       Met on the schematic (at most 1.50 ns at ss_cold, run s10e of commit d524f06). On the
       extracted cell, after the latch was resized and rewired (doc/failures/layout.rst), met
       at tt (2.19 ns) and ff_hot (1.68 ns) but not at ss_cold (3.45 to 3.62 ns). Still open
       with three recorded attempts, listed as comp:spec:decide_time.
   * - 2. The offset the search sees (finding 14)
     - The comp bench prints offset_cal_mv and offset_conv_mv at word 0 and 1.15 V,
       cal_conv_mv with the half unit's shift taken out, and cm_drift_mv. Rows
       cal_conv_offset (within 0.2 mV) and cm_drift (at most 0.3 mV) in signoff/comp.toml.
       Fixed by the bench at the converter's 1 MHz, the tail at l=8 and 100 fF kickback
       shunts, with ref on a 16 kOhm tap: on the schematic at most 0.10 mV and 0.30 mV
       (run s10e); on the extracted cell after the latch redraw at most 0.076 mV and 0.20 mV.
       offset_residual is met on the schematic at every corner (at most 0.68 mV, run s10e),
       and at tt also at a tight reference (trtol=1 xtrtol=1 reltol=1e-4, samples 1 to 10:
       at most 0.68 mV, cal_conv_mv within 0.075 mV, cm_drift_mv at most 0.10 mV, before the
       latch resize). That reference run at ss_cold and ff_hot, and ``make setting-check`` of
       the converter's calibration, were not run for this change. CI's figures are in the
       README.
   * - 3. A trim step that holds over the crossings (finding 15)
     - cells/trimref.spice sets the sinks' gate line from vrefh - vrefl across res_high_po,
       and a short diode on it cancels the rise of 1/gm with temperature. Step 1.09 to 1.23
       mV over 30 samples at the three corners (run s10e) and 1.05 to 1.21 mV at the
       crossings (nominal, doc/crossings.rst). Rows trim_step in signoff/comp.toml, and
       trim_range_pos_crossed, trim_range_neg_crossed (ss_cold_rc_low) and
       trim_step_crossed (ff_hot_rc_high) in signoff/frontend.toml, which CI runs. The
       block's start-up is row trimref_startup (at most 10 us; 5.4 to 6.5 us).
   * - 4. A CI that lands on two cores (finding 17)
     - Not met. One more attempt, the fine encoder and output register under d_cosim with
       the latches kept at transistor level, was measured on a cut and a locked run and not
       adopted (doc/simulation_cost.rst). The comp bench at 1 MHz made each comp run about
       2.5 times longer. The CI's real and CPU time are in the README; listed as
       adc_run_time.
   * - 5. The drawn cell in all thirty positions
     - Not done: the redrawn cell is signed off for DRC and LVS in signoff/comp.toml, but it
       misses decide_time there, and signoff/adc.toml still simulates the schematic.
       Listed as comparator_in_adc.


Review of the T/H switch
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss, 1.71 V, -20 C the switch's on-resistance peaked at 1.9 kOhm near 0.9 V, so a
       97 kHz sine lost 0.84 mV rms to the moving lag and the model's SNDR fell to 45.4 dB.
     - blocks sndr
     - Wider switch, nfet body on vrefl (doc/failures/track_hold.rst).
     - th_distortion row; the model's delay term

The switch was widened and its nfet moved into an isolated p-well on vrefl, which gives the
T/H the port vrefl. One reviewer who had no part in the change read the specification, the
plan, the old and new cell, clkgen, coarse_enc, the ladder and the th and th_sine benches, and
ran copies of the th bench and decks of its own at the three corners and at ff, 1.71 V, 85 C
with typical and low passives (schematic, with the dummies at 0.5 and 0.6 of the switch). It
did not run the th_sine, ripple or adc benches. Four cases, with what the design now does
about each:

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - An input that steps from 0.74 to 1.56 V 5 ns into the hold at ff, 1.71 V, 85 C moves
       vhold by 4.2 mV before the fine decision (2.2 mV with the old switch), through the off
       pfet, whose gate stands only 0.15 V above the input. At 1.89 V it is 0.05 mV.
     - serious for a multiplexed input; no row moves the input during the hold
     - None. A longer pfet cuts the leakage (w=18, l=0.4: 32 nA against 92 nA at that corner,
       DC deck) but raised the level-dependent pedestal at ff, 1.71 V, 85 C with low passives
       to 0.36 mV and the distortion at ss_cold to 0.31 mV in scratch runs. The datasheet asks for the input to change only
       while tracking. Listed as th_hold_step.
     - review deck (build/review, not committed); no bench
   * - The level-dependent pedestal at ff, 1.71 V, 85 C with low passives read 0.315 mV, over
       the plan's 0.3 mV.
     - minor
     - Dummies at 0.55 of the nfet and 0.62 of the pfet: 0.245 mV there, at most 0.200 mV at
       the three corners.
     - th bench pedestal_dep_mv (printed, no row)
   * - The th bench reads the pedestal from 0.75 to 1.55 V only. At ff_hot over 0.74 to
       1.56 V it read 0.300 mV with the first dummies.
     - minor
     - Dummies as above. The bench's levels stay.
     - th bench
   * - With vin held at 0 V through 1 kOhm the p-well junction draws 68 uA from vrefl at
       ff_hot, where the old switch drew nothing. The vertical npn into the deep n-well is
       not in the kit's model.
     - minor; outside the input range
     - None. The datasheet states what an input below the range draws.
     - review deck

The reviewer also found these to hold with the new switch: settling 200 ns after a full-scale
step 0.10 mV at ss_cold, tracking error at most 0.061 mV over five corners, fixed pedestal
-0.22 mV at worst, droop with the input still at most 0.0006 mV, feedthrough of a 0.82 V step
in the hold 0.0008 mV at ss_cold (by capacitance), trk and trk_b edges of 0.12 and 0.32 ns with
trk_b 0.28 ns late at ss_cold, and switching kicks that take vin to 0.689 V at worst, 61 mV
below vrefl for a few ns, which adds 38 uV on vrefl.
