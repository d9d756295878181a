# cal_seq at the 2 MS/s stretch rate, the faster of the converter's clocks
current_design cal_seq

create_clock -name clk -period 500 [get_ports clk]

set coarse [get_ports {raw[0] raw[1] raw[2] raw[3] raw[4] raw[5] raw[6] raw[7] raw[8] raw[9] raw[10] raw[11] raw[12] raw[13] raw[14]}]
set fine   [get_ports {raw[15] raw[16] raw[17] raw[18] raw[19] raw[20] raw[21] raw[22] raw[23] raw[24] raw[25] raw[26] raw[27] raw[28] raw[29]}]

# kit gates drive every input and the comparator wiring loads every output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Coarse decisions are made 5 to 30 ns after the falling edge (fire_c), and their SR latches
# settle about 10 ns later, so raw[14:0] moves between 5 and 40 ns after the falling edge.
set_input_delay -clock clk -clock_fall -max 40 $coarse
set_input_delay -clock clk -clock_fall -min 5 $coarse

# Fine decisions follow fire_f at the rising edge. A latch regenerates in about 1 ns at the fast
# corner, which sets the hold budget, and the SR latches have settled by 40 ns.
set_input_delay -clock clk -max 40 $fine
set_input_delay -clock clk -min 1 $fine

# rst_n is taken as released from the converter clock, up to 50 ns after the edge, so the
# recovery and removal checks of the reset pins apply.
set_input_delay -clock clk -max 50 [get_ports rst_n]
set_input_delay -clock clk -min 1 [get_ports rst_n]

# A new word is first seen by the coarse decision at the next falling edge, so trim is timed
# to that edge, and 100 ns of the half period are kept for the trim sinks to settle.
set_output_delay -clock clk -clock_fall -max 100 [get_ports {trim[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {trim[*]}]

# cal goes to coarse_enc's retiming flip-flop and done leaves the converter, both through
# buffers and long wires, for which 50 ns are kept.
set_output_delay -clock clk -max 50 [get_ports {cal done}]
set_output_delay -clock clk -min 0 [get_ports {cal done}]
