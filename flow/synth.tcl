# ==============================================================================
# synth.tcl  Synthesis of the calibration logic to sg13g2_stdcell
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/cal_search.sv
hierarchy -top cal_search
synth -top cal_search -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
stat -liberty $liberty
write_json build/logic/cal_search.json
write_verilog -noattr build/logic/cal_search_syn.v
