# sdm_logic: constraints for the stock flow (slow and fast Liberty corners, see flow/config.mk).
# Ports and leaf pins only (the netlist is flat).
current_design sdm_logic

# 6.4 MHz modulator clock from the bench's hd buffer (buf_2 through 100 ohm).
create_clock -name clk -period 156.25 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]

# The two flops are clocked by the generator's gate outputs, both rising on clk's FALL:
#  - g1b = !(clk & d2) (xg1) rises as clk falls (p1's end): clocks the reset-release flop;
#  - g2 = !(clk | d2) (xg2) rises when d2 falls, D1 + D2 after clk falls (p2's start): clocks
#    the dout flop.
create_generated_clock -name g1b -source [get_ports clk] -divide_by 1 -invert [get_pins xg1/Y]
create_generated_clock -name g2  -source [get_ports clk] -divide_by 1 -invert [get_pins xg2/Y]
# Each gate has two arcs to its output but only one makes the flop's edge; without these the
# timer takes g2's early latency through clk (xg2/A, the edge that ends p2) although g2 rises
# only after d2 falls, and g1b's late latency through the delay line (xg1/B, p1's start).
# xg1 B->Y: d2 makes p1's rise (g1b's fall), never g1b's rise, which follows clk (xg1/A).
set_disable_timing -from B -to Y [get_cells xg1]
# xg2 A->Y: clk ends p2 (g2's fall); g2's rise follows d2's fall (xg2/B), D1 + D2 later.
set_disable_timing -from A -to Y [get_cells xg2]

# The release (q, on g1b's rise) reaches the dout flop's reset in the same clk-low half period,
# D1 + D2 before g2 rises (netlist/logic.spice): recovery is checked against that g2 edge, not
# the next one; removal stays against the g2 edge one period earlier.
set_multicycle_path -setup 0 -from [get_clocks g1b] -to [get_clocks g2]

# rst_n: asynchronous, active low, from the bench through an hd buffer. It clears both flops at
# once; its release is taken by the release flop on the next p1 fall (either that one or the
# following if it lands in the flop's recovery window), so it has no timing relation to clk.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports rst_n]
set_input_delay 0 -clock clk [get_ports rst_n]
# rst_n's release is re-timed by the release flop (above): no path from it is timed.
set_false_path -from [get_ports rst_n]

# y: the comparator's SR-latch output. The StrongARM evaluates while pc is high (from D1 and two
# more delay cells, 1.6 ns at the fast corner, after clk rises; its decision takes 0.46 ns or
# more), so y changes at the earliest 2 ns after clk rises and has settled
# 60 ns after it (a slow decision of a small input, 18 ns before clk falls); the dout flop samples
# it at p2's start.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports y]
set_input_delay -clock clk -min 2  [get_ports y]
set_input_delay -clock clk -max 60 [get_ports y]

# dout: read by the decimation filter on clk's rise, with 10 ns of its own setup and wire.
set_output_delay -clock clk -max 10 [get_ports dout]
set_output_delay -clock clk -min 0  [get_ports dout]
set_load 0.010 [get_ports dout]

# Phase and reset outputs: clocks of the switch arrays, not data; their gaps are simulated on
# the routed netlist at ff_cold (flow/gap.sp). Loads: ~80 fF of TG gates and wire each.
set_load 0.080 [get_ports {p1 p1b p1d p1db p2 p2b p2d p2db rst rstb}]
# pc: the comparator's clock gates (~6 fF) and a short wire
set_load 0.011 [get_ports pc]

# 5 % on-chip variation, early and late, on cells and nets, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
