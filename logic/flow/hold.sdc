# =============================================================================
# hold.sdc
# Timing constraints of the always-on hold block
# =============================================================================

current_design bandsel_hold

# =============================================================================
# Clock
# =============================================================================

create_clock -name ref_clk -period 31.25 [get_ports ref_clk]

set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold  0.02 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# =============================================================================
# Ports
# =============================================================================

set async_inputs [get_ports {rst_n pd}]
set requests     [get_ports {begin_search load value[*] finish}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The requests come from bandsel_search's registers on the gated clock, and
# the held state goes back to them. Each side gets a third of the period.
# The requests leave registers behind the search block's own clock tree, so
# they arrive at least 2 ns after the edge. Saying so keeps hold repair off
# these ports, where a delay buffer ahead of the isolation gates would draw
# current from the floating input in power-down.
set_input_delay  10.0 -clock ref_clk -max $requests
set_input_delay  2.0  -clock ref_clk -min $requests
set_output_delay 10.0 -clock ref_clk -max [get_ports {awake busy code[*] cal_done}]
set_output_delay 0.0  -clock ref_clk -min [get_ports {awake busy code[*] cal_done}]
set_input_delay  0    -clock ref_clk $async_inputs

# rst_n and pd come from the radio at any phase of ref_clk. Their release
# passes a two-register synchroniser (wake_meta, awake), and the clock gate
# latches pd while ref_clk is low. Only a bound on the wire is kept.
set_max_delay  2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
