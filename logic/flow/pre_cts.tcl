# =============================================================================
# pre_cts.tcl
# Guards the quarter-rate clock's source gate before CTS
# =============================================================================

# The flow clones clock inverters ahead of the tree, which deletes the gate
# that quarter_clk is created on and crashes the tree builder.
set_dont_touch [get_cells -of_objects [get_property [get_clocks quarter_clk] sources]]
