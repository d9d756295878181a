Ladder and track-and-hold failures
==================================

Precharge switch threw the string off
-------------------------------------

The first cut used the same large transmission gate for precharge as for the segment
switches. When pre fell, its pfet channel charge lifted f0 and f16 about 170 mV above vin,
so the string started far from its segment. Shrinking the precharge gate fixed the start
level but left the charge drawn by the segment pfet at sel_k rising uncompensated (taps
pulled down 100 to 140 mV). The precharge pfet is now 240 um on purpose, so its released
charge offsets most of that draw. The balance depends on the input level, which is why the
residual varies from segment to segment.

Fine taps settle too slowly for 440 ns
--------------------------------------

Meeting 1% of R_S at ss_cold near 1.0 V needs a pfet_01v8_lvt of about 360 um, and sixteen
such switches on f0 and f16 load each string end with 3.1 pF. Behind the 20 kOhm source
impedance of the middle taps this gave a 200 ns recovery and 4 mV error at 440 ns. Sizing
every switch for the one tap level it ever closes onto halved that capacitance (recovery
near 130 ns), but the fine taps are still 2.2 to 2.5 mV off at 440 ns, against a 0.31 mV
target. Note that the error amplitude scales with the switch charge and the time constant
with the switch capacitance, so lowering R_S does not help. Only a larger switch resistance,
a charge-cancelling switch scheme or a lower-impedance reference can close the gap.

Ladder current read from vrefh
------------------------------

R_S was first taken from the vrefh current, which also supplies the pfet wells and the
tap recovery. It read 2% low. The bench now reads the bottom segment with the vrefl current
in a window where no string end touches it.

Track-and-hold pedestal depends on the input
---------------------------------------------

With half-size dummies the pedestal still grows by 0.6 to 0.75 mV from 0.75 V to 1.55 V,
against a 0.3 mV budget. Matching the buffer and inverter delays did not help. Dummies of
0.7 times the switch brought it to 0.4 to 0.5 mV, so the split of the channel charge is not
50/50 with the 1 kOhm source on the input side.

Ladder settling is set by the whole ladder, not one tap
-------------------------------------------------------

With the 30 real comparators on the taps, the charge a segment switch draws when sel_k rises
does not stay at t_k. It spreads over every tap, because each tap carries the tap-side
capacitance of its two large switches, and it decays with the slowest mode of the ladder,
about 100 ns at R_S = 5 kOhm. At tt the fine taps were still 1.0 mV off at 440 ns. Lowering
R_S to 4.0 kOhm (R_F = 202 R_S) kept the switch sizes within 1% of R_S and brought this to
0.36 mV with the other settings unchanged.

String-side dummies were not used
---------------------------------

A dummy on f0 or f16 for each segment switch is on whenever its own segment is not selected,
so fifteen dummy channels sit on each string end during every conversion. For half-size
dummies of the lvt pfets that is about 4 pF per end, which would slow the recovery more than
the cancelled charge helps. The precharge pfet stays the only charge compensation.

Floating string ends leak into the coarse taps
----------------------------------------------

When pre falls, the precharge pfet lifts the floating string ends by 200 to 300 mV. With vin
near vrefh the ends rose to about 1.8 V, above the gates of the off segment pfets, and the
wide lvt pfets of t4..t7 leaked into their taps. The coarse taps were 61 mV off at tt and
212 mV off at ff_hot exactly when the coarse comparators decide. Regular-Vt pfets (L = 0.15)
on t10..t16 carry about a fifth of the channel charge for the same resistance, so the
precharge pfet could shrink from 240 to 210 um. This is still 23 mV at tt. A 120 um
precharge pfet removed it at tt (0.3 mV) but left 48 mV at ff_hot and pushed the fine taps
to 0.8 mV at 440 ns. Not solved. The coarse kick and the charge balance pull the precharge
size in opposite directions.

Charge balance depends on the segment level
-------------------------------------------

The precharge pfet releases more charge the higher vin is, while the segment switches draw
the most charge around 1.0 V, where they are widest. Segments t4..t8 end under-compensated
(fine taps low by up to 0.5 mV at 440 ns) and t10..t12 over-compensated (up to 0.35 mV
high), at every corner.

Smaller track-and-hold switch
-----------------------------

Halving the switch to about 1 kOhm (settling is still 0.23 mV at 200 ns at ss_cold) with
0.7 dummies gave a signal-dependent pedestal of 0.37, 0.22 and 0.48 mV at tt, ss_cold and
ff_hot, against 0.3 mV. The pedestal is not monotonic in the input, so a single dummy ratio
cannot null it at every corner.
