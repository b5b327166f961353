# ============================================================================
# adc_logic.sdc  logic clock, thermometer inputs and code outputs
# ============================================================================

# ----------------------------------------------------------------------------
# Launch times
# ----------------------------------------------------------------------------
# Time from a ckl rising edge at the clk port to the change of a
# thermometer bit that the next edge reads, earliest and latest. The
# overdrive bench with the extracted slice, the redrawn converter and the
# routed logic's input load settles the bit 0.329 to 0.391 ns after the
# edge over tt, slow_cold and fast_hot at -20 and 85 C, and eight mismatch
# seeds at slow_cold and fast_hot 85 C moved it by up to 22 ps, so at least
# 40 ps is allowed on each side. The overdrive bench's launch_early_ps and
# launch_late_ps rows hold the measured times 40 ps inside these two
# values. After a change, flow/sweep.sh reruns the flow over retiming line
# lengths and hold margins, and the best row sets the counts in the RTL
# (design notes, section 8).
set launch_min 0.28
set launch_max 0.46

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 0.6667
create_clock -name clk -period $period [get_ports clk]

# ----------------------------------------------------------------------------
# Drive, load and derate
# ----------------------------------------------------------------------------
# inv_2 (1.48/2.24 um) stands in for the converter's output inverter
# (1.4/2.4 um), on the logic clock as on the data
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports {clk rst_n therm[*]}]
set_load 0.010 [get_ports {code[*]}]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Thermometer inputs
# ----------------------------------------------------------------------------
set_input_delay -clock clk -min $launch_min [get_ports {therm[*]}]
set_input_delay -clock clk -max $launch_max [get_ports {therm[*]}]

# ----------------------------------------------------------------------------
# Code outputs
# ----------------------------------------------------------------------------
# The code of edge n changes between 0.35 ns and 2.5 ns after that edge at
# the port, over both corners and any delay line the sweep chooses, which
# the two values below bound. The Gray register's clock runs later than
# clk by the retiming line, and the code follows it. Both values are
# negative because the code settles after the next edge. The window that
# holds at one corner is far narrower, and the flow prints it for each
# corner as the earliest and latest change.
set code_max -1.8333
set code_min -0.35
set_output_delay -clock clk -max $code_max [get_ports {code[*]}]
set_output_delay -clock clk -min $code_min [get_ports {code[*]}]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# rst_n is asserted and released with no relation to clk. Its recovery and
# removal checks are replaced by a bound of one period on the reset net, so
# every register leaves reset on the same edge or the next one. A register
# that leaves a cycle late holds zero one cycle longer, which can spoil only
# the first two codes after the release.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $period
