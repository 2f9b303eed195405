* aitpass: the macro, wiring only: the analog part and the wake-up sequencer
* (rtl/aitpass_seq.sv, synthesised to sg13g2_stdcell cells into
* build/seq/aitpass_seq.sp by `make seq-netlist`). The sequencer sits on the
* unswitched VDD; PWR_ON turns the header on, CLAMP holds the state
* capacitors at VQ until the counted wait ends, READY follows RUN.
.subckt aitpass VDD VSS IIN IOUT CLK RST_N EN READY
xana VDD VSS IIN IOUT PWR_ON CLAMP aitpass_analog
xseq CLK RST_N EN PWR_ON CLAMP READY VDD VSS aitpass_seq
.ends aitpass
