* core: phase of the drawn core's two sections in cascade, alone
* biases from the macro's own ptat_ref and pd_set, wired as aitpass_analog
* wires them (I_f 5.10 uA and VQ 0.42 V at tt); YIN fed I_f through an
* ideal copy, A into 0.7 V (the adder's FB); core_post.py finds where the
* phase has turned by 180 degrees
.include $ROOT/cells/ptat_ref.sp
.include $ROOT/cells/pd_set.sp
Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vclamp clamp 0 0
xpd  vdd vdda 0 pwr vq1 vq2 pb pd_set
xref vdda 0 pwr ifs if2a ifb if2b nb pb ptat_ref
Vif ifs ifa 0
Bin vdda yin I = i(Vif)
Iin vdda yin dc 0 ac 1
Vload a al 0
Val al 0 0.7

xcore yin s1 a vdda 0 ifa if2a ifb if2b vq1 vq2 vq1 vq2 clamp nb vu1 vu2 ap_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let if_ua = i(Vif) * 1e6
let vq_v = v(vq1)
echo "if_ua = $&if_ua"
echo "vq_v = $&vq_v"
ac dec 200 10k 100Meg
let h = i(Vload)
wrdata core.txt h
.endc
.end
