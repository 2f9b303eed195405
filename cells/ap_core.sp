* ap_core: the drawn core, both all-pass sections with their four DDCC+,
* wired as cells/aitpass_analog.sp wires them (S1 joins the two).
.include ap_section.sp
.include ddcc_plus.sp

.subckt ap_core YIN S1 A VDDA VSS IFA IF2A IFB IF2B VQ1 VQ2 VQA1 VQA2 CLAMP NB VU1 VU2
xs1 YIN S1 VDDA VSS IFA IF2A VQ1 VQA1 CLAMP NB VU1 ap_section
xs2 S1  A  VDDA VSS IFB IF2B VQ2 VQA2 CLAMP NB VU2 ap_section
.ends ap_core
