dowel-ladder datasheet
======================

dowel-ladder is an 8-bit, 1 MS/s subranging ADC for SKY130 that trims the offsets of its own
comparators at power-up. It converts 0.75 to 1.55 V, set by two bench references, so one LSB is
3.125 mV. A transmission-gate track-and-hold samples the input on a 10 pF MIM capacitor at the
falling clock edge. Fifteen coarse comparators on a 16-segment res_high_po ladder pick the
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
     - references, 0.75 V and 1.55 V; the ladder draws about 12.5 uA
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
     - output code, d7 the MSB, valid from 5 to 7 ns after the rising edge that ends its
       conversion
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
   * - + 4.0 to 5.4 ns
     - the coarse comparators fire, and their latches hold the thermometer
   * - + 3.7 to 4.8 ns more
     - the one-hot select settles and the fine string connects to segment k
   * - rising edge
     - the fine comparators fire
   * - + 4.9 to 6.8 ns
     - the output register takes d[7:0]
   * - + 6.9 to 9.6 ns
     - the string is released and precharged to vin, and tracking resumes

The delays are the logic bench's at the three corners and the four crossings (doc/crossings.rst).

Calibration starts when rst_n is released. cal_seq raises cal, which the core takes at the next
falling edge of its select enable. Every comparator then sees its own reference on both inputs
and the fine string is held on segment 8. The sequencer searches all thirty trim words at once,
the sign first and then magnitude bits 3 to 0, each decision the majority of three samples taken
after the new word has settled. Calibration ends about 22 cycles after reset release, when cal
falls and done rises. Codes are valid from the first conversion after done. The trim words stay
until the next reset, and the sequencer is idle in conversion.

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

The figures below are given at the three corners of the sign-off, tt (1.8 V, 27 C), ss_cold
(slow transistors, 1.71 V, -20 C, high res and cap) and ff_hot (fast transistors, 1.89 V, 85 C,
low res and cap).
