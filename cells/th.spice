* Track and hold onto a 10 pF MIM capacitor

.subckt th vin vhold trk trk_b avdd avss vrefh

* switch
* About 1 kOhm at mid scale, still settling well inside 200 ns. Half the 500 Ohm gate's
* channel charge halves the input-dependent part of the pedestal. Above 1.0 V the pfet
* carries the current, so it is the wider one.
xn vin trk vhold avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp vin trk_b vhold vrefh sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dummies on the hold side
* Slightly over half the switch. With the 1 kOhm source on the input side a little more than
* half of the channel charge goes to vhold at trk falling.
xnd vhold trk_b vhold avss sky130_fd_pr__nfet_01v8_lvt w=1.65 l=0.15 nf=1 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xpd vhold trk vhold vrefh sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38

* hold capacitor, 10 pF at 2 fF/um2
xch vhold avss sky130_fd_pr__cap_mim_m3_1 w=70 l=71

.ends th
