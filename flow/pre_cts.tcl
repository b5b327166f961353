# ============================================================================
# pre_cts.tcl  frees the retiming line's input for the clock tree
# ============================================================================
# The clock tree takes the first delay cell as a sink of its own and
# reconnects its input, which dont_touch forbids. The flag is lifted from
# that cell alone and set again in post_cts.tcl.
set first_cell [get_cells -quiet {retime_delay[0]*}]
if { [llength $first_cell] != 1 } {
    error "first retiming delay cell not found"
}
unset_dont_touch $first_cell
