# nitro_seq at 1 MHz

current_design nitro_seq

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# en and rst_n are asynchronous to clk. The delays below only bound them, so
# recovery, removal and the combinational paths to boost and ready are timed.
set_input_delay -clock clk -max 200 [get_ports {en rst_n}]
set_input_delay -clock clk -min 0 [get_ports {en rst_n}]
set_output_delay -clock clk -max 200 [get_ports {boost ready}]
set_output_delay -clock clk -min 0 [get_ports {boost ready}]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
