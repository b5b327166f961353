# ============================================================================
# dont_touch.tcl  holds the retiming clock delay line
# ============================================================================
# Applied ahead of the floorplan's buffer removal, which would otherwise
# take the delay cells out as buffers. The flag is kept in the database.
set delay_cells [get_cells -quiet {retime_delay* retime_drive}]
if { [llength $delay_cells] == 0 } {
    error "no retiming delay cells found"
}
set_dont_touch $delay_cells
puts "retiming delay cells held: [llength $delay_cells]"
