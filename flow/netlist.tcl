# ============================================================================
# netlist.tcl  routed netlist to Yosys JSON for the SPICE netlist
# ============================================================================
yosys -import

read_liberty -lib $::env(NETLIST_LIBERTY)
read_verilog $::env(NETLIST_VERILOG)
hierarchy -check -top adc_logic

# fill and decap cells carry no signal
delete t:sg13g2_fill_* t:sg13g2_decap_*

write_json $::env(NETLIST_JSON)
