* Trimmed comparator: degenerated preamplifier into a StrongARM latch

.subckt comparator vin ref cref cal cal_b fire trim4 trim3 trim2 trim1 trim0 outp outn nbias ntrim avdd avss vrefh

* input switches
* inp only drives a gate, so the width is set by the on-resistance near 1.15 V, where
* neither half of the gate conducts well at 1.71 V. The calibration switches take their
* input from cref, which the converter ties to the same tap as ref. The comp bench offsets
* cref to read the offset in calibration mode.
xsvn inp cal_b vin avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsvp inp cal vin vrefh sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn inp cal cref avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp inp cal_b cref vrefh sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier pair
* The bodies sit on the common node, so the pair sees no body effect as the input common mode
* moves from 0.75 to 1.55 V. Wide and short keeps vgs low for tail headroom at 0.75 V.
xm1 d1 inp s1 tail sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 d2 ref s2 tail sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* source degeneration
* Near half of 1/gm of the pair, for a gain near 4. The trim step is I_unit*(1/gm + Rs), and
* the unit is set across res_high_po in the trim reference, so the Rs part holds over the res
* corners while the 1/gm part still grows with temperature. At the full 1/gm the gain was 2.9
* and the latch offset reached the input as 0.9 mV of drift over the common mode.
* Each is drawn as two equal segments of l=4.875 in series, interleaved with the other side's.
xrs1a s1 sd1 avss sky130_fd_pr__res_high_po_0p35 l=4.875
xrs1b sd1 tail avss sky130_fd_pr__res_high_po_0p35 l=4.875
xrs2a s2 sd2 avss sky130_fd_pr__res_high_po_0p35 l=4.875
xrs2b sd2 tail avss sky130_fd_pr__res_high_po_0p35 l=4.875

* tail, 6 uA
* l=8 because the tail node follows the input common mode. At l=2 the current moved enough
* from 0.75 to 1.55 V to shift the latch's trip by 0.55 mV at the input.
xmt tail nbias avss avss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* loads, 125 kOhm each, tapped a quarter of the way down
* Trim current enters at the tap, so only RLa converts it; a unit can then be four times
* larger than it would be at the drain, which keeps the sink lengths reasonable.
* RLa is one segment of l=30.5 and RLb (l=91.5) three in series, so that all eight segments
* of the two loads are one unit and interdigitate.
xrla1 avdd tap1 avss sky130_fd_pr__res_high_po_0p35 l=30.5
xrlb1a tap1 rl1a avss sky130_fd_pr__res_high_po_0p35 l=30.5
xrlb1b rl1a rl1b avss sky130_fd_pr__res_high_po_0p35 l=30.5
xrlb1c rl1b d1 avss sky130_fd_pr__res_high_po_0p35 l=30.5
xrla2 avdd tap2 avss sky130_fd_pr__res_high_po_0p35 l=30.5
xrlb2a tap2 rl2a avss sky130_fd_pr__res_high_po_0p35 l=30.5
xrlb2b rl2a rl2b avss sky130_fd_pr__res_high_po_0p35 l=30.5
xrlb2c rl2b d2 avss sky130_fd_pr__res_high_po_0p35 l=30.5

* kickback shunts, 100 fF per side
* The latch fires a common-mode step into d1 and d2 that reaches inp and ref through the
* pair's Cgd. In conversion inp sits on the hold capacitor and ref on a tap of up to 16 kOhm
* (coarse) or 200 kOhm (fine), while calibration has both on the tap, so the step shows up
* as an offset in conversion only. At 50 fF that was 0.25 mV on a 16 kOhm tap at ff_hot, at
* 100 fF 0.1 mV at most. The preamp pole moves to about 13 ns.
xcd1 d1 avss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcd2 d2 avss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* trim sinks, binary weighted as parallel copies of one unit
* Sinks of different widths do not scale: the narrow-width effect left a w=0.84 unit at 0.7
* of a w=6.72 sink's current per um, so the step across the 7 to 8 carry was two units.
* mult= with m= gives the copies their own mismatch, one draw scaled by 1/sqrt(mult).
* A w=1.45 unit gives a step of 1.1 to 1.25 mV with the degeneration above.
xmu0 u0 ntrim avss avss sky130_fd_pr__nfet_01v8 w=1.45 l=20 m=1 ad=0.42 as=0.42 pd=3.48 ps=3.48
xmu1 u1 ntrim avss avss sky130_fd_pr__nfet_01v8 w=1.45 l=20 m=2 mult=2 ad=0.42 as=0.42 pd=3.48 ps=3.48
xmu2 u2 ntrim avss avss sky130_fd_pr__nfet_01v8 w=1.45 l=20 m=4 mult=4 ad=0.42 as=0.42 pd=3.48 ps=3.48
xmu3 u3 ntrim avss avss sky130_fd_pr__nfet_01v8 w=1.45 l=20 m=8 mult=8 ad=0.42 as=0.42 pd=3.48 ps=3.48
* The half unit is two units in series, which halves the current for any width offset.
xmuh uh ntrim uhs avss sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.42 as=0.42 pd=3.48 ps=3.48
xmuhs uhs ntrim avss avss sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.42 as=0.42 pd=3.48 ps=3.48

* trim enables
xme0 tsum trim0 u0 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xme1 tsum trim1 u1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xme2 tsum trim2 u2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xme3 tsum trim3 u3 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The half unit runs only in conversion, which centres the search's truncation error.
xmeh tsum cal_b uh avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sign steering
* Sign high pulls the sum from the ref side, raising the trip point. The PMOS needs no
* inverted sign because it passes the high tap voltage well with its gate low.
xmsn tap2 trim4 tsum avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp tap1 trim4 tsum avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch input and clock
* The input pair stays long (l=1) for its mismatch, which reaches the input divided by the
* preamp gain near 4. xmlt is wide so that lt falls fast against its drawn wiring load. A
* wider, shorter input pair decided faster in schematic trials with lumped wiring loads, but
* it moved the offset between calibration and conversion, so it was not taken.
xmlt lt fire avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1 x1 d1 lt avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 x2 d2 lt avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regeneration, l=0.5 against mismatch and w=2 for gm over the wiring load
xmn1 la lb x1 avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 lb la x2 avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 la lb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 lb la avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
xmr1 la fire avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 lb fire avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 x1 fire avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 x2 fire avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffers
* The SR latch loads its two inputs unequally, depending on the state it holds. Equal
* minimum inverters keep that state-dependent load off la and lb.
xmbn1 ba la avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbp1 ba la avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbn2 bb lb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbp2 bb lb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmon1 outp ba avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmop1 outp ba avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmon2 outn bb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmop2 outn bb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends comparator
