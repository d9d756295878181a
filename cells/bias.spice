* Comparator bias: diode for the 10 uA reference

.subckt bias ibias nbias avdd avss

* Same length as the comparator tails, so 10 uA here gives 6 uA in a w=24 tail.
xmd ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* gate line
* A short poly resistor isolates the diode from kicks that the 30 tails couple back.
xrg ibias nbias avss sky130_fd_pr__res_high_po_0p35 l=2

.ends bias
