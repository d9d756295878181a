logic testbench: clkgen, coarse_enc, fine_enc and outreg with stand-in comparators
.param tclk = 1u

* supplies and clock
vdd dvdd_src 0 {dvdd}
rdd dvdd_src dvdd 1
vss dvss 0 0
vclk clk_src 0 pulse({dvdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vtclk tclk_val 0 {tclk}

* cal request, released by the sequencer between conversions
vcal cal_src 0 pwl(0 0 {3.6*tclk} 0 {3.6*tclk+1n} {dvdd} {4.6*tclk} {dvdd} {4.6*tclk+1n} 0)
rcal cal_src cal 300

* blocks
xclk clk trk trk_b fire_c fire_f sel_en reg_clk dvdd dvss clkgen
xcoarse cop1 cop2 cop3 cop4 cop5 cop6 cop7 cop8 cop9 cop10 cop11 cop12 cop13 cop14 cop15
+ con1 con2 con3 con4 con5 con6 con7 con8 con9 con10 con11 con12 con13 con14 con15
+ sel_en trk cal cal_int cal_int_b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ pre pre_b c3 c2 c1 c0 raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 dvdd dvss coarse_enc
xfine fop1 fop2 fop3 fop4 fop5 fop6 fop7 fop8 fop9 fop10 fop11 fop12 fop13 fop14 fop15
+ fon1 fon2 fon3 fon4 fon5 fon6 fon7 fon8 fon9 fon10 fon11 fon12 fon13 fon14 fon15
+ f3 f2 f1 f0 raw15 raw16 raw17 raw18 raw19 raw20 raw21 raw22 raw23 raw24 raw25 raw26 raw27 raw28 raw29 dvdd dvss fine_enc
xreg c3 c2 c1 c0 f3 f2 f1 f0 reg_clk d7 d6 d5 d4 d3 d2 d1 d0 dvdd dvss outreg

* loads of the real next stages
ctrk trk 0 50f
ctrkb trk_b 0 50f
cfirec fire_c 0 150f
cfiref fire_f 0 150f
ccal cal_int 0 120f
ccalb cal_int_b 0 120f
* ladder switch gates, estimated from the gate areas in cells/ladder.spice at 8.5 fF/um2
* (thin oxide) or 2.98 fF/um2 (the native nfets' thick oxide), plus 0.5 fF/um of overlap
cpre pre 0 36f
cpreb pre_b 0 81f
csel0 sel0 0 0.32p
cselb0 sel_b0 0 0.02p
csel1 sel1 0 0.33p
cselb1 sel_b1 0 0.02p
csel2 sel2 0 0.34p
cselb2 sel_b2 0 0.02p
csel3 sel3 0 0.35p
cselb3 sel_b3 0 0.02p
csel4 sel4 0 0.37p
cselb4 sel_b4 0 0.02p
csel5 sel5 0 0.39p
cselb5 sel_b5 0 0.02p
csel6 sel6 0 0.41p
cselb6 sel_b6 0 0.02p
csel7 sel7 0 0.43p
cselb7 sel_b7 0 0.05p
csel8 sel8 0 0.45p
cselb8 sel_b8 0 0.10p
csel9 sel9 0 0.47p
cselb9 sel_b9 0 0.15p
csel10 sel10 0 0.48p
cselb10 sel_b10 0 0.23p
csel11 sel11 0 0.44p
cselb11 sel_b11 0 0.39p
csel12 sel12 0 0.36p
cselb12 sel_b12 0 0.55p
csel13 sel13 0 0.28p
cselb13 sel_b13 0 0.65p
csel14 sel14 0 0.20p
cselb14 sel_b14 0 0.71p
csel15 sel15 0 0.12p
cselb15 sel_b15 0 0.75p
craw0 raw0 0 5f
craw1 raw1 0 5f
craw2 raw2 0 5f
craw3 raw3 0 5f
craw4 raw4 0 5f
craw5 raw5 0 5f
craw6 raw6 0 5f
craw7 raw7 0 5f
craw8 raw8 0 5f
craw9 raw9 0 5f
craw10 raw10 0 5f
craw11 raw11 0 5f
craw12 raw12 0 5f
craw13 raw13 0 5f
craw14 raw14 0 5f
craw15 raw15 0 5f
craw16 raw16 0 5f
craw17 raw17 0 5f
craw18 raw18 0 5f
craw19 raw19 0 5f
craw20 raw20 0 5f
craw21 raw21 0 5f
craw22 raw22 0 5f
craw23 raw23 0 5f
craw24 raw24 0 5f
craw25 raw25 0 5f
craw26 raw26 0 5f
craw27 raw27 0 5f
craw28 raw28 0 5f
craw29 raw29 0 5f
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cd7 d7 0 10f

* stand-in comparators
* Both outputs sit high in reset. About 1 ns after fire rises, the side named by the
* decision source falls (outn when the input is above the reference).
bfirec firec_copy 0 v=v(fire_c)
rslowc firec_copy firec_slow 1k
cslowc firec_slow 0 1p
bgoc goc 0 v=0.5*(1+tanh((v(firec_slow)-0.5*{dvdd})/0.05))
bfiref firef_copy 0 v=v(fire_f)
rslowf firef_copy firef_slow 1k
cslowf firef_slow 0 1p
bgof gof 0 v=0.5*(1+tanh((v(firef_slow)-0.5*{dvdd})/0.05))
vdecc1 decc1 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 1)
bopc1 opc1_src 0 v={dvdd}*(1-v(goc)*(1-v(decc1)))
bonc1 onc1_src 0 v={dvdd}*(1-v(goc)*v(decc1))
ropc1 opc1_src cop1 300
ronc1 onc1_src con1 300
vdecc2 decc2 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 1)
bopc2 opc2_src 0 v={dvdd}*(1-v(goc)*(1-v(decc2)))
bonc2 onc2_src 0 v={dvdd}*(1-v(goc)*v(decc2))
ropc2 opc2_src cop2 300
ronc2 onc2_src con2 300
vdecc3 decc3 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 1)
bopc3 opc3_src 0 v={dvdd}*(1-v(goc)*(1-v(decc3)))
bonc3 onc3_src 0 v={dvdd}*(1-v(goc)*v(decc3))
ropc3 opc3_src cop3 300
ronc3 onc3_src con3 300
vdecc4 decc4 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 1)
bopc4 opc4_src 0 v={dvdd}*(1-v(goc)*(1-v(decc4)))
bonc4 onc4_src 0 v={dvdd}*(1-v(goc)*v(decc4))
ropc4 opc4_src cop4 300
ronc4 onc4_src con4 300
vdecc5 decc5 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 1)
bopc5 opc5_src 0 v={dvdd}*(1-v(goc)*(1-v(decc5)))
bonc5 onc5_src 0 v={dvdd}*(1-v(goc)*v(decc5))
ropc5 opc5_src cop5 300
ronc5 onc5_src con5 300
vdecc6 decc6 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 1)
bopc6 opc6_src 0 v={dvdd}*(1-v(goc)*(1-v(decc6)))
bonc6 onc6_src 0 v={dvdd}*(1-v(goc)*v(decc6))
ropc6 opc6_src cop6 300
ronc6 onc6_src con6 300
vdecc7 decc7 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 1)
bopc7 opc7_src 0 v={dvdd}*(1-v(goc)*(1-v(decc7)))
bonc7 onc7_src 0 v={dvdd}*(1-v(goc)*v(decc7))
ropc7 opc7_src cop7 300
ronc7 onc7_src con7 300
vdecc8 decc8 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 1)
bopc8 opc8_src 0 v={dvdd}*(1-v(goc)*(1-v(decc8)))
bonc8 onc8_src 0 v={dvdd}*(1-v(goc)*v(decc8))
ropc8 opc8_src cop8 300
ronc8 onc8_src con8 300
vdecc9 decc9 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 1)
bopc9 opc9_src 0 v={dvdd}*(1-v(goc)*(1-v(decc9)))
bonc9 onc9_src 0 v={dvdd}*(1-v(goc)*v(decc9))
ropc9 opc9_src cop9 300
ronc9 onc9_src con9 300
vdecc10 decc10 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 1)
bopc10 opc10_src 0 v={dvdd}*(1-v(goc)*(1-v(decc10)))
bonc10 onc10_src 0 v={dvdd}*(1-v(goc)*v(decc10))
ropc10 opc10_src cop10 300
ronc10 onc10_src con10 300
vdecc11 decc11 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 1)
bopc11 opc11_src 0 v={dvdd}*(1-v(goc)*(1-v(decc11)))
bonc11 onc11_src 0 v={dvdd}*(1-v(goc)*v(decc11))
ropc11 opc11_src cop11 300
ronc11 onc11_src con11 300
vdecc12 decc12 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 1)
bopc12 opc12_src 0 v={dvdd}*(1-v(goc)*(1-v(decc12)))
bonc12 onc12_src 0 v={dvdd}*(1-v(goc)*v(decc12))
ropc12 opc12_src cop12 300
ronc12 onc12_src con12 300
vdecc13 decc13 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 0)
bopc13 opc13_src 0 v={dvdd}*(1-v(goc)*(1-v(decc13)))
bonc13 onc13_src 0 v={dvdd}*(1-v(goc)*v(decc13))
ropc13 opc13_src cop13 300
ronc13 onc13_src con13 300
vdecc14 decc14 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 0)
bopc14 opc14_src 0 v={dvdd}*(1-v(goc)*(1-v(decc14)))
bonc14 onc14_src 0 v={dvdd}*(1-v(goc)*v(decc14))
ropc14 opc14_src cop14 300
ronc14 onc14_src con14 300
vdecc15 decc15 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 0)
bopc15 opc15_src 0 v={dvdd}*(1-v(goc)*(1-v(decc15)))
bonc15 onc15_src 0 v={dvdd}*(1-v(goc)*v(decc15))
ropc15 opc15_src cop15 300
ronc15 onc15_src con15 300
vdecf1 decf1 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 1)
bopf1 opf1_src 0 v={dvdd}*(1-v(gof)*(1-v(decf1)))
bonf1 onf1_src 0 v={dvdd}*(1-v(gof)*v(decf1))
ropf1 opf1_src fop1 300
ronf1 onf1_src fon1 300
vdecf2 decf2 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 1)
bopf2 opf2_src 0 v={dvdd}*(1-v(gof)*(1-v(decf2)))
bonf2 onf2_src 0 v={dvdd}*(1-v(gof)*v(decf2))
ropf2 opf2_src fop2 300
ronf2 onf2_src fon2 300
vdecf3 decf3 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 1)
bopf3 opf3_src 0 v={dvdd}*(1-v(gof)*(1-v(decf3)))
bonf3 onf3_src 0 v={dvdd}*(1-v(gof)*v(decf3))
ropf3 opf3_src fop3 300
ronf3 onf3_src fon3 300
vdecf4 decf4 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 1)
bopf4 opf4_src 0 v={dvdd}*(1-v(gof)*(1-v(decf4)))
bonf4 onf4_src 0 v={dvdd}*(1-v(gof)*v(decf4))
ropf4 opf4_src fop4 300
ronf4 onf4_src fon4 300
vdecf5 decf5 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 1)
bopf5 opf5_src 0 v={dvdd}*(1-v(gof)*(1-v(decf5)))
bonf5 onf5_src 0 v={dvdd}*(1-v(gof)*v(decf5))
ropf5 opf5_src fop5 300
ronf5 onf5_src fon5 300
vdecf6 decf6 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 1)
bopf6 opf6_src 0 v={dvdd}*(1-v(gof)*(1-v(decf6)))
bonf6 onf6_src 0 v={dvdd}*(1-v(gof)*v(decf6))
ropf6 opf6_src fop6 300
ronf6 onf6_src fon6 300
vdecf7 decf7 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 1 {3.25*tclk} 1 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 0)
bopf7 opf7_src 0 v={dvdd}*(1-v(gof)*(1-v(decf7)))
bonf7 onf7_src 0 v={dvdd}*(1-v(gof)*v(decf7))
ropf7 opf7_src fop7 300
ronf7 onf7_src fon7 300
vdecf8 decf8 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 0)
bopf8 opf8_src 0 v={dvdd}*(1-v(gof)*(1-v(decf8)))
bonf8 onf8_src 0 v={dvdd}*(1-v(gof)*v(decf8))
ropf8 opf8_src fop8 300
ronf8 onf8_src fon8 300
vdecf9 decf9 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 1 {5.25*tclk} 1 {5.25*tclk+1n} 0)
bopf9 opf9_src 0 v={dvdd}*(1-v(gof)*(1-v(decf9)))
bonf9 onf9_src 0 v={dvdd}*(1-v(gof)*v(decf9))
ropf9 opf9_src fop9 300
ronf9 onf9_src fon9 300
vdecf10 decf10 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 1 {4.25*tclk} 1 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 0)
bopf10 opf10_src 0 v={dvdd}*(1-v(gof)*(1-v(decf10)))
bonf10 onf10_src 0 v={dvdd}*(1-v(gof)*v(decf10))
ropf10 opf10_src fop10 300
ronf10 onf10_src fon10 300
vdecf11 decf11 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 0)
bopf11 opf11_src 0 v={dvdd}*(1-v(gof)*(1-v(decf11)))
bonf11 onf11_src 0 v={dvdd}*(1-v(gof)*v(decf11))
ropf11 opf11_src fop11 300
ronf11 onf11_src fon11 300
vdecf12 decf12 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 0)
bopf12 opf12_src 0 v={dvdd}*(1-v(gof)*(1-v(decf12)))
bonf12 onf12_src 0 v={dvdd}*(1-v(gof)*v(decf12))
ropf12 opf12_src fop12 300
ronf12 onf12_src fon12 300
vdecf13 decf13 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 0)
bopf13 opf13_src 0 v={dvdd}*(1-v(gof)*(1-v(decf13)))
bonf13 onf13_src 0 v={dvdd}*(1-v(gof)*v(decf13))
ropf13 opf13_src fop13 300
ronf13 onf13_src fon13 300
vdecf14 decf14 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 0)
bopf14 opf14_src 0 v={dvdd}*(1-v(gof)*(1-v(decf14)))
bonf14 onf14_src 0 v={dvdd}*(1-v(gof)*v(decf14))
ropf14 opf14_src fop14 300
ronf14 onf14_src fon14 300
vdecf15 decf15 0 pwl(0 0 {0.25*tclk} 0 {0.25*tclk+1n} 0 {1.25*tclk} 0 {1.25*tclk+1n} 1 {2.25*tclk} 1 {2.25*tclk+1n} 0 {3.25*tclk} 0 {3.25*tclk+1n} 0 {4.25*tclk} 0 {4.25*tclk+1n} 0 {5.25*tclk} 0 {5.25*tclk+1n} 0)
bopf15 opf15_src 0 v={dvdd}*(1-v(gof)*(1-v(decf15)))
bonf15 onf15_src 0 v={dvdd}*(1-v(gof)*v(decf15))
ropf15 opf15_src fop15 300
ronf15 onf15_src fon15 300

* overlap monitors: two select lines at once, or a segment switch while precharging. A native
* segment nfet conducts (under 10 kOhm) from a gate of about 0.42 V and a pfet from about
* 1.15 V down at ff and 85 C, so sel counts as on from 0.2 dvdd and sel_b and pre_b from
* 0.7 dvdd. The precharge nfet is lvt and needs about 1.1 V, so pre keeps half of dvdd.
vselon sel_on 0 {0.2*dvdd}
vpfeton pfet_on 0 {0.7*dvdd}
bselcount selcount 0 v=(v(sel0) > v(sel_on)) + (v(sel1) > v(sel_on)) + (v(sel2) > v(sel_on)) + (v(sel3) > v(sel_on)) + (v(sel4) > v(sel_on)) + (v(sel5) > v(sel_on)) + (v(sel6) > v(sel_on)) + (v(sel7) > v(sel_on)) + (v(sel8) > v(sel_on)) + (v(sel9) > v(sel_on)) + (v(sel10) > v(sel_on)) + (v(sel11) > v(sel_on)) + (v(sel12) > v(sel_on)) + (v(sel13) > v(sel_on)) + (v(sel14) > v(sel_on)) + (v(sel15) > v(sel_on))
bovl ovl 0 v=(v(selcount) > 1.5)
bselbcount selbcount 0 v=(v(sel_b0) < v(pfet_on)) + (v(sel_b1) < v(pfet_on)) + (v(sel_b2) < v(pfet_on)) + (v(sel_b3) < v(pfet_on)) + (v(sel_b4) < v(pfet_on)) + (v(sel_b5) < v(pfet_on)) + (v(sel_b6) < v(pfet_on)) + (v(sel_b7) < v(pfet_on)) + (v(sel_b8) < v(pfet_on)) + (v(sel_b9) < v(pfet_on)) + (v(sel_b10) < v(pfet_on)) + (v(sel_b11) < v(pfet_on)) + (v(sel_b12) < v(pfet_on)) + (v(sel_b13) < v(pfet_on)) + (v(sel_b14) < v(pfet_on)) + (v(sel_b15) < v(pfet_on))
bbbm bbm 0 v=((v(selcount) + v(selbcount)) > 0.5)*(((v(pre) > 0.5*{dvdd}) + (v(pre_b) < v(pfet_on))) > 0.5)

.tran 10n {6.5*tclk} 0 50n

.control
set num_threads=1
save dvdd sel_on pfet_on clk trk trk_b fire_c fire_f sel_en reg_clk cal_int pre c3 c2 c1 c0 f3 f2 f1 f0 d7 d6 d5 d4 d3 d2 d1 d0 ovl bbm pre_b tclk_val vdd#branch sel0 sel_b0 sel1 sel_b1 sel2 sel_b2 sel3 sel_b3 sel4 sel_b4 sel5 sel_b5 sel6 sel_b6 sel7 sel_b7 sel8 sel_b8 sel9 sel_b9 sel10 sel_b10 sel11 sel_b11 sel12 sel_b12 sel13 sel_b13 sel14 sel_b14 sel15 sel_b15
run
let halfv = 0.5*v(dvdd)[0]
let period = v(tclk_val)[0]

* phase delays, one conversion well after start-up
let tfall = 3.4*period
let trise = 3.9*period
meas tran fire_c_delay trig v(clk) val=$&halfv fall=1 td=$&tfall targ v(fire_c) val=$&halfv rise=1 td=$&tfall
meas tran sel_en_delay trig v(fire_c) val=$&halfv rise=1 td=$&tfall targ v(sel_en) val=$&halfv rise=1 td=$&tfall
meas tran trk_fall_delay trig v(clk) val=$&halfv fall=1 td=$&tfall targ v(trk) val=$&halfv fall=1 td=$&tfall
meas tran fire_f_delay trig v(clk) val=$&halfv rise=1 td=$&trise targ v(fire_f) val=$&halfv rise=1 td=$&trise
meas tran reg_clk_delay trig v(clk) val=$&halfv rise=1 td=$&trise targ v(reg_clk) val=$&halfv rise=1 td=$&trise
meas tran fine_capture trig v(fire_f) val=$&halfv rise=1 td=$&trise targ v(reg_clk) val=$&halfv rise=1 td=$&trise
meas tran sel_en_fall_delay trig v(clk) val=$&halfv rise=1 td=$&trise targ v(sel_en) val=$&halfv fall=1 td=$&trise
meas tran trk_rise_delay trig v(clk) val=$&halfv rise=1 td=$&trise targ v(trk) val=$&halfv rise=1 td=$&trise
meas tran fire_c_fall_delay trig v(clk) val=$&halfv rise=1 td=$&trise targ v(fire_c) val=$&halfv fall=1 td=$&trise
let trk_after_sel_en = trk_rise_delay - sel_en_fall_delay
let high90 = 0.9*v(dvdd)[0]
meas tran sel_b_release trig v(sel_en) val=$&halfv fall=1 td=$&trise targ v(sel_b5) val=$&high90 rise=1 td=$&trise
let trise1 = 1.9*period
meas tran pre_b_on trig v(sel_en) val=$&halfv fall=1 td=$&trise1 targ v(pre_b) val=$&halfv fall=1 td=$&trise1
let trise2 = 2.9*period
meas tran pre_rise_delay trig v(clk) val=$&halfv rise=1 td=$&trise2 targ v(pre) val=$&halfv rise=1 td=$&trise2

* break-before-make margins
let nlow = v(sel_on)[0]
let phigh = v(pfet_on)[0]
let bbm_margin = 1
let tdm = 1.45*period
let tdb = 1.95*period
meas tran pre_off1 when v(pre)=$&halfv fall=1 td=$&tdm
meas tran pre_off2 when v(pre_b)=$&phigh rise=1 td=$&tdm
meas tran seg_on1 when v(sel15)=$&nlow rise=1 td=$&tdm
meas tran seg_on2 when v(sel_b15)=$&phigh fall=1 td=$&tdm
let bbm_margin = min(bbm_margin, min(seg_on1, seg_on2) - max(pre_off1, pre_off2))
meas tran seg_off1 when v(sel15)=$&nlow fall=1 td=$&tdb
meas tran seg_off2 when v(sel_b15)=$&phigh rise=1 td=$&tdb
meas tran pre_on1 when v(pre)=$&halfv rise=1 td=$&tdb
meas tran pre_on2 when v(pre_b)=$&phigh fall=1 td=$&tdb
let bbm_margin = min(bbm_margin, min(pre_on1, pre_on2) - max(seg_off1, seg_off2))
let tdm = 2.45*period
let tdb = 2.95*period
meas tran pre_off1 when v(pre)=$&halfv fall=1 td=$&tdm
meas tran pre_off2 when v(pre_b)=$&phigh rise=1 td=$&tdm
meas tran seg_on1 when v(sel9)=$&nlow rise=1 td=$&tdm
meas tran seg_on2 when v(sel_b9)=$&phigh fall=1 td=$&tdm
let bbm_margin = min(bbm_margin, min(seg_on1, seg_on2) - max(pre_off1, pre_off2))
meas tran seg_off1 when v(sel9)=$&nlow fall=1 td=$&tdb
meas tran seg_off2 when v(sel_b9)=$&phigh rise=1 td=$&tdb
meas tran pre_on1 when v(pre)=$&halfv rise=1 td=$&tdb
meas tran pre_on2 when v(pre_b)=$&phigh fall=1 td=$&tdb
let bbm_margin = min(bbm_margin, min(pre_on1, pre_on2) - max(seg_off1, seg_off2))
let tdm = 3.45*period
let tdb = 3.95*period
meas tran pre_off1 when v(pre)=$&halfv fall=1 td=$&tdm
meas tran pre_off2 when v(pre_b)=$&phigh rise=1 td=$&tdm
meas tran seg_on1 when v(sel5)=$&nlow rise=1 td=$&tdm
meas tran seg_on2 when v(sel_b5)=$&phigh fall=1 td=$&tdm
let bbm_margin = min(bbm_margin, min(seg_on1, seg_on2) - max(pre_off1, pre_off2))
let tdm = 4.45*period
let tdb = 4.95*period
meas tran seg_off1 when v(sel8)=$&nlow fall=1 td=$&tdb
meas tran seg_off2 when v(sel_b8)=$&phigh rise=1 td=$&tdb
meas tran pre_on1 when v(pre)=$&halfv rise=1 td=$&tdb
meas tran pre_on2 when v(pre_b)=$&phigh fall=1 td=$&tdb
let bbm_margin = min(bbm_margin, min(pre_on1, pre_on2) - max(seg_off1, seg_off2))
let tdm = 5.45*period
let tdb = 5.95*period
meas tran pre_off1 when v(pre)=$&halfv fall=1 td=$&tdm
meas tran pre_off2 when v(pre_b)=$&phigh rise=1 td=$&tdm
meas tran seg_on1 when v(sel12)=$&nlow rise=1 td=$&tdm
meas tran seg_on2 when v(sel_b12)=$&phigh fall=1 td=$&tdm
let bbm_margin = min(bbm_margin, min(seg_on1, seg_on2) - max(pre_off1, pre_off2))
meas tran seg_off1 when v(sel12)=$&nlow fall=1 td=$&tdb
meas tran seg_off2 when v(sel_b12)=$&phigh rise=1 td=$&tdb
meas tran pre_on1 when v(pre)=$&halfv rise=1 td=$&tdb
meas tran pre_on2 when v(pre_b)=$&phigh fall=1 td=$&tdb
let bbm_margin = min(bbm_margin, min(pre_on1, pre_on2) - max(seg_off1, seg_off2))

* encoder settling: every code bit toggles in conversion 1
let tc = 1.4*period
let tf = 1.9*period
meas tran sel_en_up when v(sel_en)=$&halfv rise=1 td=$&tc
meas tran reg_up when v(reg_clk)=$&halfv rise=1 td=$&tf
meas tran coarse0_at when v(c0)=$&halfv rise=1 td=$&tc
meas tran fine0_at when v(f0)=$&halfv rise=1 td=$&tf
meas tran coarse1_at when v(c1)=$&halfv rise=1 td=$&tc
meas tran fine1_at when v(f1)=$&halfv rise=1 td=$&tf
meas tran coarse2_at when v(c2)=$&halfv rise=1 td=$&tc
meas tran fine2_at when v(f2)=$&halfv rise=1 td=$&tf
meas tran coarse3_at when v(c3)=$&halfv rise=1 td=$&tc
meas tran fine3_at when v(f3)=$&halfv rise=1 td=$&tf
let sel_setup = sel_en_up - max(max(coarse0_at, coarse1_at), max(coarse2_at, coarse3_at))
let reg_setup = reg_up - max(max(fine0_at, fine1_at), max(fine2_at, fine3_at))

* functional checks, conversion 0 only warms up
let errors = 0
let at = 2.4*period
meas tran probe find v(d0) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 2.4*period
meas tran probe find v(d1) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 2.4*period
meas tran probe find v(d2) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 2.4*period
meas tran probe find v(d3) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 2.4*period
meas tran probe find v(d4) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 2.4*period
meas tran probe find v(d5) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 2.4*period
meas tran probe find v(d6) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 2.4*period
meas tran probe find v(d7) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 1.9*period
meas tran probe find v(sel0) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel1) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel2) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel3) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel4) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel5) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel6) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel7) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel8) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel9) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel10) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel11) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel12) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel13) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel14) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 1.9*period
meas tran probe find v(sel15) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 1.3*period
meas tran probe find v(pre) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 1.9*period
meas tran probe find v(cal_int) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.4*period
meas tran probe find v(d0) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 3.4*period
meas tran probe find v(d1) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.4*period
meas tran probe find v(d2) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 3.4*period
meas tran probe find v(d3) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.4*period
meas tran probe find v(d4) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 3.4*period
meas tran probe find v(d5) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.4*period
meas tran probe find v(d6) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.4*period
meas tran probe find v(d7) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 2.9*period
meas tran probe find v(sel0) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel1) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel2) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel3) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel4) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel5) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel6) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel7) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel8) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel9) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 2.9*period
meas tran probe find v(sel10) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel11) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel12) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel13) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel14) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.9*period
meas tran probe find v(sel15) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 2.3*period
meas tran probe find v(pre) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 2.9*period
meas tran probe find v(cal_int) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.4*period
meas tran probe find v(d0) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.4*period
meas tran probe find v(d1) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 4.4*period
meas tran probe find v(d2) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.4*period
meas tran probe find v(d3) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 4.4*period
meas tran probe find v(d4) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 4.4*period
meas tran probe find v(d5) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.4*period
meas tran probe find v(d6) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 4.4*period
meas tran probe find v(d7) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel0) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel1) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel2) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel3) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel4) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel5) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 3.9*period
meas tran probe find v(sel6) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel7) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel8) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel9) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel10) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel11) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel12) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel13) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel14) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.9*period
meas tran probe find v(sel15) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 3.3*period
meas tran probe find v(pre) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 3.9*period
meas tran probe find v(cal_int) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.4*period
meas tran probe find v(d0) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 5.4*period
meas tran probe find v(d1) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.4*period
meas tran probe find v(d2) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.4*period
meas tran probe find v(d3) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 5.4*period
meas tran probe find v(d4) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.4*period
meas tran probe find v(d5) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.4*period
meas tran probe find v(d6) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.4*period
meas tran probe find v(d7) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 4.9*period
meas tran probe find v(sel0) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel1) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel2) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel3) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel4) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel5) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel6) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel7) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel8) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 4.9*period
meas tran probe find v(sel9) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel10) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel11) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel12) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel13) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel14) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(sel15) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.3*period
meas tran probe find v(pre) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 4.9*period
meas tran probe find v(cal_int) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 6.4*period
meas tran probe find v(d0) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 6.4*period
meas tran probe find v(d1) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 6.4*period
meas tran probe find v(d2) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 6.4*period
meas tran probe find v(d3) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 6.4*period
meas tran probe find v(d4) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 6.4*period
meas tran probe find v(d5) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 6.4*period
meas tran probe find v(d6) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 6.4*period
meas tran probe find v(d7) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 5.9*period
meas tran probe find v(sel0) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel1) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel2) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel3) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel4) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel5) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel6) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel7) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel8) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel9) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel10) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel11) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel12) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 5.9*period
meas tran probe find v(sel13) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel14) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.9*period
meas tran probe find v(sel15) at=$&at
let errors = errors + ((probe gt halfv) ne 0)
let at = 5.3*period
meas tran probe find v(pre) at=$&at
let errors = errors + ((probe gt halfv) ne 1)
let at = 5.9*period
meas tran probe find v(cal_int) at=$&at
let errors = errors + ((probe gt halfv) ne 0)

* overlap and power
let tend = (6.5)*period
meas tran overlap integ v(ovl) from=0 to=$&tend
meas tran bbm_time integ v(bbm) from=0 to=$&tend
meas tran idd avg vdd#branch from=$&period to=$&tend
let power_uw = -idd*v(dvdd)[0]*1e6

let fire_c_delay_ns = fire_c_delay*1e9
echo "fire_c_delay_ns = $&fire_c_delay_ns"
let sel_en_delay_ns = sel_en_delay*1e9
echo "sel_en_delay_ns = $&sel_en_delay_ns"
let trk_fall_delay_ns = trk_fall_delay*1e9
echo "trk_fall_delay_ns = $&trk_fall_delay_ns"
let fire_f_delay_ns = fire_f_delay*1e9
echo "fire_f_delay_ns = $&fire_f_delay_ns"
let reg_clk_delay_ns = reg_clk_delay*1e9
echo "reg_clk_delay_ns = $&reg_clk_delay_ns"

* time a comparator has from its fire edge to the capture of its decision
let coarse_capture_ns = sel_en_delay_ns
echo "coarse_capture_ns = $&coarse_capture_ns"
let fine_capture_ns = fine_capture*1e9
echo "fine_capture_ns = $&fine_capture_ns"
let sel_en_fall_delay_ns = sel_en_fall_delay*1e9
echo "sel_en_fall_delay_ns = $&sel_en_fall_delay_ns"
let trk_rise_delay_ns = trk_rise_delay*1e9
echo "trk_rise_delay_ns = $&trk_rise_delay_ns"
let fire_c_fall_delay_ns = fire_c_fall_delay*1e9
echo "fire_c_fall_delay_ns = $&fire_c_fall_delay_ns"
let trk_after_sel_en_ns = trk_after_sel_en*1e9
echo "trk_after_sel_en_ns = $&trk_after_sel_en_ns"
let sel_setup_ns = sel_setup*1e9
echo "sel_setup_ns = $&sel_setup_ns"
let reg_setup_ns = reg_setup*1e9
echo "reg_setup_ns = $&reg_setup_ns"
let sel_b_release_ns = sel_b_release*1e9
echo "sel_b_release_ns = $&sel_b_release_ns"
let pre_b_on_ns = pre_b_on*1e9
echo "pre_b_on_ns = $&pre_b_on_ns"
let pre_rise_delay_ns = pre_rise_delay*1e9
echo "pre_rise_delay_ns = $&pre_rise_delay_ns"
let bbm_margin_ns = bbm_margin*1e9
echo "bbm_margin_ns = $&bbm_margin_ns"
let overlap_ns = overlap*1e9
let bbm_ns = bbm_time*1e9
echo "code_errors = $&errors"
echo "overlap_ns = $&overlap_ns"
echo "bbm_ns = $&bbm_ns"
echo "logic_power_uw = $&power_uw"
.endc
.end
