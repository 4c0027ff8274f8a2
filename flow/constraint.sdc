# Decimator constraints

current_design decimator

# Modulator clock
set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The analog macro changes bit_in and rst_n within 10 ns after the falling clk edge, and holds them
# until the next one, so both are timed from half a period after the rising edge.
set macro_inputs [get_ports {bit_in rst_n}]
set_input_delay {*}$outside -max [expr {$clk_period / 2 + 10}] $macro_inputs
set_input_delay {*}$outside -min [expr {$clk_period / 2}] $macro_inputs

set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
