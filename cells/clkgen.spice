* clkgen: conversion phases from the sample clock
.subckt clkgen clk trk trk_b fire_c fire_f sel_en reg_clk dvdd dvss

* input buffer
xinbuf clk dvss dvss dvdd dvdd ck sky130_fd_sc_hd__buf_2 $ sharpens the 50 ohm clock, feeds chain and gates

* delay line, run twice per clock edge
* A clock edge sends a pulse down the line. Its leading edge loads ck into early,
* which ends the pulse, and its trailing edge loads early into late, so early and
* late follow ck by one and two line delays with half the cells.
* Ten cells give about 4.5 ns a pass. Every event after an edge happens while the line
* is switching, which holds the simulator's step near 50 ps through the latch decisions.
* Events placed after a quiet stretch were taken in steps of several ns and came out
* wrong (doc/failures/integration.rst).
xlaunch ck early dvss dvss dvdd dvdd d0 sky130_fd_sc_hd__xor2_1
* The two cell types alternate because their delays move oppositely at ss_cold,
* which keeps the tap times within their windows at every corner.
xdelay1 d0 dvss dvss dvdd dvdd d1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 d1 dvss dvss dvdd dvdd d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay3 d2 dvss dvss dvdd dvdd d3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay4 d3 dvss dvss dvdd dvdd d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay5 d4 dvss dvss dvdd dvdd d5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay6 d5 dvss dvss dvdd dvdd d6 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay7 d6 dvss dvss dvdd dvdd d7 sky130_fd_sc_hd__dlygate4sd3_1
xdelay8 d7 dvss dvss dvdd dvdd d8 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay9 d8 dvss dvss dvdd dvdd d9 sky130_fd_sc_hd__dlygate4sd3_1
xdelay10 d9 dvss dvss dvdd dvdd d10 sky130_fd_sc_hd__clkdlybuf4s50_1
xearlylatch ck d10 dvss dvss dvdd dvdd early sky130_fd_sc_hd__dlxtp_1
xlatelatch early d10 dvss dvss dvdd dvdd late sky130_fd_sc_hd__dlxtn_1

* track phase
xtrkgate ck late dvss dvss dvdd dvdd trk_n sky130_fd_sc_hd__nand2_1
xtrkdrv trk_n dvss dvss dvdd dvdd trk sky130_fd_sc_hd__inv_2 $ T/H switch gates and pre gating
xtrkbdrv trk_n dvss dvss dvdd dvdd trk_b sky130_fd_sc_hd__buf_2 $ T/H switch gates

* comparator fire
xfirecgate early late dvss dvss dvdd dvdd fire_c_n sky130_fd_sc_hd__and2_1
xfirecdrv fire_c_n dvss dvss dvdd dvdd fire_c sky130_fd_sc_hd__inv_4 $ 15 StrongARM clock inputs
xfirefgate late ck dvss dvss dvdd dvdd fire_f_n sky130_fd_sc_hd__nand2b_1
xfirefdrv fire_f_n dvss dvss dvdd dvdd fire_f sky130_fd_sc_hd__inv_4 $ 15 StrongARM clock inputs

* select enable
* On the second pass after a rising edge, d8 falling ends sel_en two cells
* before late rises. After a falling edge, sel_en waits for late and three more
* cells, which leaves the coarse latches about 3 ns beyond the line to settle.
xtapinv d8 dvss dvss dvdd dvdd tap_n sky130_fd_sc_hd__inv_1
xlatedelay1 late dvss dvss dvdd dvdd late_d1 sky130_fd_sc_hd__dlygate4sd3_1
xlatedelay2 late_d1 dvss dvss dvdd dvdd late_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xlatedelay3 late_d2 dvss dvss dvdd dvdd late_d3 sky130_fd_sc_hd__dlygate4sd3_1
xseldrv early tap_n late late_d3 dvss dvss dvdd dvdd sel_en sky130_fd_sc_hd__a211oi_2

* register clock
* It rises when d4 falls on the second pass after a rising edge, 1.4 line delays in,
* so the fine latches have settled, and falls 0.4 line delays after a falling edge.
xreggate d4 early dvss dvss dvdd dvdd reg_go sky130_fd_sc_hd__and2b_1
xregdrv reg_go dvss dvss dvdd dvdd reg_clk sky130_fd_sc_hd__buf_2 $ 8 flip-flop clocks

.ends
