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
* A switch only ever closes onto its own tap, so each is sized for that tap's level: about
* 28 Ohm at ss, 1.71 V, -20 C, under 1% of the smallest R_S (low res). The native nfet
* carries the current up to 1.3 V. With no threshold to speak of it conducts about five times
* better than an lvt pfet near 1.0 V, where the gate drive of every 1.8 V device runs out, and
* with its gate at 0 and both sides at 0.74 V or more it is off by 0.7 V, so the string ends
* leak almost nothing while they sit on vin. From 1.15 V up a wider regular-Vt pfet joins it
* and takes over near vrefh; below, the pfet is one finger. L = 0.18 cuts the pfet's
* off-leakage about a hundredfold against L = 0.15 for a third more resistance, so it stays
* off with its gate only 0.15 V above a string end at dvdd = 1.71 V.
xnb0 f0 sel0 vrefl avss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xpb0 f0 sel_b0 vrefl vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnt0 f16 sel0 t1 avss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xpt0 f16 sel_b0 t1 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb1 f0 sel1 t1 avss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xpb1 f0 sel_b1 t1 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnt1 f16 sel1 t2 avss sky130_fd_pr__nfet_03v3_nvt w=85 l=0.5 nf=17 ad=13.05 as=13.05 pd=95.22 ps=95.22
xpt1 f16 sel_b1 t2 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb2 f0 sel2 t2 avss sky130_fd_pr__nfet_03v3_nvt w=85 l=0.5 nf=17 ad=13.05 as=13.05 pd=95.22 ps=95.22
xpb2 f0 sel_b2 t2 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnt2 f16 sel2 t3 avss sky130_fd_pr__nfet_03v3_nvt w=85 l=0.5 nf=17 ad=13.05 as=13.05 pd=95.22 ps=95.22
xpt2 f16 sel_b2 t3 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb3 f0 sel3 t3 avss sky130_fd_pr__nfet_03v3_nvt w=85 l=0.5 nf=17 ad=13.05 as=13.05 pd=95.22 ps=95.22
xpb3 f0 sel_b3 t3 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnt3 f16 sel3 t4 avss sky130_fd_pr__nfet_03v3_nvt w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xpt3 f16 sel_b3 t4 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb4 f0 sel4 t4 avss sky130_fd_pr__nfet_03v3_nvt w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xpb4 f0 sel_b4 t4 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnt4 f16 sel4 t5 avss sky130_fd_pr__nfet_03v3_nvt w=95 l=0.5 nf=19 ad=14.5 as=14.5 pd=105.8 ps=105.8
xpt4 f16 sel_b4 t5 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb5 f0 sel5 t5 avss sky130_fd_pr__nfet_03v3_nvt w=95 l=0.5 nf=19 ad=14.5 as=14.5 pd=105.8 ps=105.8
xpb5 f0 sel_b5 t5 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnt5 f16 sel5 t6 avss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xpt5 f16 sel_b5 t6 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb6 f0 sel6 t6 avss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xpb6 f0 sel_b6 t6 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnt6 f16 sel6 t7 avss sky130_fd_pr__nfet_03v3_nvt w=105 l=0.5 nf=21 ad=15.95 as=15.95 pd=116.4 ps=116.4
xpt6 f16 sel_b6 t7 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb7 f0 sel7 t7 avss sky130_fd_pr__nfet_03v3_nvt w=105 l=0.5 nf=21 ad=15.95 as=15.95 pd=116.4 ps=116.4
xpb7 f0 sel_b7 t7 vrefh sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnt7 f16 sel7 t8 avss sky130_fd_pr__nfet_03v3_nvt w=110 l=0.5 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127
xpt7 f16 sel_b7 t8 vrefh sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xnb8 f0 sel8 t8 avss sky130_fd_pr__nfet_03v3_nvt w=110 l=0.5 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127
xpb8 f0 sel_b8 t8 vrefh sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xnt8 f16 sel8 t9 avss sky130_fd_pr__nfet_03v3_nvt w=115 l=0.5 nf=23 ad=17.4 as=17.4 pd=127 ps=127
xpt8 f16 sel_b8 t9 vrefh sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xnb9 f0 sel9 t9 avss sky130_fd_pr__nfet_03v3_nvt w=115 l=0.5 nf=23 ad=17.4 as=17.4 pd=127 ps=127
xpb9 f0 sel_b9 t9 vrefh sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xnt9 f16 sel9 t10 avss sky130_fd_pr__nfet_03v3_nvt w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xpt9 f16 sel_b9 t10 vrefh sky130_fd_pr__pfet_01v8 w=45 l=0.18 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
xnb10 f0 sel10 t10 avss sky130_fd_pr__nfet_03v3_nvt w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xpb10 f0 sel_b10 t10 vrefh sky130_fd_pr__pfet_01v8 w=45 l=0.18 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
xnt10 f16 sel10 t11 avss sky130_fd_pr__nfet_03v3_nvt w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xpt10 f16 sel_b10 t11 vrefh sky130_fd_pr__pfet_01v8 w=70 l=0.18 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xnb11 f0 sel11 t11 avss sky130_fd_pr__nfet_03v3_nvt w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xpb11 f0 sel_b11 t11 vrefh sky130_fd_pr__pfet_01v8 w=70 l=0.18 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xnt11 f16 sel11 t12 avss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xpt11 f16 sel_b11 t12 vrefh sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xnb12 f0 sel12 t12 avss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xpb12 f0 sel_b12 t12 vrefh sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xnt12 f16 sel12 t13 avss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xpt12 f16 sel_b12 t13 vrefh sky130_fd_pr__pfet_01v8 w=150 l=0.18 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
xnb13 f0 sel13 t13 avss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xpb13 f0 sel_b13 t13 vrefh sky130_fd_pr__pfet_01v8 w=150 l=0.18 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
xnt13 f16 sel13 t14 avss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xpt13 f16 sel_b13 t14 vrefh sky130_fd_pr__pfet_01v8 w=170 l=0.18 nf=34 ad=24.65 as=26.1 pd=179.9 ps=190.4
xnb14 f0 sel14 t14 avss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xpb14 f0 sel_b14 t14 vrefh sky130_fd_pr__pfet_01v8 w=170 l=0.18 nf=34 ad=24.65 as=26.1 pd=179.9 ps=190.4
xnt14 f16 sel14 t15 avss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpt14 f16 sel_b14 t15 vrefh sky130_fd_pr__pfet_01v8 w=180 l=0.18 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201
xnb15 f0 sel15 t15 avss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpb15 f0 sel_b15 t15 vrefh sky130_fd_pr__pfet_01v8 w=180 l=0.18 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201
xnt15 f16 sel15 vrefh avss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpt15 f16 sel_b15 vrefh vrefh sky130_fd_pr__pfet_01v8 w=190 l=0.18 nf=38 ad=27.55 as=29 pd=201 ps=211.6

* precharge
* Only has to bring the string ends to vin within the track phase. The nfet is lvt, not native:
* with its gate at 0 a native nfet conducts once the input falls below about 0.6 V, and the
* input may move anywhere while the string converts.
xnpb f0 pre vin avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xppb f0 pre_b vin vrefh sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xnpt f16 pre vin avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xppt f16 pre_b vin vrefh sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends ladder
