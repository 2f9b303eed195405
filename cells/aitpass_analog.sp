* The sequencer drives PWR_ON, CLAMP and CAL (aitpass.sp); benches without
* the logic drive them as DC levels.
* IIN -> adder -> YIN -> section 1 -> S1 -> section 2 -> A -> adder FB
.subckt aitpass_analog VDD VSS IIN IOUT PWR_ON CLAMP CAL
xpd  VDD VDDA VSS PWR_ON VQ1 VQ2 PB pd_set
xref VDDA VSS PWR_ON IFA IF2A IFB IF2B NB PB ptat_ref
xadd IIN A YIN IOUT VQA1 VQA2 VDDA VSS NB PB CAL CLAMP VU1 VU2 VQ1 VQ2 adder
xcore YIN S1 A VDDA VSS IFA IF2A IFB IF2B VQ1 VQ2 VQA1 VQA2 CLAMP NB VU1 VU2 ap_core
.ends aitpass_analog
