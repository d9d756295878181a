Track-and-hold distortion on a moving input
============================================

The T/H was first judged only on DC levels that had settled 250 ns into the hold, and the model
took it as a static pedestal. On a near-full-scale sine at ss_cold it distorted enough to take
the model's SNDR below 46 dB once its lag behind the input was counted.

What was seen
-------------

The th_sine bench (benches/th_sine.sp) drives the T/H with its real loads from a 0.39 V,
97.6 kHz sine through 1 kOhm and prints the rms error of 41 held samples beyond a fitted sine.
On the switch of nfet lvt w=3 with its body on avss and pfet lvt w=8, l=0.35 (commit 96ed5f4,
``signoff sim signoff/adc.toml th_sine`` and ``model``, schematic):

.. csv-table::
   :header: "Figure", "tt", "ss_cold", "ff_hot"

   "distortion_mv (at most 0.3)", "0.25", "**0.84**", "0.15"
   "delay_span_ns, how far the hold's lag moves over the range", "4.5", "14.3", "3.2"
   "model SNDR with the lag (dB, at least 46)", "47.26", "**45.39**", "47.49"
   "model SNDR without it, CI of f7f5db4 (dB)", "47.53", "46.73", "47.73"

Cause
-----

The hold lags the input by (1 kOhm + R_on) times the hold capacitor, and R_on moves with level.
At 1.71 V and -20 C the nfet runs out of gate drive above about 0.85 V, and the pfet, whose
body sits on vrefh, takes over only above 1.0 V. DC on-resistance with trk at dvdd and 1 mV
across the switch, from a scratch DC deck of the switch alone (Ohm):

.. csv-table::
   :header: "Level (V)", "0.75", "0.90", "1.00", "1.15", "1.35", "1.55"

   "old switch, ss_cold", "937", "1918", "1640", "1070", "745", "597"
   "old switch, tt", "507", "685", "887", "923", "705", "577"
   "new switch, ss_cold", "297", "527", "708", "531", "371", "297"
   "new switch, tt", "210", "267", "336", "432", "352", "288"

On a sine that moves 0.24 mV/ns at mid scale a 14 ns swing of the lag is a few mV, mostly at
twice the input frequency.

The th bench also drove the switch the other way round from the converter: trk_b rose from an
inv_2 before trk fell from a buf_2, and the precharge fell with trk. In the converter trk falls
first (clkgen's inv_2), trk_b follows through a buf_2, and the precharge follows trk through
coarse_enc's nand3_1. Both decks now drive as the converter does. The old switch's
level-dependent pedestal read 0.10, 0.06 and 0.14 mV with the converter's drive, against 0.18,
0.16 and 0.16 mV before.

Fix
---

The nfet's body moved to vrefl, in an isolated p-well, which cuts its threshold at mid scale,
and both devices were widened: nfet w=6, pfet w=16, dummies 0.55 and 0.62 of them. The T/H gained
the port vrefl. Attempts, each on a copy of the cell run through a scratch configuration with
the th_sine and th benches (schematic):

.. csv-table::
   :header: "Switch (nfet w, body; pfet w; dummy ratios)", "distortion_mv at ss_cold", "pedestal_dep_mv tt / ss_cold / ff_hot", "Outcome"

   "10, avss; 24; 0.5, 0.7", "0.26", "0.21 / 0.25 / **0.50**", "pedestal over the plan's 0.3 mV at ff_hot"
   "10, avss; 20; 0.5, 0.65", "0.29", "0.14 / 0.13 / **0.35**", "pedestal over at ff_hot"
   "8, avss; 16; 0.5, 0.65", "**0.35**", "0.11 / 0.13 / 0.14", "distortion over"
   "6, vrefl; 16; 0.5, 0.6", "0.27", "0.15 / 0.10 / 0.27", "0.315 mV at ff, 1.71 V, 85 C, low passives (review)"
   "6, vrefl; 16; 0.55, 0.62", "0.27", "0.085 / 0.058 / 0.200", "adopted; 0.245 mV at that crossing"

A wider pfet lowers the lag at mid scale but raises the level-dependent pedestal. With 1 kOhm on
the input side and trk_b a gate delay late, more than half of the pfet's channel charge goes to
vhold, and how much moves with level. A larger pfet dummy levels the two ends of the range but
leaves a dip in the middle that grows with the pfet, so the pfet stays at w=16 and the nfet's
body does the rest.

With the adopted switch (``signoff sim``, schematic, before the CI run that the README reports)
th_distortion reads 0.12, 0.27 and 0.10 mV at tt, ss_cold and ff_hot, the delay moves by 2.7,
4.7 and 1.6 ns, and the model's SNDR with the delay term reads 47.45, 46.76 and 47.73 dB. DNL
(0.62, 0.60, 0.65 LSB) and INL (0.46, 0.46, 0.59 LSB) are unchanged. The th bench's
level-dependent pedestal reads 0.085, 0.058 and 0.200 mV, and settling 200 ns after a
full-scale step 0.08, 0.10 and 0.03 mV, inside the plan's 0.31 mV at ss_cold, which the old
switch missed.

The wider pfet leaks more when it is off. An input that steps full scale during the hold at
ff, 1.71 V, 85 C moves vhold by 4.2 mV before the fine decision, against 2.2 mV before
(doc/design_review.rst). It is listed as th_hold_step.
