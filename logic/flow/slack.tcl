# =============================================================================
# slack.tcl
# Worst slack of the routed logic at one corner
# =============================================================================

set results $::env(LOGIC_RESULTS)

read_liberty $::env(LOGIC_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Registers left without a clock would drop out of the slack unseen
set unclocked 0
foreach pin [all_registers -clock_pins] {
    if {[llength [get_property $pin clocks]] == 0} {
        incr unclocked
    }
}

set cells [get_cells -filter "ref_name !~ sg13g2_fill*"]
set area 0.0
foreach cell $cells {
    set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}

puts [format "setup_slack_ns = %.4f"      [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f"       [sta::worst_slack -min]]
puts [format "unclocked_registers = %d"   $unclocked]
puts [format "cell_count = %d"            [llength $cells]]
puts [format "cell_area_um2 = %.1f"       $area]
