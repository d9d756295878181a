* fine_enc: fine latches and thermometer-to-binary encoder
.subckt fine_enc outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9
+ outp10 outp11 outp12 outp13 outp14 outp15 outn1 outn2 outn3 outn4
+ outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14
+ outn15 code3 code2 code1 code0 raw15 raw16 raw17 raw18 raw19
+ raw20 raw21 raw22 raw23 raw24 raw25 raw26 raw27 raw28 raw29
+ dvdd dvss

* comparator latches, t = 1 when the input read above the reference
xset1 outn1 tb1 dvss dvss dvdd dvdd raw15 sky130_fd_sc_hd__nand2_1
xreset1 outp1 raw15 dvss dvss dvdd dvdd tb1 sky130_fd_sc_hd__nand2_1
xset2 outn2 tb2 dvss dvss dvdd dvdd raw16 sky130_fd_sc_hd__nand2_1
xreset2 outp2 raw16 dvss dvss dvdd dvdd tb2 sky130_fd_sc_hd__nand2_1
xset3 outn3 tb3 dvss dvss dvdd dvdd raw17 sky130_fd_sc_hd__nand2_1
xreset3 outp3 raw17 dvss dvss dvdd dvdd tb3 sky130_fd_sc_hd__nand2_1
xset4 outn4 tb4 dvss dvss dvdd dvdd raw18 sky130_fd_sc_hd__nand2_1
xreset4 outp4 raw18 dvss dvss dvdd dvdd tb4 sky130_fd_sc_hd__nand2_1
xset5 outn5 tb5 dvss dvss dvdd dvdd raw19 sky130_fd_sc_hd__nand2_1
xreset5 outp5 raw19 dvss dvss dvdd dvdd tb5 sky130_fd_sc_hd__nand2_1
xset6 outn6 tb6 dvss dvss dvdd dvdd raw20 sky130_fd_sc_hd__nand2_1
xreset6 outp6 raw20 dvss dvss dvdd dvdd tb6 sky130_fd_sc_hd__nand2_1
xset7 outn7 tb7 dvss dvss dvdd dvdd raw21 sky130_fd_sc_hd__nand2_1
xreset7 outp7 raw21 dvss dvss dvdd dvdd tb7 sky130_fd_sc_hd__nand2_1
xset8 outn8 tb8 dvss dvss dvdd dvdd raw22 sky130_fd_sc_hd__nand2_1
xreset8 outp8 raw22 dvss dvss dvdd dvdd tb8 sky130_fd_sc_hd__nand2_1
xset9 outn9 tb9 dvss dvss dvdd dvdd raw23 sky130_fd_sc_hd__nand2_1
xreset9 outp9 raw23 dvss dvss dvdd dvdd tb9 sky130_fd_sc_hd__nand2_1
xset10 outn10 tb10 dvss dvss dvdd dvdd raw24 sky130_fd_sc_hd__nand2_1
xreset10 outp10 raw24 dvss dvss dvdd dvdd tb10 sky130_fd_sc_hd__nand2_1
xset11 outn11 tb11 dvss dvss dvdd dvdd raw25 sky130_fd_sc_hd__nand2_1
xreset11 outp11 raw25 dvss dvss dvdd dvdd tb11 sky130_fd_sc_hd__nand2_1
xset12 outn12 tb12 dvss dvss dvdd dvdd raw26 sky130_fd_sc_hd__nand2_1
xreset12 outp12 raw26 dvss dvss dvdd dvdd tb12 sky130_fd_sc_hd__nand2_1
xset13 outn13 tb13 dvss dvss dvdd dvdd raw27 sky130_fd_sc_hd__nand2_1
xreset13 outp13 raw27 dvss dvss dvdd dvdd tb13 sky130_fd_sc_hd__nand2_1
xset14 outn14 tb14 dvss dvss dvdd dvdd raw28 sky130_fd_sc_hd__nand2_1
xreset14 outp14 raw28 dvss dvss dvdd dvdd tb14 sky130_fd_sc_hd__nand2_1
xset15 outn15 tb15 dvss dvss dvdd dvdd raw29 sky130_fd_sc_hd__nand2_1
xreset15 outp15 raw29 dvss dvss dvdd dvdd tb15 sky130_fd_sc_hd__nand2_1

* binary search over the thermometer
* A bubble moves the code only when it sits on a probed tap (t8, then t4 or t12,
* and so on), and then by at most the bubble's distance from the transition.
xmsb tb8 dvss dvss dvdd dvdd code3 sky130_fd_sc_hd__inv_1
xbit2 raw18 raw26 raw22 dvss dvss dvdd dvdd code2 sky130_fd_sc_hd__mux2_1
xbit1 raw16 raw20 raw24 raw28 code2 raw22 dvss dvss dvdd dvdd code1 sky130_fd_sc_hd__mux4_1
xbit0low raw15 raw19 raw23 raw27 code2 raw22 dvss dvss dvdd dvdd odd_low sky130_fd_sc_hd__mux4_1
xbit0high raw17 raw21 raw25 raw29 code2 raw22 dvss dvss dvdd dvdd odd_high sky130_fd_sc_hd__mux4_1
xbit0 odd_low odd_high code1 dvss dvss dvdd dvdd code0 sky130_fd_sc_hd__mux2_1

.ends
