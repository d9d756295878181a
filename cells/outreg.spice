* outreg: output code register
.subckt outreg c3 c2 c1 c0 f3 f2 f1 f0 reg_clk d7 d6 d5 d4 d3 d2 d1 d0 dvdd dvss

* output register
xflop7 reg_clk c3 dvss dvss dvdd dvdd d7 sky130_fd_sc_hd__dfxtp_1
xflop6 reg_clk c2 dvss dvss dvdd dvdd d6 sky130_fd_sc_hd__dfxtp_1
xflop5 reg_clk c1 dvss dvss dvdd dvdd d5 sky130_fd_sc_hd__dfxtp_1
xflop4 reg_clk c0 dvss dvss dvdd dvdd d4 sky130_fd_sc_hd__dfxtp_1
xflop3 reg_clk f3 dvss dvss dvdd dvdd d3 sky130_fd_sc_hd__dfxtp_1
xflop2 reg_clk f2 dvss dvss dvdd dvdd d2 sky130_fd_sc_hd__dfxtp_1
xflop1 reg_clk f1 dvss dvss dvdd dvdd d1 sky130_fd_sc_hd__dfxtp_1
xflop0 reg_clk f0 dvss dvss dvdd dvdd d0 sky130_fd_sc_hd__dfxtp_1

.ends
