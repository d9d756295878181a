dowel-ladder datasheet
======================

dowel-ladder is an 8-bit, 1 MS/s subranging ADC for SKY130 that trims the offsets of its own
comparators at power-up. It converts 0.75 to 1.55 V, set by two bench references, so one LSB is
3.125 mV. A transmission-gate track-and-hold samples the input on a 10 pF MIM capacitor at the
falling clock edge. Its switch is sized so that its on-resistance, and with it the hold's lag
behind a moving input, changes little over the input range at the slow, cold corner. Fifteen coarse comparators on a 16-segment res_high_po ladder pick the
segment, a floating 16-unit fine string is switched across it, and fifteen fine comparators
give the lower four bits at the rising edge. Each comparator has a signed 5-bit current trim in
its preamplifier load, which the calibration sequencer cal_seq sets after reset.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vin
     - analog in
     - input, 0.75 to 1.55 V, from a source of 1 kOhm or less
   * - vrefl, vrefh
     - analog in
     - references, 0.75 V and 1.55 V. vrefh supplies the ladder and the trim reference, 17.0 uA
       at tt (13.9 at ss_cold, 17.8 at ff_hot). vrefl sinks the ladder's current less the trim
       reference's draw, 10.9 uA at tt (9.8 and 12.4), and also holds the T/H's nfet p-well
   * - ibias
     - analog in
     - bias current, 10 uA into the pin
   * - clk
     - in
     - conversion clock, 1 MHz, high while tracking
   * - rst_n
     - in
     - reset of the sequencer, active low; release it on a rising clock edge (cal_seq has no
       synchroniser)
   * - d[7:0]
     - out
     - output code, d7 the MSB; it changes within the first half period after the rising edge
       that ends its conversion, so take it at the falling edge
   * - done
     - out
     - high once calibration has ended, until the next reset
   * - avdd, avss
     - supply
     - analog supply, 1.71 to 1.89 V
   * - dvdd, dvss
     - supply
     - logic supply, at the analog supply's level

Operation
---------

A conversion takes one clock period. The clock is high while tracking, and the code of the
sample taken at falling edge n is in d[7:0] shortly after rising edge n+1.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time
     - Event
   * - falling edge
     - trk and the string's precharge fall and the hold begins
   * - + 4.0 to 5.5 ns
     - the coarse comparators fire, and their latches hold the thermometer
   * - + 3.7 to 4.8 ns more
     - the one-hot select settles and the fine string connects to segment k
   * - rising edge
     - the fine comparators fire
   * - + 4.9 to 6.8 ns
     - the output register takes d[7:0]
   * - + 6.9 to 9.6 ns
     - the string is released and precharged to vin, and tracking resumes

The delays are the logic bench's at the three corners and the four crossings, from the runs of
commit 0c40203 that doc/crossings.rst describes. They come from the kit's standard-cell
netlists without layout parasitics, which lengthen every one of them, so the output register
and d[7:0] move later than the table shows. Every phase comes from the one delay line, so the
phases move together.

::

               track n           hold n                 track n+1
    clk      __/''''''''''''''''\_______________________/''''''''''''''''\____
    vhold      follows vin       | sample n held
    coarse                       +4.0..5.5 ns: fire, thermometer latched
    sel, string                       +3.7..4.8 ns more: string on segment k
    fine                                                 ^ fire
    d[7:0]   ===== code n-1 ===========================X=+4.9..6.8 ns== code n ==
    string                                               +6.9..9.6 ns: released, precharged to vin

The trim units draw a current that a trim reference sets across res_high_po from vrefh and
vrefl. It biases itself and settles within 6.5 us of the supplies and references rising (trim
reference bench, schematic and drawn). The adc bench releases rst_n 3.25 us after the supplies
start, before the reference has settled, which the search allows because its first decision,
the sign, is taken with no trim unit on.

Calibration starts when rst_n is released. cal_seq raises cal, which the core takes at the next
falling edge of its select enable. Every comparator then sees its own reference on both inputs
and the fine string is held on segment 8. The sequencer searches all thirty trim words at once,
the sign first and then magnitude bits 3 to 0, each decision the majority of three samples taken
after the new word has settled. Calibration ends about 22 cycles after reset release, when cal
falls and done rises.

::

    rst_n    ____/''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''
    cal      ______/'''''''''''''''''''''''''''''''''''''''''''''\______________
    done     ____________________________________________________/''''''''''''''
                   |sign|bit 3|bit 2|bit 1|bit 0| (3 reads each) | conversions
                   |<------ about 22 clock cycles -------------->|

Codes are valid from the first conversion after done. The trim words stay until the next reset,
and the sequencer is idle in conversion. The residual offsets hold at the temperature and supply
where calibration ran. Words found at one temperature and supply are not checked against the
residual limit at another, so release rst_n again to recalibrate after the temperature or the
supply has moved.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - avdd and dvdd
     - 1.71 to 1.89 V, each through 1 Ohm in the benches
   * - temperature
     - -20 to 85 C
   * - vrefl, vrefh
     - 0.75 V and 1.55 V through 1 Ohm
   * - ibias
     - 10 uA
   * - clk
     - 1 MHz through 50 Ohm, 1 ns edges
   * - vin source
     - 1 kOhm
   * - vin while tracking
     - 0.74 to 1.56 V for the track-and-hold and ladder rows. Below about 0.65 V the
       string ends, which sit on vin while tracking, draw current from the references through
       the low segment switches: 16 uA at 0.5 V and up to 0.3 mA at 0 V at ff and 85 C (DC
       decks of the schematic ladder). The current stops when the precharge does, a whole
       period before the next sample's coarse decision. The recovery is not simulated. With
       vin at 0 V through 1 kOhm the T/H's p-well junction also draws about 68 uA from vrefl at
       ff_hot (review deck).
   * - vin while holding
     - change the input only while tracking, for example when switching a multiplexer. A
       full-scale step during the hold leaks through the off switch and moves the held level by
       up to 4.2 mV before the fine decision at ff, 1.71 V, 85 C (0.05 mV at 1.89 V, review
       deck).

The figures below are given at the three corners of the sign-off, tt (1.8 V, 27 C), ss_cold
(slow transistors, 1.71 V, -20 C, high res and cap) and ff_hot (fast transistors, 1.89 V, 85 C,
low res and cap).

Electrical characteristics
--------------------------

Every row of the specification's limits is listed with its worst value at each corner. The adc
rows come from signoff/adc.toml, where every analog block is its schematic with estimated wire
loads, and the comp rows from signoff/comp.toml, where the comparator and its bias diode are the
extracted layout. Offsets are after trim. DNL, INL and SNDR come from the behavioural model
(doc/model.rst) on parameters that block simulations made at the same corner, and every other
adc row from transistors. The logic rows are from Icarus and the stock OpenROAD flow and have no
analog corner, so they stand under tt. A row whose figure is not met is listed in
signoff/pending with its reason.

.. include:: datasheet_results.rst

Comparator noise enters the model as an input-referred rms from .noise at the preamplifier's
operating point (0.14 to 0.22 mV over the corners). ngspice has no periodic noise analysis, so
this is an estimate, and it leaves out the latch's own noise.

Curves
------

.. image:: datasheet_codes.png
   :width: 560

The 32 levels at code centres after calibration, on transistors, at each corner and both
mismatch samples of the locked run.

.. image:: datasheet_residual.png
   :width: 560

The comparator's offset in conversion after the trim search, worst over 0.75, 1.15 and 1.55 V
common mode, for the schematic and the extracted comparator.

.. image:: datasheet_linearity.png
   :width: 560

DNL and INL of the model at each corner, the envelope over the 40 mismatch seeds. The
pattern repeats every 16 codes because the same fifteen fine comparators serve every segment.

.. image:: datasheet_spectrum.png
   :width: 560

Output spectrum of the model for the 97 kHz sine at tt, for the seed with the least SNDR.

.. image:: comparator_layout.png
   :width: 280

The comparator with its trim array, drawn by layout/comparator.py (doc/comparator_layout.rst).

The plots are made by tools/plot_datasheet.py and the table by tools/datasheet_table.py, from
the outputs of one sign-off run (``make datasheet-plots datasheet-table``). The plots, the table,
the reference currents and the comparator-noise estimate here come from the clean-clone CI run
of commit 8e1907a (2026-12-25, 93 minutes on 8 cores).

Known limits
------------

In the CI run of commit 8e1907a the model misses DNL at every corner (0.62, 0.60 and 0.65 LSB
at tt, ss_cold and ff_hot). In the model's first run it read 0.94 to 1.07 LSB, traced to word 8
of the trim DAC, which shifted the trip point by 2.4 mV more than word 7, and to vhold moving by
up to 1.6 mV between the coarse and the fine decision (doc/failures/model.rst). The native-nfet
switches and the trim reference have lowered it since. INL (at most 0.59 LSB), SNDR (at least 46.76 dB,
with the T/H's lag behind a moving input) and the residual offset (at most 0.73 mV on the
schematic, 0.77 mV on the extracted comparator) are met. The drawn comparator decides in 3.45
to 3.62 ns at ss_cold against 2.37 ns, so the converter's configuration still simulates the
comparator's schematic. An input that steps during the hold leaks through the off T/H switch
(see the operating conditions). Each open item is in signoff/pending.
