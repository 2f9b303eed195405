* core: phase of the two sections in cascade, on the drawn core alone
*
* Biases are ideal at the corner's design values: I_f into IFA and IFB, 2 I_f
* into IF2A and IF2B, VQ and VQA at 0.31 V, NB from a diode-connected NB unit
* fed I_f, CLAMP low. I_f is ptat_ref's design equation V_T ln K / R at the
* corner, 5 uA at tt: 5 uA (T/300.15 K) (R_tt/R), R read from a copy of the
* reference's rppd at 1 V (12.402 kOhm at tt). AC current into YIN on the
* compressor's rest current I_f; A drives 0.7 V (the adder's FB), current
* sensed by Vload. benches/core_post.py finds where the phase has turned by
* 180 degrees.
Vdd vdda 0 {vdd}
Vclamp clamp 0 0
Vq vq 0 0.31
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u
Bif vdda ifs I = 5u * (temper + 273.15) / 300.15 * 12.402k * (-i(Vrr))
Vif ifs ifa 0
Bnb vdda nb I = i(Vif)
Xnb nb nb 0 0 sg13_lv_nmos w=1u l=2u
Bfb vdda ifb I = i(Vif)
Bf2a vdda if2a I = 2 * i(Vif)
Bf2b vdda if2b I = 2 * i(Vif)
Bin vdda yin I = i(Vif)
Iin vdda yin dc 0 ac 1
Vload a al 0
Val al 0 0.7

xcore yin s1 a vdda 0 ifa if2a ifb if2b vq vq vq vq clamp nb ap_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let if_ua = i(Vif) * 1e6
echo "if_ua = $&if_ua"
ac dec 200 10k 100Meg
let h = i(Vload)
wrdata core.txt h
.endc
.end
