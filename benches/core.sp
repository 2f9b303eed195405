* core: phase of the drawn core's two sections in cascade, alone
* ideal biases at the corner: I_f = 5 uA (T/300.15 K)(R_tt/R), ptat_ref's
* equation, R from a copy of its rppd (12.402 kOhm at tt); A into 0.7 V (the
* adder's FB); core_post.py finds where the phase has turned by 180 degrees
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
