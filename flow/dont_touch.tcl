# ============================================================================
# dont_touch.tcl  holds the retiming line and input delay cells
# ============================================================================
# Applied ahead of the floorplan's buffer removal, which would otherwise
# take the delay cells out as buffers. The flag is kept in the database.
set delay_cells [get_cells -quiet {retime_delay* retime_drive}]
if { [llength $delay_cells] == 0 } {
    error "no retiming delay cells found"
}
set input_cells [get_cells -quiet {capture*input_delay}]
if { [llength $input_cells] != 15 } {
    error "expected 15 input delay cells, found [llength $input_cells]"
}
set_dont_touch [concat $delay_cells $input_cells]
puts "retiming delay cells held: [llength $delay_cells]"
puts "input delay cells held: [llength $input_cells]"
