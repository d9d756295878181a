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

After the ladder's switches were changed, the ladder, track-and-hold and logic benches were
run again on 2026-12-24 on commit 0c40203: ``make crossings-blocks`` at the four crossings,
with the drawn comparator and bias diode that benches/crossings.toml names, and a scratch
configuration of all seven corners with the schematic comparator, as signoff/adc.toml and
signoff/frontend.toml simulate it. ``signoff sim signoff/adc.toml ladder th --corner
tt,ss_cold,ff_hot`` on that commit gave the same figures at the locked corners. The whole converter ran at ff_lowv_hot through
benches/adc_crossings.toml (below).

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

Those figures are of the comparator before the trim reference. Its trim current is now set
across res_high_po by cells/trimref.spice, with a short diode on the sinks' gate line, and the
comp bench reads its offsets at 1 MHz with ref on 16 kOhm. The schematic comparator at the
crossings, nominal (``signoff sim benches/crossings.toml comp trimref --schematic --samples 0``,
commit d524f06), and the trim reference's start-up with the sinks' drains at 0 V:

.. csv-table::
   :header: "Figure", "Limit", "ss_lowv_cold", "ff_lowv_hot", "ss_cold_rc_low", "ff_hot_rc_high"

   "residual_mv", "at most 1.2", "0.58", "0.63", "0.63", "0.53"
   "trim_pos_mv", "at least 15", "18.05", "16.65", "18.78", "16.30"
   "trim_neg_mv", "at least 15", "18.10", "16.70", "18.83", "16.30"
   "step_mv", "0.968 to 1.37", "1.17", "1.08", "1.21", "1.05"
   "cal_conv_mv", "within 0.2", "-0.05", "-0.05", "-0.02", "-0.05"
   "cm_drift_mv", "at most 0.3", "0.00", "0.10", "0.05", "0.00"
   "decide_ns", "at most 2.37", "1.34", "0.98", "1.41", "0.61"
   "trimref settle_us", "at most 10", "5.83", "6.32", "5.13", "6.95"

The step now moves with the passives the other way round, lowest at ff_hot_rc_high, but stays
within its window at every crossing. signoff/frontend.toml keeps the range at ss_cold_rc_low and
the step at ff_hot_rc_high as rows over ten samples, which CI runs. The drawn comparator has not
been run at the crossings since its redraw.

The first two runs of this bench at the crossings used the schematic, one with bypass in the
setting. At ss_lowv_cold they were stopped by signoff after 30 minutes with no figure. At the
present setting and fire path the 40 samples of this run took 2.7 minutes on eight cores.

Ladder
------

The ladder's segment switches were changed after the runs below found them failing at two
crossings (doc/failures/ladder.rst). They are now native nfets with regular-Vt pfets, and
the ladder bench reads the current the string ends draw from vin (leak_ua, 10 mV beyond each
reference, the larger end) as well. Figures of commit 0c40203 with the schematic comparator on
the taps, at ``trtol=2 xtrtol=2`` (``signoff sim`` on a scratch configuration of the seven
corners, working tree identical to that commit in cells/ and benches/, 2026-12-24):

.. csv-table:: native-nfet switches, schematic comparator
   :header: "Figure", "Limit", "tt", "ss_cold", "ff_hot", "ss_lowv_cold", "ff_lowv_hot", "ss_cold_rc_low", "ff_hot_rc_high"

   "rs_ohm", "", "3984", "4459", "3553", "3917", "4173", "3340", "4767"
   "ron_max_ohm", "", "27.6", "28.8", "30.8", "28.8", "33.5", "28.8", "30.7"
   "switch_ratio_pct", "at most 1", "0.692", "0.647", "0.866", "0.736", "0.803", "0.863", "0.645"
   "settle_200ns_mv", "", "6.73", "8.53", "4.62", "5.42", "7.69", "2.85", "13.24"
   "settle_440ns_mv", "0.31 (budget)", "0.094", "0.206", "0.032", "0.071", "0.123", "0.016", "**0.376**"
   "coarse_kick_mv", "at most 1", "0.024", "0.007", "0.209", "0.007", "0.257", "0.009", "0.287"
   "leak_ua", "at most 0.3", "0.001", "0.003", "0.043", "0.001", "0.043", "0.002", "0.044"

The switches now meet 1 % of R_S at every corner, the coarse kick is under 0.3 mV, and the
string ends draw at most 0.044 uA, at the bottom end. At the top end, with vin 10 mV above
vrefh, the first cut of the change (commit e79b93f) drew 0.009 uA at ff_lowv_hot, where the
lvt switches drew 10.1 uA in the same window. The fine taps settle within the 0.31 mV budget at
440 ns except at ff_hot_rc_high. At 200 ns, the 2 MS/s window, they are worse than before at
most corners, because the smaller precharge pair no longer returns the charge a closing segment
switch takes.

``make crossings-blocks`` on commit 0c40203 runs the crossings with the drawn comparator and
bias diode of benches/crossings.toml on the taps. There the fine taps settle more slowly,
0.44, 0.76, 0.14 and 1.74 mV at 440 ns at ss_lowv_cold, ff_lowv_hot, ss_cold_rc_low and
ff_hot_rc_high, against 0.07, 0.12, 0.02 and 0.38 mV with the schematic comparator. The other
figures agree within 0.02 % and 0.1 mV (leak_ua 0.0075, 0.040, 0.0039 and 0.042 uA). The
converter still simulates the comparator's schematic (comparator_in_adc), so this is listed
with ladder_settling.

Before the change, at commit 2f2457a with lvt pfet switches:

.. csv-table:: lvt pfet switches, klu trtol=2 xtrtol=2
   :header: "Figure", "Limit", "tt", "ss_cold", "ff_hot", "ss_lowv_cold", "ff_lowv_hot", "ss_cold_rc_low", "ff_hot_rc_high"

   "rs_ohm", "", "4008", "4456", "3539", "3917", "4155", "3341", "4708"
   "ron_max_ohm", "", "34.4", "42.3", "29.3", "42.4", "33.4", "42.4", "29.3"
   "switch_ratio_pct", "at most 1", "0.859", "0.950", "0.827", "**1.082**", "0.803", "**1.270**", "0.621"
   "settle_200ns_mv", "", "3.41", "5.11", "4.63", "4.13", "10.41", "3.09", "7.78"
   "settle_440ns_mv", "0.31 (budget)", "0.46", "0.82", "0.35", "0.52", "1.26", "0.27", "1.16"
   "coarse_kick_mv", "", "0.16", "0.04", "14.6", "0.05", "**164.3**", "0.07", "14.9"

The lvt ladder failed ladder_switch at both ss crossings, and at ff_lowv_hot its coarse taps
were kicked by 164 mV, about 50 LSB at the coarse decision.

Track and hold
--------------

The T/H bench now carries its real loads: the ladder's precharge path on vin, the ladder
selecting the held level's segment during the hold, and the thirty comparators on vhold. It
prints track_err_mv, the largest |vhold - input| 2 ns before the hold for inputs from 0.74 to
1.56 V. The pedestal is read 8 ns into the hold, before a segment connects. Commit 0c40203,
schematic comparator at the locked corners and ff_lowv_hot (scratch configuration), drawn
comparator at the other crossings (``make crossings-blocks``):

.. csv-table::
   :header: "Figure", "Limit", "tt", "ss_cold", "ff_hot", "ss_lowv_cold", "ff_lowv_hot", "ss_cold_rc_low", "ff_hot_rc_high"

   "track_err_mv", "at most 0.3", "0.003", "0.005", "0.044", "0.016", "0.044", "0.008", "0.042"
   "pedestal_fixed_mv", "1.0 (plan)", "0.122", "0.097", "0.199", "0.103", "0.148", "0.114", "0.143"
   "pedestal_dep_mv", "0.3 (plan)", "0.178", "0.162", "0.155", "0.170", "0.120", "0.199", "0.077"
   "settle_err_mv", "0.31 (plan)", "0.017", "**0.388**", "0.034", "0.285", "0.048", "0.111", "0.161"
   "ron_ohm", "", "949", "1149", "636", "1151", "878", "1154", "636"

With the lvt ladder the same bench read track_err_mv 10.06 mV and settle_err_mv 8.3 mV at
ff_lowv_hot (scratch configuration, the ladder of commit 7f5a825). settle_err_mv, 200 ns
after a full-scale step, now includes recharging the string ends through the precharge path,
and misses the plan's 0.31 mV at ss_cold. At 1 MS/s the track phase is 500 ns, and the
tracking error at its end is what the converter sees.

Logic
-----

The logic bench estimates the ladder's gate loads from its gate areas. With the native
switches the select lines carry 0.12 to 0.48 pF of thick-oxide gate and the pfet lines 0.02 to
0.75 pF, so coarse_enc's drivers were resized. A native switch conducts until its gate is near
0.4 V, so break-before-make is now judged with sel counted as on from 0.2 dvdd and sel_b and
pre_b from 0.7 dvdd (doc/design_review.rst). Commit 0c40203, times in ns and power in uW:

.. csv-table::
   :header: "Figure", "tt", "ss_cold, ss_lowv_cold, ss_cold_rc_low", "ff_hot, ff_hot_rc_high", "ff_lowv_hot"

   "fire_c_delay_ns", "4.93", "5.49", "3.95", "4.71"
   "sel_en_delay_ns", "4.68", "4.76", "3.70", "4.51"
   "reg_clk_delay_ns", "6.13", "6.81", "4.91", "5.95"
   "trk_rise_delay_ns", "8.64", "9.58", "6.95", "8.40"
   "pre_rise_delay_ns", "10.84", "12.64", "8.66", "10.26"
   "sel_setup_ns", "3.45", "3.35", "2.57", "3.34"
   "reg_setup_ns", "4.45", "4.67", "3.36", "4.23"
   "bbm_margin_ns", "0.24", "0.32", "0.12", "0.18"
   "bbm_ns", "0", "0", "0", "0"
   "overlap_ns", "0", "0", "0", "0"
   "code_errors", "0", "0", "0", "0"
   "logic_power_uw", "6.70", "7.23", "7.77", "6.23"

The locked corners come from the scratch configuration, the crossings from ``make
crossings-blocks``. With the old drivers and the new loads the margin read -0.53 to -0.66 ns,
because the wide pfets near vrefh were still on when the precharge started.

Whole converter at ff_lowv_hot
------------------------------

The locked run (``make sim CORNER=ff_lowv_hot ADC_CONFIG=benches/adc_crossings.toml
SAMPLES=2``), schematic, at the adc bench's setting, samples 1 and 2. Before the switch change
this corner read 1.524 V as code 245 instead of 247, with vhold 6.5 mV low.

.. csv-table::
   :header: "Figure", "Limit (locked rows)", "commit e79b93f", "commit 0c40203"

   "code_err_lsb (32 levels)", "within 1 LSB", "0, 0", "1, 0"
   "ripple_shift_lsb", "within 1 LSB", "1, 1", "1, 1"
   "cal_cycles", "at most 64", "21.76, 21.76", "21.76, 21.76"
   "power_mw", "at most 1.1", "0.347 to 0.350", "0.354 to 0.361"
   "model_diff_lsb", "within 1 LSB", "0, 0", "1, 0"
   "vhold_err_mv (held against input, at the fine decision)", "", "0.673 to 0.685", "0.677 to 0.688"
   "vhold_disturb_mv (hold start to fine decision)", "", "2.45 to 2.62", "2.14 to 2.68"
   "ripple_vhold_mv", "", "0.43 to 0.44", "0.44 to 0.45"
   "run_minutes", "", "53.7 to 55.7", "53.7 to 54.9"

At commit 0c40203 sample 1 read 254 for 255 and 126 for 127, and under ripple codes 34, 68, 85,
102 and 119 read 1 high. Sample 2 read every level exactly, and under ripple 68, 85, 102, 119,
153 and 170 read 1 high. Both ran beside the two spread runs below and the block benches.

Levels off the code centres
---------------------------

``make spread`` converts, after calibration, 32 levels drawn once with a fixed seed, two in
each segment (tests/cases/spread_levels.txt), then 10 mV below vrefl and 10 mV above vrefh,
and compares each code with floor((v - vrefl) / LSB) clamped to 0 and 255. Samples 1 and 2 at
tt and ff_lowv_hot, schematic, commit 0c40203 (``make spread CORNER=... ADC_CONFIG=
benches/adc_crossings.toml SAMPLES=2``):

.. csv-table::
   :header: "Corner", "spread_err_lsb", "levels off by one", "vhold_err_mv", "run_minutes"

   "tt", "1, 1", "6 and 4 of 34", "0.615 to 0.627", "43.9 to 44.5"
   "ff_lowv_hot", "1, 1", "5 and 3 of 34", "1.047 to 1.051", "41.3 to 42.2"

Every code is within 1 LSB, including 0 for 0.74 V and 255 for 1.56 V. The misses sit next to
thresholds: 224.93 LSB read 225, and 80.96 read 81, 0.07 and 0.04 LSB from the threshold above,
while 192.04, 183.07 and 176.02 read one code low from 0.04, 0.07 and 0.02 LSB above theirs.
The largest distance was 11.25 LSB read as 10, at ff_lowv_hot sample 1, a threshold 0.25 LSB
(0.8 mV) high there. The first cut of the change (commit e79b93f) gave spread_err_lsb 1 in all
four runs as well.

Summary of misses
-----------------

.. csv-table::
   :header: "Bench", "Corner", "Figure", "Value", "Limit"

   "comp, drawn, before the trim reference", "ss_cold_rc_low", "trim_pos_mv, trim_neg_mv", "13.90, 13.88 mV", "at least 15 mV"
   "comp, drawn, before the trim reference", "ff_hot_rc_high", "step_mv", "1.22 to 1.27 mV", "1.0 to 1.25 mV (plan)"
   "ladder", "ff_hot_rc_high", "settle_440ns_mv", "0.38 mV (1.74 with the drawn comparator)", "0.31 mV (budget)"
   "ladder", "ss_lowv_cold, ff_lowv_hot", "settle_440ns_mv, drawn comparator", "0.44, 0.76 mV", "0.31 mV (budget)"
   "th", "ss_cold", "settle_err_mv", "0.39 mV", "0.31 mV (plan, 200 ns)"

The ladder misses of the lvt switches (switch_ratio_pct at both ss crossings and the 164 mV
kick at ff_lowv_hot) are mended, and the crossings that showed them are rows in
signoff/frontend.toml, which CI runs. Each remaining miss stands in signoff/pending.

Run time
--------

The first run took 39.4 minutes, 30 of them for the ss_lowv_cold comp samples to time out. The
second (ladder, track-and-hold and logic at the four crossings) took 3.7 minutes with three
benches at once.
