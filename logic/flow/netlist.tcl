# =============================================================================
# netlist.tcl
# Routed block to a SPICE netlist on the kit's cells
# =============================================================================

read_db $::env(LOGIC_ODB)

# Fill cells are kept, so that a cell with devices placed as filler is never
# dropped from the netlist
write_cdl -include_fillers -masters $::env(LOGIC_CELLS) $::env(LOGIC_NETLIST)
