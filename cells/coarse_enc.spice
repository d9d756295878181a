* coarse_enc: coarse latches, segment select and calibration retiming
.subckt coarse_enc outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9
+ outp10 outp11 outp12 outp13 outp14 outp15 outn1 outn2 outn3 outn4
+ outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14
+ outn15 sel_en trk cal cal_int cal_int_b sel0 sel1 sel2 sel3
+ sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 pre pre_b
+ code3 code2 code1 code0 raw0 raw1 raw2 raw3 raw4 raw5
+ raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 dvdd
+ dvss

* comparator latches, t = 1 when the input read above the reference
xset1 outn1 tb1 dvss dvss dvdd dvdd raw0 sky130_fd_sc_hd__nand2_1
xreset1 outp1 raw0 dvss dvss dvdd dvdd tb1 sky130_fd_sc_hd__nand2_1
xset2 outn2 tb2 dvss dvss dvdd dvdd raw1 sky130_fd_sc_hd__nand2_1
xreset2 outp2 raw1 dvss dvss dvdd dvdd tb2 sky130_fd_sc_hd__nand2_1
xset3 outn3 tb3 dvss dvss dvdd dvdd raw2 sky130_fd_sc_hd__nand2_1
xreset3 outp3 raw2 dvss dvss dvdd dvdd tb3 sky130_fd_sc_hd__nand2_1
xset4 outn4 tb4 dvss dvss dvdd dvdd raw3 sky130_fd_sc_hd__nand2_1
xreset4 outp4 raw3 dvss dvss dvdd dvdd tb4 sky130_fd_sc_hd__nand2_1
xset5 outn5 tb5 dvss dvss dvdd dvdd raw4 sky130_fd_sc_hd__nand2_1
xreset5 outp5 raw4 dvss dvss dvdd dvdd tb5 sky130_fd_sc_hd__nand2_1
xset6 outn6 tb6 dvss dvss dvdd dvdd raw5 sky130_fd_sc_hd__nand2_1
xreset6 outp6 raw5 dvss dvss dvdd dvdd tb6 sky130_fd_sc_hd__nand2_1
xset7 outn7 tb7 dvss dvss dvdd dvdd raw6 sky130_fd_sc_hd__nand2_1
xreset7 outp7 raw6 dvss dvss dvdd dvdd tb7 sky130_fd_sc_hd__nand2_1
xset8 outn8 tb8 dvss dvss dvdd dvdd raw7 sky130_fd_sc_hd__nand2_1
xreset8 outp8 raw7 dvss dvss dvdd dvdd tb8 sky130_fd_sc_hd__nand2_1
xset9 outn9 tb9 dvss dvss dvdd dvdd raw8 sky130_fd_sc_hd__nand2_1
xreset9 outp9 raw8 dvss dvss dvdd dvdd tb9 sky130_fd_sc_hd__nand2_1
xset10 outn10 tb10 dvss dvss dvdd dvdd raw9 sky130_fd_sc_hd__nand2_1
xreset10 outp10 raw9 dvss dvss dvdd dvdd tb10 sky130_fd_sc_hd__nand2_1
xset11 outn11 tb11 dvss dvss dvdd dvdd raw10 sky130_fd_sc_hd__nand2_1
xreset11 outp11 raw10 dvss dvss dvdd dvdd tb11 sky130_fd_sc_hd__nand2_1
xset12 outn12 tb12 dvss dvss dvdd dvdd raw11 sky130_fd_sc_hd__nand2_1
xreset12 outp12 raw11 dvss dvss dvdd dvdd tb12 sky130_fd_sc_hd__nand2_1
xset13 outn13 tb13 dvss dvss dvdd dvdd raw12 sky130_fd_sc_hd__nand2_1
xreset13 outp13 raw12 dvss dvss dvdd dvdd tb13 sky130_fd_sc_hd__nand2_1
xset14 outn14 tb14 dvss dvss dvdd dvdd raw13 sky130_fd_sc_hd__nand2_1
xreset14 outp14 raw13 dvss dvss dvdd dvdd tb14 sky130_fd_sc_hd__nand2_1
xset15 outn15 tb15 dvss dvss dvdd dvdd raw14 sky130_fd_sc_hd__nand2_1
xreset15 outp15 raw14 dvss dvss dvdd dvdd tb15 sky130_fd_sc_hd__nand2_1

* one-hot, active low
* Segment k wins when t_k is set and t_k+1, t_k+2 are clear, so a single bubble
* next to the transition resolves to the upper segment. Segment 0 needs no gate.
xhot1 raw0 tb2 tb3 dvss dvss dvdd dvdd hot_n1 sky130_fd_sc_hd__nand3_1
xhot2 raw1 tb3 tb4 dvss dvss dvdd dvdd hot_n2 sky130_fd_sc_hd__nand3_1
xhot3 raw2 tb4 tb5 dvss dvss dvdd dvdd hot_n3 sky130_fd_sc_hd__nand3_1
xhot4 raw3 tb5 tb6 dvss dvss dvdd dvdd hot_n4 sky130_fd_sc_hd__nand3_1
xhot5 raw4 tb6 tb7 dvss dvss dvdd dvdd hot_n5 sky130_fd_sc_hd__nand3_1
xhot6 raw5 tb7 tb8 dvss dvss dvdd dvdd hot_n6 sky130_fd_sc_hd__nand3_1
xhot7 raw6 tb8 tb9 dvss dvss dvdd dvdd hot_n7 sky130_fd_sc_hd__nand3_1
xhot8 raw7 tb9 tb10 dvss dvss dvdd dvdd hot_n8 sky130_fd_sc_hd__nand3_1
xhot9 raw8 tb10 tb11 dvss dvss dvdd dvdd hot_n9 sky130_fd_sc_hd__nand3_1
xhot10 raw9 tb11 tb12 dvss dvss dvdd dvdd hot_n10 sky130_fd_sc_hd__nand3_1
xhot11 raw10 tb12 tb13 dvss dvss dvdd dvdd hot_n11 sky130_fd_sc_hd__nand3_1
xhot12 raw11 tb13 tb14 dvss dvss dvdd dvdd hot_n12 sky130_fd_sc_hd__nand3_1
xhot13 raw12 tb14 tb15 dvss dvss dvdd dvdd hot_n13 sky130_fd_sc_hd__nand3_1
xhot14 raw13 tb15 dvss dvss dvdd dvdd hot_n14 sky130_fd_sc_hd__nand2_1

* segment number
xrom0a hot_n1 hot_n3 hot_n5 hot_n7 dvss dvss dvdd dvdd any0a sky130_fd_sc_hd__nand4_1
xrom0b hot_n9 hot_n11 hot_n13 tb15 dvss dvss dvdd dvdd any0b sky130_fd_sc_hd__nand4_1
xrom1a hot_n2 hot_n3 hot_n6 hot_n7 dvss dvss dvdd dvdd any1a sky130_fd_sc_hd__nand4_1
xrom1b hot_n10 hot_n11 hot_n14 tb15 dvss dvss dvdd dvdd any1b sky130_fd_sc_hd__nand4_1
xrom2a hot_n4 hot_n5 hot_n6 hot_n7 dvss dvss dvdd dvdd any2a sky130_fd_sc_hd__nand4_1
xrom2b hot_n12 hot_n13 hot_n14 tb15 dvss dvss dvdd dvdd any2b sky130_fd_sc_hd__nand4_1
xrom3a hot_n8 hot_n9 hot_n10 hot_n11 dvss dvss dvdd dvdd any3a sky130_fd_sc_hd__nand4_1
xrom3b hot_n12 hot_n13 hot_n14 tb15 dvss dvss dvdd dvdd any3b sky130_fd_sc_hd__nand4_1

* calibration forces segment 8
xcode3gate any3a any3b cal_int dvss dvss dvdd dvdd code_n3 sky130_fd_sc_hd__nor3_1
xcode0gate any0a any0b cal_int_b dvss dvss dvdd dvdd code_n0 sky130_fd_sc_hd__o21ai_0
xcode1gate any1a any1b cal_int_b dvss dvss dvdd dvdd code_n1 sky130_fd_sc_hd__o21ai_0
xcode2gate any2a any2b cal_int_b dvss dvss dvdd dvdd code_n2 sky130_fd_sc_hd__o21ai_0
xcode0drv code_n0 dvss dvss dvdd dvdd code0 sky130_fd_sc_hd__inv_1
xcode1drv code_n1 dvss dvss dvdd dvdd code1 sky130_fd_sc_hd__inv_1
xcode2drv code_n2 dvss dvss dvdd dvdd code2 sky130_fd_sc_hd__inv_1
xcode3drv code_n3 dvss dvss dvdd dvdd code3 sky130_fd_sc_hd__inv_1

* select enable, held off until the precharge switches are open
xselgo pre pre_b sel_en dvss dvss dvdd dvdd sel_go sky130_fd_sc_hd__and3b_1

* select decoder
* Every select line goes through this 4-to-16 decoder, so at most one segment
* is ever connected, whatever the comparators read.
xlow0 code_n1 code_n0 dvss dvss dvdd dvdd low_n0 sky130_fd_sc_hd__nand2_1
xlow1 code_n1 code0 dvss dvss dvdd dvdd low_n1 sky130_fd_sc_hd__nand2_1
xlow2 code1 code_n0 dvss dvss dvdd dvdd low_n2 sky130_fd_sc_hd__nand2_1
xlow3 code1 code0 dvss dvss dvdd dvdd low_n3 sky130_fd_sc_hd__nand2_1
xhigh0 sel_go code_n3 code_n2 dvss dvss dvdd dvdd high_n0 sky130_fd_sc_hd__nand3_1
xhigh1 sel_go code_n3 code2 dvss dvss dvdd dvdd high_n1 sky130_fd_sc_hd__nand3_1
xhigh2 sel_go code3 code_n2 dvss dvss dvdd dvdd high_n2 sky130_fd_sc_hd__nand3_1
xhigh3 sel_go code3 code2 dvss dvss dvdd dvdd high_n3 sky130_fd_sc_hd__nand3_1

* select drivers
* Each driver is sized for the gates of its segment switches. sel_b follows sel, but a
* native segment nfet conducts until sel is near 0.4 V, below the inverter's trip point, so
* the idle delay below also covers the rest of sel's fall.
xsel0drv low_n0 high_n0 dvss dvss dvdd dvdd sel0 sky130_fd_sc_hd__nor2_2 $ 0.32 pF of native nfet gate
xselb0drv sel0 dvss dvss dvdd dvdd sel_b0 sky130_fd_sc_hd__inv_1 $ 0.02 pF of pfet gate
xsel1drv low_n1 high_n0 dvss dvss dvdd dvdd sel1 sky130_fd_sc_hd__nor2_2 $ 0.33 pF of native nfet gate
xselb1drv sel1 dvss dvss dvdd dvdd sel_b1 sky130_fd_sc_hd__inv_1 $ 0.02 pF of pfet gate
xsel2drv low_n2 high_n0 dvss dvss dvdd dvdd sel2 sky130_fd_sc_hd__nor2_2 $ 0.34 pF of native nfet gate
xselb2drv sel2 dvss dvss dvdd dvdd sel_b2 sky130_fd_sc_hd__inv_1 $ 0.02 pF of pfet gate
xsel3drv low_n3 high_n0 dvss dvss dvdd dvdd sel3 sky130_fd_sc_hd__nor2_2 $ 0.35 pF of native nfet gate
xselb3drv sel3 dvss dvss dvdd dvdd sel_b3 sky130_fd_sc_hd__inv_1 $ 0.02 pF of pfet gate
xsel4drv low_n0 high_n1 dvss dvss dvdd dvdd sel4 sky130_fd_sc_hd__nor2_2 $ 0.37 pF of native nfet gate
xselb4drv sel4 dvss dvss dvdd dvdd sel_b4 sky130_fd_sc_hd__inv_1 $ 0.02 pF of pfet gate
xsel5drv low_n1 high_n1 dvss dvss dvdd dvdd sel5 sky130_fd_sc_hd__nor2_2 $ 0.39 pF of native nfet gate
xselb5drv sel5 dvss dvss dvdd dvdd sel_b5 sky130_fd_sc_hd__inv_1 $ 0.02 pF of pfet gate
xsel6drv low_n2 high_n1 dvss dvss dvdd dvdd sel6 sky130_fd_sc_hd__nor2_2 $ 0.41 pF of native nfet gate
xselb6drv sel6 dvss dvss dvdd dvdd sel_b6 sky130_fd_sc_hd__inv_1 $ 0.02 pF of pfet gate
xsel7drv low_n3 high_n1 dvss dvss dvdd dvdd sel7 sky130_fd_sc_hd__nor2_2 $ 0.43 pF of native nfet gate
xselb7drv sel7 dvss dvss dvdd dvdd sel_b7 sky130_fd_sc_hd__inv_1 $ 0.05 pF of pfet gate
xsel8drv low_n0 high_n2 dvss dvss dvdd dvdd sel8 sky130_fd_sc_hd__nor2_2 $ 0.45 pF of native nfet gate
xselb8drv sel8 dvss dvss dvdd dvdd sel_b8 sky130_fd_sc_hd__inv_2 $ 0.10 pF of pfet gate
xsel9drv low_n1 high_n2 dvss dvss dvdd dvdd sel9 sky130_fd_sc_hd__nor2_2 $ 0.47 pF of native nfet gate
xselb9drv sel9 dvss dvss dvdd dvdd sel_b9 sky130_fd_sc_hd__inv_2 $ 0.15 pF of pfet gate
xsel10drv low_n2 high_n2 dvss dvss dvdd dvdd sel10 sky130_fd_sc_hd__nor2_2 $ 0.48 pF of native nfet gate
xselb10drv sel10 dvss dvss dvdd dvdd sel_b10 sky130_fd_sc_hd__inv_2 $ 0.23 pF of pfet gate
xsel11drv low_n3 high_n2 dvss dvss dvdd dvdd sel11 sky130_fd_sc_hd__nor2_2 $ 0.44 pF of native nfet gate
xselb11drv sel11 dvss dvss dvdd dvdd sel_b11 sky130_fd_sc_hd__inv_4 $ 0.39 pF of pfet gate
xsel12drv low_n0 high_n3 dvss dvss dvdd dvdd sel12 sky130_fd_sc_hd__nor2_2 $ 0.36 pF of native nfet gate
xselb12drv sel12 dvss dvss dvdd dvdd sel_b12 sky130_fd_sc_hd__inv_4 $ 0.55 pF of pfet gate
xsel13drv low_n1 high_n3 dvss dvss dvdd dvdd sel13 sky130_fd_sc_hd__nor2_2 $ 0.28 pF of native nfet gate
xselb13drv sel13 dvss dvss dvdd dvdd sel_b13 sky130_fd_sc_hd__inv_4 $ 0.65 pF of pfet gate
xsel14drv low_n2 high_n3 dvss dvss dvdd dvdd sel14 sky130_fd_sc_hd__nor2_2 $ 0.20 pF of native nfet gate
xselb14drv sel14 dvss dvss dvdd dvdd sel_b14 sky130_fd_sc_hd__inv_4 $ 0.71 pF of pfet gate
xsel15drv low_n3 high_n3 dvss dvss dvdd dvdd sel15 sky130_fd_sc_hd__nor2_1 $ 0.12 pF of native nfet gate
xselb15drv sel15 dvss dvss dvdd dvdd sel_b15 sky130_fd_sc_hd__inv_4 $ 0.75 pF of pfet gate

* calibration retimed on the falling edge of sel_en
xselinv sel_en dvss dvss dvdd dvdd sel_en_n sky130_fd_sc_hd__inv_1
xcalflop sel_en_n cal dvss dvss dvdd dvdd cal_q sky130_fd_sc_hd__dfxtp_1
xcalinv cal_q dvss dvss dvdd dvdd cal_q_n sky130_fd_sc_hd__inv_1
xcaldrv cal_q_n dvss dvss dvdd dvdd cal_int sky130_fd_sc_hd__inv_4 $ cal switches of 30 comparators
xcalbdrv cal_q dvss dvss dvdd dvdd cal_int_b sky130_fd_sc_hd__inv_4 $ cal switches of 30 comparators

* every sel_b line released
xselbsense0 sel_b0 sel_b1 sel_b2 sel_b3 dvss dvss dvdd dvdd selb_low0 sky130_fd_sc_hd__nand4_1
xselbsense1 sel_b4 sel_b5 sel_b6 sel_b7 dvss dvss dvdd dvdd selb_low1 sky130_fd_sc_hd__nand4_1
xselbsense2 sel_b8 sel_b9 sel_b10 sel_b11 dvss dvss dvdd dvdd selb_low2 sky130_fd_sc_hd__nand4_1
xselbsense3 sel_b12 sel_b13 sel_b14 sel_b15 dvss dvss dvdd dvdd selb_low3 sky130_fd_sc_hd__nand4_1
xselbidle selb_low0 selb_low1 selb_low2 selb_low3 dvss dvss dvdd dvdd sel_idle_now sky130_fd_sc_hd__nor4_1
xidledelay sel_idle_now dvss dvss dvdd dvdd sel_idle sky130_fd_sc_hd__dlygate4sd3_1 $ margin for the far ends of the sel_b wires

* string precharge
* pre waits for sel_idle, not just trk, because the wide pfet gates on sel_b take
* several nanoseconds to release after sel_en falls.
xpregate trk cal_int_b sel_idle dvss dvss dvdd dvdd pre_n sky130_fd_sc_hd__nand3_1
xprebdrv pre_n dvss dvss dvdd dvdd pre_b sky130_fd_sc_hd__buf_2 $ 0.08 pF of precharge pfet gate
xpredrv pre_n dvss dvss dvdd dvdd pre sky130_fd_sc_hd__inv_1 $ 36 fF of precharge nfet gate

.ends
