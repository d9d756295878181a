* Track and hold onto a 10 pF MIM capacitor

.subckt th vin vhold trk trk_b avdd avss vrefl vrefh

* switch
* On a moving input the hold lags by R_on times the hold capacitor, and the part of that lag
* which moves with level distorts, so the sizes hold R_on flat at ss, 1.71 V, -20 C, where the
* gate drive is least. The nfet carries the current up to about 0.9 V and the pfet above it.
* Near 1.0 V both run short of drive, and the wide pfet keeps R_on there at 0.7 kOhm.
* The nfet's body is on vrefl, in an isolated p-well (deep n-well on avdd, not modelled), which
* cuts its body effect at mid scale and is safe because no node it passes falls below vrefl.
* lvt pfets start at l = 0.35.
xn vin trk vhold vrefl sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp vin trk_b vhold vrefh sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* dummies on the hold side
* With the 1 kOhm source on the input side more than half of the channel charge goes to vhold,
* and more of the pfet's, because trk_b rises a gate delay after trk falls. 0.55 of the nfet and
* 0.62 of the pfet keep the level-dependent pedestal lowest over the corners.
xnd vhold trk_b vhold vrefl sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
xpd vhold trk vhold vrefh sky130_fd_pr__pfet_01v8_lvt w=9.92 l=0.35 nf=1 ad=2.877 as=2.877 pd=20.42 ps=20.42

* hold capacitor, 10 pF at 2 fF/um2
xch vhold avss sky130_fd_pr__cap_mim_m3_1 w=70 l=71

.ends th
