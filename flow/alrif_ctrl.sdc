current_design alrif_ctrl

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# en, trim and range drive the filter's level shifters. Their input
# capacitance is simulated before the flow starts and passed in through the
# environment.
set levelup_load $::env(ALRIF_LEVELUP_CIN_PF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load $levelup_load [get_ports {en trim[*] range}]
set_load 0.01 [get_ports ready]

# SYNCHRONOUS PORTS
set clocked_inputs [get_ports {rst_n trim_load trim_in[*] range_in}]
set_input_delay -clock clk -max [expr 0.3 * $clk_period] $clocked_inputs
set_input_delay -clock clk -min [expr 0.1 * $clk_period] $clocked_inputs
set_output_delay -clock clk -max [expr 0.3 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# en_req and bias_ok enter two-flop synchronisers. Their path to the first
# stage keeps a bound of one period and has no hold check.
set asynchronous_inputs [get_ports {en_req bias_ok}]
set_max_delay -ignore_clock_latency -from $asynchronous_inputs $clk_period
set_false_path -hold -from $asynchronous_inputs
