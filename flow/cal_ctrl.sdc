# CLOCK
set period 20000
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
# cmp changes only after a strobe, which rises on the falling edge, and the
# comparator with its down-shifter takes well under 2 us
set_input_delay -clock clk -max [expr {0.6 * $period}] [get_ports cmp]
set_input_delay -clock clk -min [expr {0.5 * $period}] [get_ports cmp]
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
