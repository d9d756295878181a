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
R_S to 4.0 kOhm (R_F = 202 R_S) kept the switches within 1% of R_S and brought this to
0.36 mV with the other settings unchanged.

String-side dummies were not used
---------------------------------

A dummy on f0 or f16 for each segment switch is on whenever its own segment is not selected,
so fifteen dummy channels sit on each string end during every conversion. For half-size
dummies of the lvt pfets that is about 4 pF per end, which would slow the recovery more than
the cancelled charge helps. We rejected them on that estimate without simulating them.

Floating string ends leak into the coarse taps
----------------------------------------------

When pre falls, the 240 um precharge pfet lifted the floating string ends by 200 to 300 mV.
With vin near vrefh the ends rose to about 1.8 V, level with the gates of the off segment
pfets, and the wide lvt pfets of t4..t7 leaked into their taps. The coarse taps were 61 mV
off at tt and 212 mV off at ff_hot (vin at 1.525 V), exactly when the coarse comparators
decide. The precharge pfet is now 105 um, so the ends rise less. The charge it no longer
supplies now comes from long nfets in the t4..t10 switches and from regular-Vt pfets on
t10..t16, which draw less charge. The kick is now 0.1 mV at tt and ss_cold. At ff_hot it is
still tens of mV for inputs in the top two segments, because the lvt leakage at 85 C is
larger.

Charge balance depends on the segment level
-------------------------------------------

The precharge pfet releases more charge the higher vin is, while the segment switches draw
the most charge around 1.0 V, where they are widest. With the precharge pfet alone, segments
t4..t8 ended under-compensated (fine taps low by up to 0.5 mV at 440 ns) and t10..t12
over-compensated (up to 0.35 mV high). The long nfets were sized per tap to flatten this.
The sizing is sensitive: a 0.1 change in the nfet width ratio moves the error of a segment
by about 0.3 mV, and the nfet channel is weaker at ss_cold than at tt.

Top-of-segment precharge still settles slowly
---------------------------------------------

When vin sits at the top of its segment, f0 starts 50 mV above t_k while f16 is already at
t_k+1. This charge does not cancel between the two ends. It spreads over the ladder like
the switch charge does, and the fine taps are still 0.5 mV (tt) to 0.9 mV (ss_cold) off at
440 ns in this case. Only a smaller capacitance on the string ends would help, and the long
nfets added to it. Not solved.

Track-and-hold pedestal
-----------------------

With the 500 Ohm switch the signal-dependent pedestal was 0.4 to 0.75 mV, whatever the
dummy ratio. Halving the switch to about 1 kOhm halves the channel charge. It still settles
to 0.23 mV in 200 ns at ss_cold. The best dummy ratio then moved back down to 0.55. With
0.7 dummies the pedestal was 0.37, 0.22 and 0.48 mV at tt, ss_cold and ff_hot, and with
0.55 dummies it is 0.20, 0.05 and 0.17 mV.

String ends leaked from vin at fast, hot and 1.71 V
---------------------------------------------------

At ff, 1.71 V and 85 C the whole converter read 1.524 V as code 245 instead of 247, with vhold
6.5 mV below its input. While the string ends sit on vin during precharge, every off segment
pfet between a string end near vrefh and a lower tap has its gate only 0.15 to 0.2 V above its
source, and the 1950 um of lvt pfets on each end leaked into the taps through vin's 1 kOhm
source. The ladder bench's precharge window at 10 mV above vrefh read 10.1 uA from vin there
(0.29 uA at ff_hot with dvdd at 1.89 V), and the same current kicked the coarse taps by 164 to
249 mV. Resizing could not help, because off-leakage times on-resistance does not change with
width.

The segment switches are now native nfets (nfet_03v3_nvt, L = 0.5) up to 1.3 V, with
regular-Vt pfets at L = 0.18, one finger below 1.15 V and wider above, taking over near vrefh.
The native nfet's gate sits 0.74 V or more below both of its terminals when off, and near 1.0 V
it conducts about five times better than the lvt pfet did, so the switches got smaller as well.
The precharge nfet stayed lvt, because a native one conducts from an input below about 0.6 V
while the string converts. In the ladder bench the string ends now draw at most 0.044 uA at
10 mV beyond either reference, the coarse kick is under 0.3 mV at every corner, and the switches
stay under 0.87 % of R_S. Figures and runs are in doc/crossings.rst.

Native switches turn off late
-----------------------------

A native nfet conducts until its gate is near 0.4 V, well below an inverter's trip point, and
the wide pfets near vrefh now hang on sel_b15 with 0.75 pF. With coarse_enc's old drivers the
logic bench found the top pfets still on 0.5 to 0.7 ns after the precharge had started. The
drivers are now sized for the new gate loads, and the bench judges break-before-make at the
levels where the switches pass 10 kOhm (bbm_margin_ns 0.12 to 0.32 ns).
