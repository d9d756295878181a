* clkgen: conversion phases from the sample clock
.subckt clkgen clk trk trk_b fire_c fire_f sel_en reg_clk dvdd dvss

* input buffer
xinbuf clk dvss dvss dvdd dvdd ck sky130_fd_sc_hd__buf_2 $ sharpens the 50 ohm clock, feeds chain and gates

* delay line, run twice per clock edge
* A clock edge sends a pulse down the line. Its leading edge loads ck into early,
* which ends the pulse, and its trailing edge loads early into late, so early and
* late follow ck by one and two line delays with half the cells.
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
xdelay11 d10 dvss dvss dvdd dvdd d11 sky130_fd_sc_hd__dlygate4sd3_1
xdelay12 d11 dvss dvss dvdd dvdd d12 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay13 d12 dvss dvss dvdd dvdd d13 sky130_fd_sc_hd__dlygate4sd3_1
xdelay14 d13 dvss dvss dvdd dvdd d14 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay15 d14 dvss dvss dvdd dvdd d15 sky130_fd_sc_hd__dlygate4sd3_1
xdelay16 d15 dvss dvss dvdd dvdd d16 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay17 d16 dvss dvss dvdd dvdd d17 sky130_fd_sc_hd__dlygate4sd3_1
xdelay18 d17 dvss dvss dvdd dvdd d18 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay19 d18 dvss dvss dvdd dvdd d19 sky130_fd_sc_hd__dlygate4sd3_1
xdelay20 d19 dvss dvss dvdd dvdd d20 sky130_fd_sc_hd__clkdlybuf4s50_1
xearlylatch ck d20 dvss dvss dvdd dvdd early sky130_fd_sc_hd__dlxtp_1
xlatelatch early d20 dvss dvss dvdd dvdd late sky130_fd_sc_hd__dlxtn_1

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
* On the second pass after a rising edge, d16 falling ends sel_en a few cells
* before late rises. After a falling edge, sel_en waits for late.
xtapinv d16 dvss dvss dvdd dvdd tap_n sky130_fd_sc_hd__inv_1
xseldrv early tap_n late dvss dvss dvdd dvdd sel_en sky130_fd_sc_hd__a21oi_2

* register clock
xregdrv early dvss dvss dvdd dvdd reg_clk sky130_fd_sc_hd__buf_2 $ 8 flip-flop clocks

.ends
