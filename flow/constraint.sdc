# Calibration engine constraints

# Clock
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Data ports
set_input_delay -clock clk -max [expr {0.3 * $period}] [get_ports dout]
set_input_delay -clock clk -min 0.0 [get_ports dout]
set_output_delay -clock clk -max [expr {0.3 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Reset
# rst_n comes from outside the clock domain, so its release is bounded by a
# maximum delay instead of a clocked input delay, and it has no hold check.
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
