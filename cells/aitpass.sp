* The analog part and the sequencer (rtl/aitpass_seq.sv, made into
* build/seq/aitpass_seq.sp by `make seq-netlist`), which sits on the
* unswitched VDD.
.subckt aitpass VDD VSS IIN IOUT CLK RST_N EN READY
xana VDD VSS IIN IOUT PWR_ON CLAMP CAL aitpass_analog
xseq CLK RST_N EN PWR_ON CLAMP CAL READY VDD VSS aitpass_seq
.ends aitpass
