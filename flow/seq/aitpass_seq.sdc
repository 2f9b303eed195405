current_design aitpass_seq

# the bench clock, 2 MHz
create_clock -name clk -period 500 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# EN and RST_N are asynchronous (they clear every flop, EN also opens the
# clock gate): their delay is bounded and they have no hold or removal check
set_input_delay 0 -clock clk [get_ports {EN RST_N}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {EN RST_N}]
set_false_path -hold -from [get_ports {EN RST_N}]

# levels to the analog part, settled well within a period
set_output_delay -max 100 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
