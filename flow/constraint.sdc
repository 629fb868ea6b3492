# wake_sequencer at 1 MHz
current_design wake_sequencer

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate, early and late
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# READY taken as read in the CLK domain, with 200 ns of the period outside the macro. fast
# goes to the gear's level shifter, which has no clock, and gets the same bound.
set_output_delay -clock clk -max 200 [get_ports {ready fast}]
set_output_delay -clock clk -min 0 [get_ports {ready fast}]

# The reset causes are asynchronous and their release is synchronised inside, so they
# keep a 10 ns bound to every flop and no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports {pd bias_ok por_n}]
set_false_path -hold -from [get_ports {pd bias_ok por_n}]
