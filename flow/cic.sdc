current_design cic_iq

# CLOCK
# The modulators' 6.4 MHz clock from an hd buffer. The word clock (xck, xcg) is derived from it
# through the clock gate and is propagated, not declared.
create_clock -name clk -period 156.25 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]

# RESET
# rst_n is asynchronous and only reaches the two synchroniser flops, whose output is timed as
# an ordinary clk-launched reset.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports rst_n]
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# BITSTREAMS
# Each modulator registers dout 81.2 to 82.6 ns after clk rises at its own clock pin (tt, ss
# and ff corners of the phases bench). The window is widened by 5 ns on either side for the
# clock wire between the channels and the decimator and for dout's own wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {dout_i dout_q}]
set_input_delay -clock clk -min 76 [get_ports {dout_i dout_q}]
set_input_delay -clock clk -max 88 [get_ports {dout_i dout_q}]

# WORDS AND VALID
# The receiver reads them on clk's rise while valid is high. The words move at clk's fall and
# valid at clk's rise, and 10 ns is left for the receiver's setup and wire. The loads are a
# short wire and one flop input each.
set_output_delay -clock clk -max 10 [get_ports {word_i[*] word_q[*] valid}]
set_output_delay -clock clk -min 0  [get_ports {word_i[*] word_q[*] valid}]
set_load 0.010 [get_ports {word_i[*] word_q[*] valid}]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late  1.05
