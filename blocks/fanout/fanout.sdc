# fanout constraints
create_clock -name clk -period 10.0 [get_ports clk]

# Propagate the clock through the tree, which is built by hand. With an ideal
# clock no pin of this block has a slew check, and the flow's metric report
# then reads an undefined slew limit.
set_propagated_clock [all_clocks]

set_driving_cell -lib_cell gbhv__clkbuf_8 -pin X [get_ports clk]
set_load 0.02 [all_outputs]
set_output_delay 0.0 -clock clk [all_outputs]
