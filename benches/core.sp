* core: phase of the two sections in cascade, on the drawn core alone
*
* Biases are ideal at the design values: I_f into IFA and IFB, 2 I_f into
* IF2A and IF2B, VQ and VQA at 0.31 V, NB from a diode-connected NB unit fed
* I_f, CLAMP low. AC current into YIN on the compressor's rest current; A
* drives 0.7 V (the adder's FB), current sensed by Vload.
* benches/core_post.py finds where the phase has turned by 180 degrees.
Vdd vdda 0 {vdd}
Vclamp clamp 0 0
Vq vq 0 0.31
Inb vdda nb 5u
Xnb nb nb 0 0 sg13_lv_nmos w=1u l=2u
Ifa vdda ifa 5u
Ifb vdda ifb 5u
If2a vdda if2a 10u
If2b vdda if2b 10u
Iin vdda yin dc 5u ac 1
Vload a al 0
Val al 0 0.7

xcore yin s1 a vdda 0 ifa if2a ifb if2b vq vq vq vq clamp nb ap_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 200 10k 100Meg
let h = i(Vload)
wrdata core.txt h
.endc
.end
