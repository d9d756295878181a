Block benches at crossed corners
================================

The locked corners move the transistors, the supply, the temperature and the passives together.
ss_cold puts slow transistors at 1.71 V and -20 C with high res and cap, and ff_hot puts fast
transistors at 1.89 V and 85 C with low res and cap. A block can depend on one of these against
another (a switch resistance against a ladder segment, a delay against a settling time), so we ran
every block bench once at four corners that break the pairing. These runs are outside CI, and the
configuration is benches/crossings.toml rather than a file in signoff/.

.. csv-table:: Corners
   :header: "Corner", "Process", "vdd and dvdd (V)", "Temperature (C)", "res and cap"

   "tt", "tt", "1.80", "27", "typical"
   "ss_cold (locked)", "ss", "1.71", "-20", "high"
   "ff_hot (locked)", "ff", "1.89", "85", "low"
   "ss_lowv_cold", "ss", "1.71", "-20", "typical"
   "ff_lowv_hot", "ff", "1.71", "85", "typical"
   "ss_cold_rc_low", "ss", "1.71", "-20", "low"
   "ff_hot_rc_high", "ff", "1.89", "85", "high"

Every corner keeps vrefl at 0.75 V and vrefh at 1.55 V. All netlists are schematics.

How it was run
--------------

Two runs were made on 2026-12-23, both on commit 2f2457a with uncommitted changes (the comp
bench fired from clkgen, every bench's simulator options taken from ``[spice] options`` and
the logic bench's own trtol line dropped).

The first run (``make crossings CROSSING_SAMPLES=3``) used ``klu trtol=2 xtrtol=2 bypass=1``.
That setting was later found to move the ladder's settling figures by more than 1 mV and the
comp bench's residual at ff_hot by 1 mV against a tight reference (doc/simulation_cost.rst), so
bypass was dropped from every configuration. Only its comp figures are kept below, marked as
made with bypass, because the comp bench at the crossings has not been run again.

The second run (``make crossings-blocks``) ran the ladder, track-and-hold and logic benches at
the four crossings at ``klu trtol=2 xtrtol=2``, and ``signoff sim signoff/adc.toml ladder th
--corner tt,ss_cold,ff_hot`` gave the locked corners at the same setting. The logic bench never
uses {vdd}, so benches/crossings.toml carries one row, ``logic_codes``, with the reason that
the logic runs from dvdd, which every corner sets equal to its vdd.

cells/comparator.spice had its degeneration and load resistors split into equal series
segments during the first run. The split draws mismatch per segment, so a seed gives another
sample than before it.

Comparator
----------

The comp bench trims one comparator with cal_seq under d_cosim and then reads its offset in
conversion. It was run a third time on 2026-12-23 with the drawn comparator and bias diode
extracted (``signoff sim benches/crossings.toml comp --corner
ss_lowv_cold,ff_lowv_hot,ss_cold_rc_low,ff_hot_rc_high --samples 10 -j 8``, working tree on
commit 4254160 with the final latch and input wiring of doc/comparator_layout.rst,
``trtol=2 xtrtol=2``). Figures are the worst of 10 samples, and for the trim range the least.

.. csv-table::
   :header: "Figure", "Limit", "ss_lowv_cold", "ff_lowv_hot", "ss_cold_rc_low", "ff_hot_rc_high"

   "residual_mv", "at most 1.2", "0.62", "0.73", "0.53", "0.78"
   "trim_pos_mv", "at least 15", "15.25", "17.25", "**13.90**", "18.77"
   "trim_neg_mv", "at least 15", "15.25", "17.15", "**13.88**", "18.70"
   "step_mv", "1.0 to 1.25 (plan)", "0.99 to 1.04", "1.12 to 1.17", "0.90 to 0.94", "1.22 to 1.27"
   "raw_offset_mv", "", "-4.5 to +6.1", "-5.5 to +6.4", "-4.6 to +6.5", "-5.7 to +5.9"

The residual is met at every crossing. The trim range misses at ss_cold_rc_low, 13.9 mV against
15, because the trim step is a unit current times the load's tap resistance, and low res
shrinks it to 0.90 mV. None of the ten raw offsets there came near the range. At
ff_hot_rc_high the step reaches 1.27 mV, above the plan's 1.25 mV.

The first two runs of this bench at the crossings used the schematic, one with bypass in the
setting. At ss_lowv_cold they were stopped by signoff after 30 minutes with no figure. At the
present setting and fire path the 40 samples of this run took 2.7 minutes on eight cores.

Ladder
------

.. csv-table:: klu trtol=2 xtrtol=2
   :header: "Figure", "Limit", "tt", "ss_cold", "ff_hot", "ss_lowv_cold", "ff_lowv_hot", "ss_cold_rc_low", "ff_hot_rc_high"

   "rs_ohm", "", "4008", "4456", "3539", "3917", "4155", "3341", "4708"
   "ron_max_ohm", "", "34.4", "42.3", "29.3", "42.4", "33.4", "42.4", "29.3"
   "switch_ratio_pct", "at most 1", "0.859", "0.950", "0.827", "**1.082**", "0.803", "**1.270**", "0.621"
   "settle_200ns_mv", "", "3.41", "5.11", "4.63", "4.13", "10.41", "3.09", "7.78"
   "settle_440ns_mv", "0.31 (budget)", "0.46", "0.82", "0.35", "0.52", "1.26", "0.27", "1.16"
   "settle_top_440ns_mv", "", "0.46", "0.82", "0.22", "0.52", "0.37", "0.27", "0.63"
   "coarse_kick_mv", "", "0.16", "0.04", "14.6", "0.05", "**164.3**", "0.07", "14.9"

The ladder fails ladder_switch at both ss crossings. The switch resistance at ss and -20 C is
42.4 Ohm whatever the passives, and only the high res of ss_cold makes the segment large enough
(4456 Ohm) to keep it under 1 %. With typical res it is 1.08 % and with low res 1.27 %.

The coarse taps are kicked by 164 mV at ff_lowv_hot, against 15 mV at ff_hot and 0.2 mV at tt.
That is about 50 LSB at the coarse decision, so the coarse decision cannot be trusted at fast,
hot and 1.71 V. The fine taps are also slowest there (10.4 mV at 200 ns and 1.26 mV at 440 ns).
settle_440ns_mv meets its 0.31 mV budget only at ss_cold_rc_low.

Track and hold
--------------

.. csv-table:: klu trtol=2 xtrtol=2
   :header: "Figure", "tt", "ss_cold", "ff_hot", "ss_lowv_cold", "ff_lowv_hot", "ss_cold_rc_low", "ff_hot_rc_high"

   "pedestal_fixed_mv", "0.110", "0.059", "0.215", "0.065", "0.143", "0.073", "0.174"
   "pedestal_dep_mv", "0.225", "0.212", "0.150", "0.235", "0.191", "0.262", "0.121"
   "settle_err_mv", "0.007", "0.225", "0.001", "0.085", "0.007", "0.027", "0.020"
   "ron_ohm", "948", "1147", "636", "1150", "880", "1151", "636"

The track and hold has no locked row. Its input-dependent pedestal is largest at
ss_cold_rc_low (0.26 mV) and its settling error at ss_cold (0.23 mV).

Logic
-----

The logic bench holds no resistor or capacitor from the kit, so the passives do not reach it.
ss_lowv_cold and ss_cold_rc_low gave exactly the figures of ss_cold, and ff_hot_rc_high exactly
those of ff_hot, so only ff_lowv_hot is a new point. Times are in ns and power in uW, from the
first run. The second run, without bypass, again gave no code error at any crossing.

.. csv-table::
   :header: "Figure", "tt", "ss_cold, ss_lowv_cold, ss_cold_rc_low", "ff_hot, ff_hot_rc_high", "ff_lowv_hot"

   "fire_c_delay_ns", "4.80", "5.44", "3.97", "4.75"
   "sel_en_delay_ns", "4.71", "4.79", "3.71", "4.48"
   "trk_fall_delay_ns", "0.448", "0.592", "0.396", "0.436"
   "fire_f_delay_ns", "0.627", "0.881", "0.492", "0.572"
   "reg_clk_delay_ns", "6.21", "6.78", "4.91", "5.93"
   "sel_en_fall_delay_ns", "7.51", "8.06", "5.96", "7.21"
   "trk_rise_delay_ns", "8.68", "9.58", "6.94", "8.36"
   "fire_c_fall_delay_ns", "8.75", "9.56", "6.94", "8.37"
   "trk_after_sel_en_ns", "1.17", "1.52", "0.97", "1.15"
   "sel_setup_ns", "3.42", "3.32", "2.58", "3.33"
   "reg_setup_ns", "4.38", "4.67", "3.35", "4.16"
   "sel_b_release_ns", "9.75", "16.64", "10.40", "11.65"
   "pre_b_on_ns", "3.81", "5.27", "3.14", "3.60"
   "pre_rise_delay_ns", "11.53", "13.95", "9.50", "11.19"
   "bbm_margin_ns", "1.33", "1.37", "0.79", "0.98"
   "code_errors", "0", "0", "0", "0"
   "overlap_ns", "0", "0", "0", "0"
   "bbm_ns", "0.217", "0", "0", "0"
   "logic_power_uw", "8.88", "10.75", "13.19", "9.80"

The logic works at every crossing. code_errors is 0 and both setup figures are positive
everywhere, the least being 2.58 ns (sel_setup_ns at ff_hot and ff_hot_rc_high). bbm_ns is
non-zero only at tt.

Summary of misses
-----------------

.. csv-table::
   :header: "Bench", "Corner", "Figure", "Value", "Limit"

   "comp", "ss_cold_rc_low", "trim_pos_mv, trim_neg_mv", "13.90, 13.88 mV", "at least 15 mV"
   "comp", "ff_hot_rc_high", "step_mv", "1.22 to 1.27 mV", "1.0 to 1.25 mV (plan)"
   "ladder", "ss_lowv_cold", "switch_ratio_pct", "1.082 %", "at most 1 %"
   "ladder", "ss_cold_rc_low", "switch_ratio_pct", "1.270 %", "at most 1 %"
   "ladder", "ff_lowv_hot", "coarse_kick_mv", "164 mV", "open (15 mV at ff_hot)"
   "ladder", "all but ss_cold_rc_low", "settle_440ns_mv", "0.35 to 1.26 mV", "0.31 mV (budget)"

No circuit was changed for the ladder and logic runs. Each miss stands in signoff/pending.

Run time
--------

The first run took 39.4 minutes, 30 of them for the ss_lowv_cold comp samples to time out. The
second (ladder, track-and-hold and logic at the four crossings) took 3.7 minutes with three
benches at once.
