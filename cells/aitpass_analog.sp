* aitpass_analog: the analog part of the Aitpass macro, wiring only.
* The sequencer drives PWR_ON and CLAMP (aitpass.sp); benches whose logic
* does not act (ac, tone, noise, stab) drive them as DC levels.
*
*   IIN -> adder -> YIN -> section 1 -> S1 -> section 2 -> A -> adder FB
*   adder: YIN = Y0 - K3*IIN - K2*A, IOUT = a class-A copy of YIN's signal
*   ptat_ref: I_f and 2 I_f for each section, NB and PB for every block
*   pd_set: header VDD -> VDDA, VQ1 and VQ2 (the sections' state reference
*           and clamp level)
.subckt aitpass_analog VDD VSS IIN IOUT PWR_ON CLAMP
xpd  VDD VDDA VSS PWR_ON VQ1 VQ2 PB pd_set
xref VDDA VSS PWR_ON IFA IF2A IFB IF2B NB PB ptat_ref
xadd IIN A YIN IOUT VDDA VSS NB PB adder
xs1  YIN S1 VDDA VSS IFA IF2A VQ1 VQ1 CLAMP NB ap_section
xs2  S1  A  VDDA VSS IFB IF2B VQ2 VQ2 CLAMP NB ap_section
.ends aitpass_analog
