* ac: closed-loop response and the broken loop at f0
* Vx breaks the loop between section 2 (fba, high impedance) and the adder's
* FB (fbb) for double injection; ac_post.py extracts f0, Q, gain and loop.

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vclamp clamp 0 0
Vcal cal 0 0

* source: Norton 100k || 2p, AC-coupled into IIN
Iin 0 src dc 0 ac 1
Rs src 0 100k
Cs src 0 2p
Cc src iin 1n
* load: IOUT into 0.6 V, current sensed by Vm
Vm iout iouts 0
Vout iouts 0 0.6

* the macro's blocks, wired as aitpass_analog, with the loop break
xpd  vdd vdda 0 pwr vq1 vq2 pb pd_set
xref vdda 0 pwr ifa if2a ifb if2b nb pb ptat_ref
xadd iin fbb yin iout vqa1 vqa2 vdda 0 nb pb cal clamp vu1 vu2 vq1 vq2 adder
xcore yin s1 fba vdda 0 ifa if2a ifb if2b vq1 vq2 vqa1 vqa2 clamp nb vu1 vu2 ap_core
Vx fba fbb 0 ac 0
Ix 0 fbb 0 ac 0

* instrument: a copy of the reference's resistor (rppd w=1u l=48u) at 1 V
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* R8: the reference current at the operating point: the voltage across the
* reference's rppd (xref.XR1, from NS to VSS) over that resistor's value at
* this corner, read from a bench copy of the same rppd with 1 V across it.
let if_ua = -v(xref.ns) * i(Vrr) * 1e6
echo "if_ua = $&if_ua" > if.txt
ac dec 100 100k 10Meg
let h = i(Vm)
wrdata cl.txt h
alter @Iin[acmag]=0
alter @Vx[acmag]=1
ac dec 100 100k 10Meg
let va = v(fba)
let vb = v(fbb)
wrdata lv.txt va vb
alter @Vx[acmag]=0
alter @Ix[acmag]=1
ac dec 100 100k 10Meg
let iy = i(Vx)
wrdata li.txt iy
.endc
.end
