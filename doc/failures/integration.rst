Whole-converter integration failures
====================================

Sequencer outputs wider than 32 bits
------------------------------------

The first d_cosim wrapper gave cal_seq one 152-bit output port. With Icarus (ivlng) the run
hung, and a 64-bit port came out with its bits scrambled, while a 32-bit port worked. The
wrapper (benches/cal_seq_cosim.sv) now hands the outputs out as five ports of at most 32
bits. Note that d_cosim maps each port most significant bit first, and the ports follow one
another in declaration order.

Core subcircuit left unpowered
------------------------------

The first whole-converter run at tt gave code 0 for every level, and every logic net sat at
0 V while dvdd was 1.8 V. The core was then a .subckt with 198 ports (150 of them trim
lines). ngspice 45 accepts a subcircuit with 100 or more ports without a message but leaves
its nets unconnected inside: a test with a clkgen behind 95 ports worked and behind 99 ports
did not. cells/adc_core.spice is now a netlist included at the top level of the deck, and
its ports are plain nets. The leaf blocks all stay under 100 ports (coarse_enc has 90).
