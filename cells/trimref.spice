* Trim reference: the comparators' trim sinks carry a current set by vrefh - vrefl across res_high_po

.subckt trimref ntrim vrefh vrefl avdd avss

* reference resistor, about 245 kOhm at tt, so about 3.3 uA from vrefh
* The same 0.35 um res_high_po as the comparators' Rs, so that the unit current times Rs holds
* over the res corners and temperature.
xrt vrefh x avss sky130_fd_pr__res_high_po_0p35 l=240

* x held at vrefl
* xp2 repeats the gate-source voltage of xp1 at the same current density, so x sits within
* 11 mV of vrefl at every corner. lvt and wide for headroom: vrefl - |vgs| is only 0.11 V at
* ss, -20 C, where xm1 still has to sink. l=2 keeps the two pfets' unequal drain voltages from
* moving x.
xp2 a g x x sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xp1 g g vrefl vrefl sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58

* fold into an lvt diode
* a stays at 0.45 to 0.57 V, which leaves xp2 0.19 V at least. xm1 feeds xp1 half of xp2's
* current from the same gate, so the block biases itself and x does not depend on ibias.
xma a a avss avss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1 g a avss avss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb b a avss avss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
* With no current, x sits on vrefh, a on avss, and g can be left above vrefl by the ramp, which
* holds xp2 off. xms then pulls g down into a. Running, its gate stands at most 0.3 V above its
* source, so it draws nothing that matters.
xms g x a avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror into the gate line, 3.75 times the fold's current
xpd b b avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm ntrim b avdd avdd sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* gate line diode
* Short on purpose. Its threshold rolls off more at ss than at ff, so the l=20 sinks draw
* relatively more at ss and cold, which cancels the rise of the pair's 1/gm with temperature.
* At l=2 the step still spread 1.29 times from ss_cold to ff_hot, at l=0.5 about 1.02 times.
xmd ntrim ntrim avss avss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=4 mult=4 ad=0.73 as=0.73 pd=5.58 ps=5.58

.ends trimref
