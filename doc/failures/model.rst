Linearity found by the model
============================

The first run of the model bench (``signoff sim signoff/adc.toml model --corner
tt,ss_cold,ff_hot``, schematic, on the commit that added it) met the SNDR row and missed DNL and
INL at every corner. The figures are the worst over the 40 seeds.

.. csv-table::
   :header: "Figure", "tt", "ss_cold", "ff_hot", "Limit"

   "DNL (LSB)", "0.94", "0.80", "1.07", "0.5"
   "INL (LSB)", "0.86", "0.78", "1.00", "0.75"
   "SNDR (dB)", "47.1", "47.5", "47.6", "46"
   "residual offset after trim, worst of 1200 comparators (mV)", "1.77", "2.05", "1.59", ""

Two terms carry most of it. We found them by switching one term off at a time in the model, on
the same parameter files.

Trim DAC not binary
-------------------

The comparator block simulation reads these trip-point shifts for the magnitude bits at tt,
sign high (mV):

.. csv-table::
   :header: "Word", "1", "2", "4", "8"

   "as drawn (w = 0.84, 1.68, 3.36, 6.72 at l = 20)", "0.90", "2.01", "4.41", "9.73"
   "equal units (2^b copies of w = 0.84, l = 20)", "0.88", "1.76", "3.54", "7.05"

The sinks are binary in width, and the narrow-width effect gives the w=0.84 unit less current
per micron than the wide ones. Word 7 then shifts the trip point by 7.3 mV and word 8 by 9.7 mV,
2.4 mV apart where one step (1.13 mV) is expected, so a raw offset that falls between them is
left with up to 1.9 mV after the search and the half unit.
This is the comp bench's 1.93 mV at tt sample 8, whose search ended at word -7 with a raw offset
of 9.47 mV. The fix is a trim array built from equal units, with the unit current raised so that
the range stays above 15 mV.

vhold moves between the coarse and the fine decision
----------------------------------------------------

The front-end block simulation reads vhold 485 ns after the string connects against vhold just
before it connects (``connection_mv``): +0.24, -0.51 and -0.88 mV at codes 35, 136 and 220 at
tt, and -0.10, -1.02 and -1.60 mV at ff_hot. The coarse comparators have decided before this
shift and the fine ones decide after it, so it moves the fine thresholds alone. At ff_hot it
widens the first code of each upper segment and narrows the last code of the segment below by
0.5 LSB, which is the segment-boundary case of the design review. With the term set to zero the
model's DNL at ff_hot falls from 1.07 to 0.66 LSB. The block simulation does not separate the
string's connection charge from leakage onto vhold over the hold, so the fix is not chosen yet.

Attempts
--------

Each attempt changed a copy of the comparator (``build/``, not committed), ran the comparator
block simulation on it through a scratch configuration at tt and ff_hot, and ran the model with
its trip points in place of the committed ones. The ladder and front-end parameters, the noise
and the spreads stayed those of the committed circuit.

.. csv-table::
   :header: "Attempt", "Trim range tt / ff_hot (mV)", "DNL tt / ff_hot (LSB)", "INL tt / ff_hot (LSB)"

   "1. as drawn", "17.6 / 16.9", "0.94 / 1.07", "0.86 / 1.00"
   "2. equal units, w = 0.84, l = 20, half unit two units in series", "13.5 / 14.2", "0.73 / 0.99", "0.67 / 0.91"
   "3. equal units at l = 15", "18.2 / 18.9", "0.80 / 1.06", "0.69 / 0.96"

Attempt 3 keeps the trim range and removes the DAC gap (weights 1.17, 2.34, 4.69, 9.36 mV at
tt), but the ff_hot figures hardly move, because there the vhold shift dominates. With that
shift removed as well, attempt 3 gives 0.55 and 0.62 LSB of DNL at tt and ff_hot, so the
residual spread of the search (noise in calibration and the step itself) still leaves DNL above
the row. None of the attempts is in the committed comparator, because the drawn comparator of
signoff/comp.toml would no longer match its schematic. dnl and inl stay in signoff/pending
with the best figures, 0.73 and 0.67 LSB at tt and 0.99 and 0.91 LSB at ff_hot (attempt 2).
