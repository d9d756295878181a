Simulation cost of the whole-converter run
==========================================

The whole-converter run is the longest check of the project, so every change to the circuit or
to the simulator settings is timed on it. Its cost is the number of accepted time points, times
the Newton iterations a point, times the time an iteration takes. About two thirds of an
iteration is device evaluation, so the iteration time follows the MOSFET count of the deck.

Where the points go
-------------------

ngspice takes steps near 50 ps while kit cells switch and doubles its step in quiet stretches,
up to the tmax of the ``tran`` line. In the converter nearly every point lies in the first 10 to
20 ns after a clock edge, where the delay line runs twice, the latches fire and the select logic
settles. The quiet 480 ns of each half period take 10 to 20 points at a 50 ns tmax. The ripple
phase costs more, because every ripple edge is a breakpoint of its source and restarts the step.

Phases of the locked run
------------------------

The locked run (``dowel.plan``, kind main) powers up, calibrates, converts the 32 levels and
then the first 16 again under ripple, 76.7 us in all. The adc bench stops the transient at each
phase boundary and prints what each phase cost. At tt, sample 1, four runs sharing 8 cores:

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Points
     - Iterations
     - Minutes
   * - power-up, reset and calibration
     - 28
     - 12997
     - 93533
     - 11.5
   * - 32 levels
     - 32
     - 15571
     - 107721
     - 13.2
   * - 16 levels under ripple
     - 16.7
     - 16354
     - 80600
     - 9.2
   * - whole run
     - 76.7
     - 44922
     - 281854
     - 34.0

The first landing's run took 102,798 points and 108 minutes for its 99.5 us. The 2 MS/s pass
(``make fast``) and the reset in the middle of the search (``make rearm``) now have runs of
their own, 44.6 us and 37.7 us long.

Settings
--------

Every bench runs at ``klu trtol=2 xtrtol=2``, given once in ``[spice] options`` of
signoff/adc.toml and signoff/comp.toml, and the adc bench adds a tmax of 50 ns. ngspice lowers
trtol to 1 for XSPICE devices unless xtrtol is given, so trtol=2 is the setting of the decks
without XSPICE (ladder, T/H, logic) and xtrtol=2 that of the decks with the sequencer (comp,
adc).

``bypass=1`` was dropped again once the block benches ran on the shared setting. It skips a
device whose terminal voltages moved less than reltol times the voltage, about 1.5 mV on a tap,
so a slowly settling node freezes early. The ladder bench at tt, sample 1, against a tight
reference:

.. list-table::
   :header-rows: 1

   * - Ladder bench setting
     - settle_440ns_mv
     - coarse_kick_mv
   * - trtol 1, reltol 1e-5, no bypass (reference)
     - 0.455
     - 0.157
   * - ngspice defaults
     - 0.460
     - 0.169
   * - klu trtol=2, no bypass
     - 0.457
     - 0.159
   * - trtol=2 bypass=1, no klu
     - 1.64
     - 0.62
   * - klu trtol=2 bypass=1
     - 1.66
     - 0.83

The calibration check passed with bypass because the fine string sits still on segment 8
during the search, but in conversion the taps settle after every segment change, so bypass is
not used anywhere. A setting counts only once the converter's
own calibration gives the same 30 trim words as a reference run at xtrtol 1 and reltol 1e-4,
each word within one step (``make setting-check``, script dowel/settingcheck.py). A word next to
a step boundary may land either side at the same residual, while two steps is a wrong decision.

.. list-table:: Calibration-only runs at tt (28 us, power-up, reset and calibration), 10-cell
   delay line, four runs sharing 8 cores
   :header-rows: 1

   * - Setting
     - Sample 1 words off
     - Sample 2 words off
     - Points
     - Iterations
     - Minutes
   * - xtrtol 1, reltol 1e-4 (reference)
     - 0
     - 0
     - 50869
     - 278460
     - 35.2
   * - xtrtol 2, bypass, tmax 50 ns
     - 5, by one step
     - 4, by one step
     - 12118
     - 86941
     - 7.8
   * - xtrtol 7, bypass, tmax 50 ns
     - 7, up to two steps
     - 12, up to two steps
     - 4604
     - 43813
     - 3.6

xtrtol 7 moved words by two steps, so it is not used. The check was run again on the final
clkgen (with the three extra select cells): the reference took 55085 points and 46 minutes a
sample, and the adc bench's setting left 2 and 4 of the 30 words one step off, none by two.

Changes tried on a cut of the deck
----------------------------------

The cut is the whole converter with fixed trim lines (all words zero, no XSPICE devices) for
6 us at tt, sample 1, with ``trtol=2`` standing in for xtrtol 2. Three to five runs shared the
8 cores, so the seconds compare only within a group started together.

.. list-table::
   :header-rows: 1

   * - Change
     - Accepted points
     - Iterations
     - Seconds
     - Codes
   * - 20-cell delay line, tmax 5 ns (as landed first)
     - 4913
     - 30429
     - 291
     - reference
   * - tmax 50 ns
     - 3994
     - 27878
     - 265
     - same
   * - bypass=1, supplies on at time zero
     - none
     - none
     - none
     - false operating point (0.19 A from avdd)
   * - power-up ramp, bypass=1, tmax 50 ns
     - 4125
     - 30037
     - 190
     - same
   * - RC delays in clkgen, fire after the delay
     - 1309
     - 10301
     - 80
     - wrong: steps of several ns through the decisions
   * - RC delays, chgtol 1e-17, trtol 7
     - 4197
     - 21956
     - 123
     - wrong
   * - RC delays, tmax 1 ns
     - 6956
     - 26862
     - 161
     - same
   * - RC delays, coarse fire at the clock edge, bypass
     - 1545
     - 12103
     - 52
     - wrong: a flip-flop changed state with its clock steady
   * - 10-cell delay line, bypass, tmax 50 ns
     - 2695
     - 19470
     - 99
     - same
   * - 10-cell delay line, tmax 50 ns, no bypass
     - 2693
     - 19738
     - 136
     - same
   * - 10-cell delay line, trtol 7, bypass
     - 1059
     - 10027
     - 49
     - same on the cut, but fails the calibration check above

Logic under d_cosim
-------------------

The fine latches, the fine encoder and the output register drive no analog block, so we ran
them as the kit cells' functional Verilog inside the sequencer's d_cosim instance, with each
net they took from the core loaded by its Liberty pin capacitance. That removed 416 MOSFETs
(17% of the deck). The run was slower: it had not finished after 35.6 minutes of one thread,
where the same deck at transistor level had finished in 26 minutes. We did not measure where
the time went. The 52 bridge inputs switch at every conversion, and each crossing is an event
the analog solver stops at, which is the likely cost.

The second try keeps the fine comparators' SR latches at transistor level (cells/fine_latch.spice)
and moves only the fine encoder and the output register into the d_cosim instance, as the kit
cells' functional Verilog in benches/cal_seq_cosim.sv. Each core net they read carries its Liberty
pin capacitance at tt (``PIN_LOADS`` in tools/make_core.py). The deck loses 296 of its 2550
MOSFETs, and the bridge takes six more inputs (raw22_n, c3 to c0 and reg_clk) beside the 32 of the
sequencer. Clock phases, segment select, precharge, the cal lines and the coarse encoder drive
analog blocks, so they stay at transistor level. The calibration phase was cut from 24 to 23
cycles in the same commit, since done rises 21.76 cycles after reset release, so the locked run
is now 75.7 us long.

The cut for this change is the adc bench's own deck (``dowel.adcbench.deck``) for 8.7 us, with
reset held low so that cal stays low and every trim word stays 0, and the first seven levels of
the locked run converted from the first clock cycle. Both decks ran at tt on the configuration's
setting, the reference from commit a3283cd and the change from commit 7c98e24. Each pair was
started together, two runs of ours beside eight to ten other runs on the 8 cores. The codes
(untrimmed, so not the converter's) and the 30 raw latch outputs at every decision matched bit
for bit in both samples.

.. list-table:: 8.7 us cut at tt, reset held, seven levels
   :header-rows: 1

   * - Deck
     - Sample
     - Accepted points
     - Iterations
     - Seconds
     - ms an iteration
     - Codes
   * - transistor level (a3283cd)
     - 1
     - 4004
     - 29371
     - 400
     - 13.6
     - 0 254 18 238 36 221 52
   * - encoder and register under d_cosim (7c98e24)
     - 1
     - 4086
     - 29219
     - 363
     - 12.4
     - same
   * - transistor level (a3283cd)
     - 2
     - 4048
     - 30034
     - 370
     - 12.3
     - 0 254 17 237 34 219 51
   * - encoder and register under d_cosim (7c98e24)
     - 2
     - 4158
     - 30217
     - 298
     - 9.9
     - same

The points and iterations stay within 3%, and an iteration is 9% and 20% cheaper. The locked
run of commit 7c98e24 (``signoff sim signoff/adc.toml adc --corner tt --samples 2 -j 2``, both
samples at once beside eight to fourteen other runs on the 8 cores) met every row it measures:
levels32 0 LSB, ripple16 1 LSB, cal_cycles 21.76, power 0.404 mW and model_agreement 0 LSB in
both samples. It took these phases:

.. list-table:: Locked run of 7c98e24 at tt, samples 1 and 2
   :header-rows: 1

   * - Phase
     - Cycles
     - Points
     - Iterations
     - Minutes
   * - power-up, reset and calibration
     - 27
     - 12162, 12206
     - 85695, 86351
     - 18.9, 20.0
   * - 32 levels
     - 32
     - 15533, 15504
     - 106260, 106172
     - 23.7, 24.9
   * - 16 levels under ripple
     - 16.7
     - 14495, 14534
     - 74153, 74408
     - 15.9, 16.6
   * - whole run
     - 75.7
     - 42190, 42244
     - 266108, 266931
     - 58.5, 61.4

The two runs took 57.7 and 60.6 CPU-minutes (run_cpu_minutes) and 1.69 GB. That is 13.2 ms an
iteration, no cheaper than the transistor-level cut on the same machine the same day (2026-12-24), and above
the 46.7 to 54.3 CPU-minutes of the earlier CI runs. No transistor-level run was started beside
it, so the whole run does not show a gain, and the 25 CPU-minutes a run that CI needs are
still far off. The power row no longer counts the internal power of the encoder and the eight
flip-flops, only the charge into their input pins. The largest internal energy in the kit's
Liberty tables is 0.28 pJ an edge for both dfxtp_1 and mux4_1, which bounds what is left out
at about 10 uW at 1 MS/s, against 0.404 mW in all and 0.0043 mW measured on dvdd.

The change was not adopted. Its gain on the cut is within what the shared machine moves a run
by, the whole run shows none, and the power row would lose part of what it measures. The
encoder and the output register stay at transistor level, and the locked run keeps its 24
calibration cycles.

Ripple source
-------------

Each ripple edge is two breakpoints of its PWL source, and the step restarts at each one, so
the 16 rippled cycles cost as many points as the 32 quiet ones. A smooth square wave (a
tanh of a sine, 1 ns from 10 to 90 %) has no breakpoints and took 2849 points against 5228 on
the 6 us cut. At xtrtol 2 it read code 17 where its own trtol 1, reltol 1e-4 reference read 20,
while the PWL source read 20 at both settings (the cut's comparators are untrimmed, so these
codes are not the converter's). The PWL source stays.

The comp bench on the shared setting
------------------------------------

The comp bench used to run at reltol 1e-5 with its latch fired by pulse sources, whose corners
are breakpoints, so it could not show what the converter's setting does to a decision. It now
runs at the shared setting and its comparator is fired by clkgen's fire_c, loaded like the
other 14 comparators on that line. One run of tt sample 1 in each form, all three started
together on a loaded machine, still with bypass=1 in the setting:

.. list-table::
   :header-rows: 1

   * - Comp bench
     - Points
     - Iterations
     - Seconds
     - residual_mv
   * - reltol 1e-5, pulse fire (as before)
     - 211720
     - 5780889
     - 278
     - 0.13
   * - shared setting, pulse fire
     - 43958
     - 243954
     - 15
     - 0.43
   * - shared setting, fired through clkgen
     - 132643
     - 1647070
     - 515
     - 0.64

The clock generator's kit cells make an iteration five times dearer than the comparator alone
and triple the points. Without bypass and KLU, a run fired through the whole clkgen was still
going after 4 minutes, while one fired from clkgen's input buffer (buf_2) and fire driver
(inv_4) alone took 28 s, 40962 points and 136937 iterations. Sixty comp runs a CI (thirty
schematic, thirty extracted) would have cost more than the six adc runs, so the comp bench
fires from those two cells. Its fire edge still comes out of transistors and not from a
source breakpoint.

The drawn comparator
--------------------

With the extracted comparator and bias diode in all thirty positions, six adc runs beside two
comp runs took 77.4 to 81.7 minutes, against 53.0 to 56.1 minutes for the schematic in the CI
run of d7ba111. A second batch, with the inputs moved, took 82.7 to 84.7 minutes where it
finished, and three of its six runs passed the adc bench's 85 minutes. In the first batch the
points and iterations of each phase at tt stayed within 10% of those in the table above, so the
cost is in the iteration. On an 8 us cut the extraction made an iteration 42% dearer, and
neither grounding its coupling capacitors nor dropping its dummies brought that back
(doc/failures/layout.rst).

The model beside the converter
------------------------------

Since the adc bench runs the model's nominal block simulations (ladder, front end and one
comparator, no mismatch runs) beside the converter, in a second thread, a run prints
``model_block_minutes``: 0.98 to 1.19 minutes in the clean-clone CI run of commit e714d36,
while the converter itself took 45.0 to 49.0 minutes, six runs at once on 8 cores beside the
comp and model benches. The whole CI took 55.4 minutes real and 327 user CPU-minutes.

Since commit b95c723 the adc bench also prints ``run_cpu_minutes`` and ``run_peak_gb``, the
ngspice process's own CPU time and peak resident memory from its exit status. In the clean-clone
CI run of that commit, on another machine the same day, the converter took 51.7 to 56.0 minutes
(50.9 to 54.3 CPU-minutes, 1.81 GB peak), ``model_block_minutes`` read 1.35 to 1.66, and the
whole CI 64.6 minutes real and 383 user CPU-minutes, with at most 16.9 GB of the machine in use
(``free`` read every 10 s). Both runs gave the same values.csv row for row.

Machines of the same kind differ. On 2026-12-23, two tt runs of the same deck at once
(``signoff sim``) took 72.8 and 73.3 minutes, and that day's clean-clone CI was cut off before
its end. So a run time is compared only against a reference started beside it, and the adc
bench's limit of 105 minutes is set for the slower machine.

The track-and-hold bench with its loads
---------------------------------------

The T/H bench now carries the ladder and the thirty comparators (not firing), so a point costs
about as much as in the ladder bench. Its step cap was raised from 1 ns to 5 ns after both were
run at tt, ss_cold and ff_lowv_hot, three at a time beside six whole-converter runs (signoff sim
on a scratch configuration, ladder of commit e79b93f, 2026-12-24). Every figure agreed within
0.01 mV (track_err_mv 0.0029 against 0.0029 at tt, pedestal_dep_mv 0.174 against 0.178,
settle_err_mv 0.386 against 0.395 at ss_cold), and a run took 2.1 to 2.3 minutes against 6.3 to
6.7. CI runs the bench at the three corners in signoff/adc.toml and at ff_lowv_hot in
signoff/frontend.toml, where the ladder bench also runs at three crossed corners. That
configuration took 6.5 minutes on two cores beside six whole-converter runs.

The locked run after the trim reference
---------------------------------------

In the clean-clone CI run of commit f7f5db4 the six locked runs shared the 8 cores with the
comp benches of all three configurations, now at 1 MHz throughout, so this is the rate with
every core busy. Each phase as the adc bench printed it, tt samples 1 and 2:

.. list-table::
   :header-rows: 1

   * - Phase
     - Points
     - Iterations
     - Minutes
   * - power-up, reset and calibration
     - 12357, 12369
     - 88491, 88439
     - 22.6, 22.1
   * - 32 levels
     - 14927, 14949
     - 103536, 104082
     - 21.0, 21.2
   * - 16 levels under ripple
     - 14200, 14212
     - 73076, 73278
     - 15.4, 15.4

A run took 52.2 to 55.4 CPU-minutes over the three corners, about 15 ms an iteration, and the
whole CI 501 user CPU-minutes, of which the comp benches at 1 MHz (73 runs) take a larger share
than before. Two cores would need about 250 minutes against the 110 allowed (adc_run_time).

The T/H on a sine
-----------------

The th_sine bench runs 41 us of the T/H with the ladder and the thirty comparators, which are
biased but do not fire. At ss_cold, three such runs at once, it took 2757 points, 12878
iterations and 122 s with a 100 ns step cap, against 10119 points and 262 s with 5 ns; the 41
held samples agreed within 0.01 mV. The model bench runs the same deck beside its ladder and
comparator simulations, which put its block simulations at 2.5 to 2.8 minutes a corner with
three corners at once (``signoff sim signoff/adc.toml model``), against 1.2 to 1.8 minutes
before.
