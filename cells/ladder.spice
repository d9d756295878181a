* Reference ladder with a floating fine string

.subckt ladder vin vrefh vrefl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ pre pre_b avdd avss

* coarse segments
* Width 5.73 um keeps one segment's mismatch near 0.1%, so the worst tap stays under
* 0.35 mV at 3 sigma. The length gives 4.0 kOhm at typical, the lowest R_S that still
* leaves the switches within 1% of it. A lower R_S speeds the recovery of the whole ladder.
xrs0 vrefl t1 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs1 t1 t2 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs2 t2 t3 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs3 t3 t4 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs4 t4 t5 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs5 t5 t6 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs6 t6 t7 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs7 t7 t8 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs8 t8 t9 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs9 t9 t10 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs10 t10 t11 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs11 t11 t12 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs12 t12 t13 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs13 t13 t14 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs14 t14 t15 avss sky130_fd_pr__res_high_po w=5.73 l=69.48
xrs15 t15 vrefh avss sky130_fd_pr__res_high_po w=5.73 l=69.48

* fine string
* Narrowest poly for the least parasitic capacitance. 16 x 50.6 kOhm makes R_F = 202 R_S.
xrf0 f0 f1 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf1 f1 f2 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf2 f2 f3 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf3 f3 f4 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf4 f4 f5 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf5 f5 f6 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf6 f6 f7 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf7 f7 f8 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf8 f8 f9 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf9 f9 f10 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf10 f10 f11 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf11 f11 f12 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf12 f12 f13 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf13 f13 f14 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf14 f14 f15 avss sky130_fd_pr__res_high_po w=0.35 l=50.5
xrf15 f15 f16 avss sky130_fd_pr__res_high_po w=0.35 l=50.5

* segment switches
* A switch only ever closes onto its own tap, so each one is sized for that tap's level:
* 37.5 Ohm at ss_cold with the pfet body on vrefh, drains on the string side. Below
* 0.9 V the nfet carries the current, from 0.95 V up the pfet does, and the partner device
* is one finger, except on t4..t10 (below). Uniform switches sized for the 1.0 V worst
* case would double the capacitance on f0 and f16, which sets the settling of the middle
* taps. From t10 up the pfets are regular-Vt at L = 0.15. They draw about a fifth of the
* lvt channel charge for the same resistance and leak far less when a floating string end
* rises above vrefh.
* On t4..t10 the nfet is a long device that mostly balances charge. Its channel and overlap
* charge, taken when sel_k rises, offsets the hole charge the wide pfet takes at the same
* edge. The width rises with the tap because the nfet channel fades towards 1.2 V.
xnb0 f0 sel0 vrefl avss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xpb0 f0 sel_b0 vrefl vrefh sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnt0 f16 sel0 t1 avss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xpt0 f16 sel_b0 t1 vrefh sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xnb1 f0 sel1 t1 avss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xpb1 f0 sel_b1 t1 vrefh sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xnt1 f16 sel1 t2 avss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7
xpt1 f16 sel_b1 t2 vrefh sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=12 ad=13.05 as=15.22 pd=93.48 ps=109.1
xnb2 f0 sel2 t2 avss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7
xpb2 f0 sel_b2 t2 vrefh sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=12 ad=13.05 as=15.22 pd=93.48 ps=109.1
xnt2 f16 sel2 t3 avss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201
xpt2 f16 sel_b2 t3 vrefh sky130_fd_pr__pfet_01v8_lvt w=225 l=0.35 nf=30 ad=32.62 as=34.8 pd=233.7 ps=249.3
xnb3 f0 sel3 t3 avss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201
xpb3 f0 sel_b3 t3 vrefh sky130_fd_pr__pfet_01v8_lvt w=225 l=0.35 nf=30 ad=32.62 as=34.8 pd=233.7 ps=249.3
xnt3 f16 sel3 t4 avss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xpt3 f16 sel_b3 t4 vrefh sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=48 ad=52.2 as=54.37 pd=373.9 ps=389.5
xnb4 f0 sel4 t4 avss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xpb4 f0 sel_b4 t4 vrefh sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=48 ad=52.2 as=54.37 pd=373.9 ps=389.5
xnt4 f16 sel4 t5 avss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xpt4 f16 sel_b4 t5 vrefh sky130_fd_pr__pfet_01v8_lvt w=330 l=0.35 nf=44 ad=47.85 as=50.02 pd=342.8 ps=358.3
xnb5 f0 sel5 t5 avss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xpb5 f0 sel_b5 t5 vrefh sky130_fd_pr__pfet_01v8_lvt w=330 l=0.35 nf=44 ad=47.85 as=50.02 pd=342.8 ps=358.3
xnt5 f16 sel5 t6 avss sky130_fd_pr__nfet_01v8_lvt w=135 l=0.5 nf=27 ad=20.3 as=20.3 pd=148.1 ps=148.1
xpt5 f16 sel_b5 t6 vrefh sky130_fd_pr__pfet_01v8_lvt w=270 l=0.35 nf=36 ad=39.15 as=41.32 pd=280.4 ps=296
xnb6 f0 sel6 t6 avss sky130_fd_pr__nfet_01v8_lvt w=135 l=0.5 nf=27 ad=20.3 as=20.3 pd=148.1 ps=148.1
xpb6 f0 sel_b6 t6 vrefh sky130_fd_pr__pfet_01v8_lvt w=270 l=0.35 nf=36 ad=39.15 as=41.32 pd=280.4 ps=296
xnt6 f16 sel6 t7 avss sky130_fd_pr__nfet_01v8_lvt w=145 l=0.5 nf=29 ad=21.75 as=21.75 pd=158.7 ps=158.7
xpt6 f16 sel_b6 t7 vrefh sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=32 ad=34.8 as=36.97 pd=249.3 ps=264.9
xnb7 f0 sel7 t7 avss sky130_fd_pr__nfet_01v8_lvt w=145 l=0.5 nf=29 ad=21.75 as=21.75 pd=158.7 ps=158.7
xpb7 f0 sel_b7 t7 vrefh sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=32 ad=34.8 as=36.97 pd=249.3 ps=264.9
xnt7 f16 sel7 t8 avss sky130_fd_pr__nfet_01v8_lvt w=145 l=0.5 nf=29 ad=21.75 as=21.75 pd=158.7 ps=158.7
xpt7 f16 sel_b7 t8 vrefh sky130_fd_pr__pfet_01v8_lvt w=210 l=0.35 nf=28 ad=30.45 as=32.62 pd=218.1 ps=233.7
xnb8 f0 sel8 t8 avss sky130_fd_pr__nfet_01v8_lvt w=145 l=0.5 nf=29 ad=21.75 as=21.75 pd=158.7 ps=158.7
xpb8 f0 sel_b8 t8 vrefh sky130_fd_pr__pfet_01v8_lvt w=210 l=0.35 nf=28 ad=30.45 as=32.62 pd=218.1 ps=233.7
xnt8 f16 sel8 t9 avss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.5 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7
xpt8 f16 sel_b8 t9 vrefh sky130_fd_pr__pfet_01v8_lvt w=202.5 l=0.35 nf=27 ad=30.45 as=30.45 pd=218.1 ps=218.1
xnb9 f0 sel9 t9 avss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.5 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7
xpb9 f0 sel_b9 t9 vrefh sky130_fd_pr__pfet_01v8_lvt w=202.5 l=0.35 nf=27 ad=30.45 as=30.45 pd=218.1 ps=218.1
xnt9 f16 sel9 t10 avss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpt9 f16 sel_b9 t10 vrefh sky130_fd_pr__pfet_01v8 w=277.5 l=0.15 nf=37 ad=41.32 as=41.32 pd=296 ps=296
xnb10 f0 sel10 t10 avss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpb10 f0 sel_b10 t10 vrefh sky130_fd_pr__pfet_01v8 w=277.5 l=0.15 nf=37 ad=41.32 as=41.32 pd=296 ps=296
xnt10 f16 sel10 t11 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpt10 f16 sel_b10 t11 vrefh sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=30 ad=32.62 as=34.8 pd=233.7 ps=249.3
xnb11 f0 sel11 t11 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb11 f0 sel_b11 t11 vrefh sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=30 ad=32.62 as=34.8 pd=233.7 ps=249.3
xnt11 f16 sel11 t12 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpt11 f16 sel_b11 t12 vrefh sky130_fd_pr__pfet_01v8 w=195 l=0.15 nf=26 ad=28.27 as=30.45 pd=202.5 ps=218.1
xnb12 f0 sel12 t12 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb12 f0 sel_b12 t12 vrefh sky130_fd_pr__pfet_01v8 w=195 l=0.15 nf=26 ad=28.27 as=30.45 pd=202.5 ps=218.1
xnt12 f16 sel12 t13 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpt12 f16 sel_b12 t13 vrefh sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=24 ad=26.1 as=28.27 pd=187 ps=202.5
xnb13 f0 sel13 t13 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb13 f0 sel_b13 t13 vrefh sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=24 ad=26.1 as=28.27 pd=187 ps=202.5
xnt13 f16 sel13 t14 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpt13 f16 sel_b13 t14 vrefh sky130_fd_pr__pfet_01v8 w=157.5 l=0.15 nf=21 ad=23.92 as=23.92 pd=171.4 ps=171.4
xnb14 f0 sel14 t14 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb14 f0 sel_b14 t14 vrefh sky130_fd_pr__pfet_01v8 w=157.5 l=0.15 nf=21 ad=23.92 as=23.92 pd=171.4 ps=171.4
xnt14 f16 sel14 t15 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpt14 f16 sel_b14 t15 vrefh sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=20 ad=21.75 as=23.92 pd=155.8 ps=171.4
xnb15 f0 sel15 t15 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb15 f0 sel_b15 t15 vrefh sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=20 ad=21.75 as=23.92 pd=155.8 ps=171.4
xnt15 f16 sel15 vrefh avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpt15 f16 sel_b15 vrefh vrefh sky130_fd_pr__pfet_01v8 w=142.5 l=0.15 nf=19 ad=21.75 as=21.75 pd=155.8 ps=155.8

* precharge
* The pfet is wider than the precharge needs. The channel charge it leaves on f0 and f16
* when pre falls returns the rest of what the segment pfets draw when sel_k rises. Any
* wider lifts the floating ends near vrefh far enough to leak into the coarse taps. The nfet
* only has to reach 0.75 V behind the 1 kOhm input source.
xnpb f0 pre vin avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xppb f0 pre_b vin vrefh sky130_fd_pr__pfet_01v8_lvt w=105 l=0.35 nf=14 ad=15.22 as=17.4 pd=109.1 ps=124.6
xnpt f16 pre vin avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xppt f16 pre_b vin vrefh sky130_fd_pr__pfet_01v8_lvt w=105 l=0.35 nf=14 ad=15.22 as=17.4 pd=109.1 ps=124.6

.ends ladder
