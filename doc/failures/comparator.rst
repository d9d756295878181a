Comparator design failures
==========================

Half-unit sink longer than the model bins
-----------------------------------------

The half unit was first drawn as w=0.84, l=40 so that it would be exactly half of a
w=0.84, l=20 unit. ngspice stopped with "could not find a valid modelname" because the
sky130 nfet_01v8 bins end at l=20. The half unit is now w=0.5, l=20, which gives 0.48 of a
unit at typical once the narrow-width effect is included.

d_cosim port order
------------------

The first bench listed the cosim nodes LSB first, so clk landed on the wrong bit and cal
never rose. d_cosim maps a vector port MSB first (the first node in the bracket is the
highest bit), so the bench now lists the nodes in that order.

Latch threshold set by integration error
----------------------------------------

With ngspice's default tolerances the latch tripped about 16 mV below zero preamp output in
calibration and about 19 mV above it in conversion. The calibration then fixed the wrong
offset, and the residual at 0.75 V and 1.55 V reached about 30 mV. The preamp output
differs by only a few mV near the threshold, and the default reltol leaves integration
error of that order at the instant the latch fires. With ``.option reltol=1e-5 vntol=1e-8
abstol=1e-14`` in the bench, the latch trips within 0.1 mV of zero in both modes. The run
still takes about 35 s.

While chasing this we also added 50 fF MIM shunts on d1 and d2, and minimum inverters
between the latch and its output pins. Both were kept. The shunts keep the fire step small
where it couples through the pair's Cgd into inp and ref. The inverters keep the SR latch's
state-dependent input load off the regenerating nodes.

Latch mismatch dominated the raw offset
---------------------------------------

The first cut used a w=1, l=0.15 latch input pair and 0.84/0.15 cross-coupled devices
behind a preamp gain near 2.4. Ten mismatch samples at tt gave a raw offset from -16.5 to
29.3 mV (sigma 13.6 mV), beyond the 17 mV trim range, and a residual of up to 11.7 mV. The
latch pair is now w=2, l=1 and the cross-coupled devices are w=1, l=0.5. The loads went
from 100 to 125 kOhm, which raises the gain to about 3. The raw offset sigma dropped to
2.9 mV and the worst residual over ten seeds to 0.67 mV.

Trim step after the load change
-------------------------------

Raising the loads to 125 kOhm while keeping the 25 kOhm tap section dropped the step from
1.12 to 0.90 mV. This is because the step scales with the tap section's share of the load,
not with its absolute value. The tap is back at a quarter of the load (30.5 + 91.5 um of
res_high_po_0p35), and the step is 1.11 to 1.14 mV at typical.

Bench control-language traps
----------------------------

``let x = (a > b)`` in a .control block is read as output redirection to a file named
``b)``. The bench uses ``gt`` instead. ``compose v values $&a $&b`` read a negative
second value as a subtraction and built one element, so the residual became the sum of the
three offsets. The maximum is now formed as (a + b + abs(a - b))/2.

Offsets read at a 5 MHz bench clock
-----------------------------------

To save time the comp bench once ran its conversion searches at 5 MHz after calibrating at
1 MHz. At tt (schematic, samples 1 to 10, commit e12af19) the offset at word 0 then differed
between calibration and conversion by up to 0.39 mV, and at 1 MHz in both modes by at most
0.05 mV on the same samples. Something in the comparator does not settle within a 200 ns
period. The converter runs both at 1 MHz, so the bench now does too, which makes a comp run
about 2.5 times longer.

Tail current following the input common mode
--------------------------------------------

With the tail at w=6, l=2 the offset at the found word moved by up to 0.55 mV between 0.75
and 1.55 V of input common mode (tt sample 4, schematic). An ideal 6 uA tail in its place
brought that sample to 0.15 mV, so the tail's output conductance was the cause: its drain
follows the input common mode, the current changes, and the latch's trip moves with the
preamplifier's output common mode. The tail and the bias diode are now l=8 (w=24 and w=40),
and the worst drift over 30 samples is 0.25 mV.

Trim step spread over corners
-----------------------------

The trim step is the unit current times 1/gm + Rs. With the unit set across res_high_po in
the trim reference, the Rs part held, but 1/gm still rose with temperature, and with the gate
line's diode at l=2 the step read 1.02 mV at ss_cold and 1.33 mV at ff_hot (nominal). With
mismatch, one sample at ss_cold reached only 14.4 mV of positive range. The diode is now
l=0.5: its threshold rolls off more at ss than at ff, so the l=20 sinks draw relatively more
current where 1/gm is low. The step then reads 1.13, 1.13 and 1.15 mV at tt, ss_cold and
ff_hot (nominal, commit fb7fbba, run n60 of the comp bench).

The first short diode was a single w=2.5 finger on a fifth of today's current. It started
up in 18 to 20 us once the bench held the sinks' drains at 0 V as at power-up, because the
thirty comparators' sink gates are about 120 pF, and its own mismatch moved every
comparator's step together by about 6%. Four such fingers on 3.75 times the fold's current
settle in 5.5 to 6.5 us. A single w=10 finger at the same current density lost most of the
compensation (1.02 to 1.18 mV), because the narrow finger's width effect was part of it.

Capacitor on ref
----------------

A 200 fF MIM on each comparator's ref took the kick of the latch off the tap, and the
offset in conversion then matched calibration within 0.03 mV on 16 kOhm and 200 kOhm taps.
It also put 3 pF on the floating fine string, whose taps then stood 31 mV from their levels
440 ns after a segment change (ladder bench, tt). The capacitor was removed.
