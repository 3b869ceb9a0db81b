# Correction logic constraints

current_design correction

# Clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every corner by 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Comparator decisions from the converter macro
# The delays are the clock edge to raw edge spread of the ramp bench of the clean-clone CI run of
# commit 983020e: -max from the slow corners ss_hot and ss_cold, -min from the fast corner ff_cold.
set after_fall [get_ports {raw[0] raw[1] raw[4] raw[5] raw[8] raw[9] raw[12] raw[13] raw[14]}]
set after_rise [get_ports {raw[2] raw[3] raw[6] raw[7] raw[10] raw[11]}]
set_input_delay -clock clk -clock_fall -max 1.602 $after_fall
set_input_delay -clock clk -clock_fall -min 0.442 $after_fall
set_input_delay -clock clk -max 1.486 $after_rise
set_input_delay -clock clk -min 0.472 $after_rise

# Reset from the sensor's reset controller
# rst_n is asserted asynchronously but released by a register on the rising edge of clk, so its
# release is timed (recovery and removal) with 20 ns for the controller and its wire.
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# Read-out capture of d and valid
# The read-out logic takes the code on the next rising edge of clk and keeps 30 ns of the period
# for its own wiring and setup. A -min of 0 leaves its hold time to its own clock tree.
set_output_delay -clock clk -max 30.0 [get_ports {d[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {d[*] valid}]
