# ============================================================================
# timing.tcl  routed logic timed at one Liberty corner
# ============================================================================
set corner $::env(TIMING_CORNER)
set out    $::env(TIMING_OUT)

read_liberty $::env(TIMING_LIB)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(TIMING_SPEF)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# An unannotated net or an unconstrained endpoint would leave a slack
# that times less than the design.
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
puts $annotation
if { ![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated] } {
    error "no parasitic annotation report"
}
set unconstrained 0
foreach end [find_timing_paths -unconstrained -path_delay max \
                 -group_path_count 1000 -endpoint_path_count 1] {
    if { [$end is_unconstrained] } {
        incr unconstrained
    }
}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4 > $out/paths_${corner}_setup.txt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4 > $out/paths_${corner}_hold.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/drv_${corner}.txt

# The earliest sink is a capture register and the latest a Gray register,
# whose difference is the retiming skew.
report_clock_latency -digits 4 > $out/latency_${corner}.txt

# ----------------------------------------------------------------------------
# Slack and code window
# ----------------------------------------------------------------------------
proc arrival { delay ports } {
    set values {}
    foreach port $ports {
        foreach end [find_timing_paths -path_delay $delay -to $port] {
            lappend values [sta::time_sta_ui [[$end path] arrival]]
        }
    }
    return $values
}

set code [get_ports {code[*]}]
set latest   [tcl::mathfunc::max {*}[arrival max $code]]
set earliest [tcl::mathfunc::min {*}[arrival min $code]]

set report [open $out/timing_${corner}.txt w]
puts $report "corner $corner"
puts $report "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $report "code_earliest_ns [format %.4f $earliest]"
puts $report "code_latest_ns [format %.4f $latest]"
puts $report "unconstrained_endpoints $unconstrained"
puts $report "unannotated_drivers $unannotated"
close $report

# ----------------------------------------------------------------------------
# SDF for the gate-level run
# ----------------------------------------------------------------------------
write_sdf -divider . -include_typ -digits 4 -no_timestamp $out/adc_logic_${corner}.sdf
