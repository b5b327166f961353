# ============================================================================
# synth.tcl  maps the logic onto sg13g2_stdcell
# ============================================================================
yosys -import

set liberty $::env(LIBERTY)

# the delay line and output XORs are kit cells
read_liberty -lib $liberty
read_slang rtl/adc_logic.sv
synth -top adc_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
stat -liberty $liberty

write_json build/logic/adc_logic.json
