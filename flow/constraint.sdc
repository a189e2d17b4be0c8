# Search logic at 32.768 kHz, both corners derated by 5%
current_design orpec_trim

set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]

# Port budgets, a fifth of the period
set io_delay [expr {$clk_period * 0.2}]

# cmp follows the strobe, which fires on the falling edge
set_input_delay $io_delay -clock clk -clock_fall [get_ports cmp]
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [get_ports {run settle rst_out code[*] done}]

# strobe = decide & ~clk carries clk itself to a port. An output delay against the falling
# edge, where the strobe rises, makes OpenSTA time that clock path at both corners instead
# of leaving it unconstrained.
set_output_delay $io_delay -clock clk -clock_fall [get_ports strobe]

# Port loads and drive
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
