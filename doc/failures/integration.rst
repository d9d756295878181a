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

Whole-converter run far too slow
--------------------------------

The first working whole-converter deck took 8 minutes of transient for the first 8 us, so a
100 us run would have taken about two hours. ngspice prints "Reducing trtol to 1 for xspice
'A' devices" when a deck holds bridges or d_cosim, and with trtol at 1 the truncation error
control took far more time points than with the default 7 (9270 against 3303 accepted
points, 57000 against 22000 iterations for the same 8 us). KLU alone saved a third of the
time per iteration.

Putting trtol back to 7 (``.options xtrtol=7``) broke the comparators. In the comp bench the
residual offset over ten samples at tt went from 0.1 to 0.6 mV to 28 to 33 mV, because the
latch decision then depends on the step the integrator happens to take at the firing edge.
A sweep of four samples each gave 0.2 to 0.6 mV at xtrtol=2, 0.1 to 0.7 mV at 3 and 3 to
10 mV at 4. The deck uses ``.options klu xtrtol=2``, which keeps a wide margin from that
edge. Tight tolerances (reltol=1e-5) ran past 40 minutes and are not used.

Operating point lost under mismatch
-----------------------------------

In the CI run of commit efe9371 the tt sample 2 run of the whole converter stopped before the
transient with "Transient op failed, timestep too small", while the other five runs started.
With the same deck and seed, dropping KLU let the transient operating point converge, and so
did KLU with ``rshunt=1e12``; without KLU and with rshunt, true gmin stepping converged. Each
trial took 3 to 4 minutes for the operating point alone. The power-up ramp described below
replaced these fixes: the operating point is now found with every source at zero.

False operating point with the supplies up
------------------------------------------

With ``.options bypass=1`` the transient operating point of the whole converter converged to a
solution with every logic net near 0.7 V, the coarse taps at 0.70 V (below vrefl) and 0.3 A
drawn from dvdd. The ``op`` command found the same solution without bypass. Every latch, flip-flop
and the delay line's loop has a metastable equilibrium, and a crossed solution of all of them is a
valid DC point that Newton can land on. The adc bench now ramps every supply, reference, the bias
current, the input and the clock from zero over 100 ns, with reset asserted. The operating point
is then the unpowered circuit, which converges at once at every corner and sample, and the latches
settle during the ramp from their own mismatch. The bench fails if the log shows a failed stepping
or a transient operating point.

Delays that end in a quiet stretch
----------------------------------

To cut the time points we tried clkgen with poly-resistor and MIM delays in place of the kit
delay line. The run took a third of the points, and the codes came out wrong. ngspice grows its
step by two each time while nothing moves, and took steps of 2 to 6 ns straight through the
buffer edge, the fire edge and the StrongARM decision that followed the RC delay. A comparator
with 700 mV across its inputs then resolved the wrong way. Placing the coarse fire at the clock
edge did not help, because the register clock and sel_en still came after a quiet stretch, and a
flip-flop of the output register changed state inside a 1.1 ns step with its clock steady. A
1 ns step cap gave the right codes at 1160 points a cycle. Tighter charge tolerance
(chgtol 1e-17) tripled the points and still gave wrong codes.

The kit delay line does not have this problem, because every event after a clock edge happens
while its cells are switching, and the step stays near 50 ps. We kept the line and halved it to
ten cells (about 4.5 ns a pass), which halves the active window after each edge. The clock
phases are listed in the logic bench's figures at every corner.

Bypass froze the settling of the taps
-------------------------------------

With ``bypass=1`` in the shared setting, the ladder bench read 1.66 mV of fine-tap settling at
440 ns and 0.83 mV of coarse kick at tt, against 0.46 and 0.16 mV at trtol 1 and reltol 1e-5,
and the comp bench read 1.62 mV of residual at ff_hot sample 1 against 0.52 mV without it.
ngspice skips a device whose terminal voltages moved less than reltol times the voltage, about
1.5 mV on a tap at 1.2 V, so a node settling slowly stops short. The calibration check had not
shown it, because the fine string stays on segment 8 through the whole search. Bypass is now
off in every bench.

KLU and the comp bench
----------------------

With the KLU solver the comp bench stopped at the first level change after calibration
(30.2 us) with "timestep too small", on the node vrefh or on the clock source, in one of ten
samples at ff_hot and in every run fired from the kit cells. The sparse solver runs the same
deck to the end in 28 s. KLU changes no tolerance, so only the adc bench, whose 2500-MOSFET
matrix it solves fastest, adds it to the configuration's setting.
