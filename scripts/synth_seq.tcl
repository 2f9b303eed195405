# Synthesis of the sequencer to sg13g2_stdcell (typical Liberty); a Tcl
# script, run from the project's root as `yosys -c scripts/synth_seq.tcl`.
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -lib $lib
read_slang rtl/aitpass_seq.sv
synth -top aitpass_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
check -assert
stat -liberty $lib
write_json build/seq/aitpass_seq.json
write_verilog -noattr build/seq/aitpass_seq.v
