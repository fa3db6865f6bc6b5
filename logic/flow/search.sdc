# =============================================================================
# search.sdc
# Timing constraints of the switched search block
# =============================================================================

current_design bandsel_search

# =============================================================================
# Clocks
# =============================================================================

# div4 comes first, because the flow takes the first period for ABC
create_clock -name div4    -period 1.43  [get_ports div4]
create_clock -name ref_clk -period 31.25 [get_ports ref_gated]

# The quarter-rate counter is clocked by the inverse of phase[1]. The clock is
# created on the gate that drives the counter's clock pins rather than on the
# register, because the clock tree builder fails on a register's own output.
set quarter_net [get_nets -of_objects [get_pins {u_count.quarters[0]*/CLK}]]
create_generated_clock -name quarter_clk -source [get_ports div4] -master_clock div4 \
    -divide_by 4 -invert [get_pins -of_objects $quarter_net -filter "direction == output"]

set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold  0.02 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# =============================================================================
# Ports
# =============================================================================

set async_inputs [get_ports {pd cal_start}]
set held_inputs  [get_ports {awake busy code[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The held state comes from bandsel_hold's registers on the same gated clock,
# and the requests go back to them. Each side gets a third of the period.
set_input_delay  10.0 -clock ref_clk -max $held_inputs
set_input_delay  0.0  -clock ref_clk -min $held_inputs
set_output_delay 10.0 -clock ref_clk -max [all_outputs]
set_output_delay 0.0  -clock ref_clk -min [all_outputs]
set_input_delay  0    -clock ref_clk $async_inputs

# pd and cal_start come from the radio at any phase of ref_clk. cal_start
# passes a two-register synchroniser, and the div4 clock gate latches pd while
# its clock is low. Only a bound on the wire is kept.
set_max_delay  2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# =============================================================================
# Crossings between ref_clk and div4
# =============================================================================

# window enters the div4 side through two registers. clear_n rises only while
# window has been low for a whole step, so the registers that it releases hold
# their value. Both get one div4 period as a bound.
set_max_delay  1.43 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks {div4 quarter_clk}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks {div4 quarter_clk}]

# The count is read on ref_clk four cycles after window closes, when its clock
# has stopped and every bit is still. One ref_clk period is kept as a bound.
set_max_delay  31.25 -ignore_clock_latency -from [get_clocks {div4 quarter_clk}] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks {div4 quarter_clk}] -to [get_clocks ref_clk]
