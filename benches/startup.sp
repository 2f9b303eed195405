* startup: the bias reference from a supply ramp and from PWR_ON, to 90% of target
* reference and power-down set alone, PWR_ON through a kit buffer (the
* sequencer's part is wake's); cases: ramp over 10 us, 12 us and 2 us
* power-downs, a 0.5 us pulse in the wait; target from a copy forced alive (R8)
.include $ROOT/cells/ptat_ref.sp
.include $ROOT/cells/pd_set.sp

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vpw pws 0 dc {vdd} pwl(0 0 10u {vdd} 20u {vdd} 20.002u 0 32u 0 32.002u {vdd}
+ 42u {vdd} 42.002u 0 44u 0 44.002u {vdd} 52u {vdd} 52.002u 0 54u 0 54.002u {vdd}
+ 56u {vdd} 56.002u 0 56.5u 0 56.502u {vdd})
xbuf pwr pws vdd 0 sg13g2_buf_1
xpd  vdd vdda 0 pwr vq1 vq2 pb pd_set
xref vdda 0 pwr ifa if2a ifb if2b nb pb ptat_ref
* the sections' bias inputs: I_f and 2 I_f into cascoded nMOS diodes
xla  ifa ifa 0 0 sg13_lv_nmos w=20u l=8u
xlb  ifb ifb 0 0 sg13_lv_nmos w=20u l=8u
xl2a if2a if2a 0 0 sg13_lv_nmos w=40u l=1u
xl2b if2b if2b 0 0 sg13_lv_nmos w=40u l=1u
* the rest of the macro on VDDA: 250 uA at VDD
rrest vdda 0 4.8k
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u

* the target copy, held running
Vdd2 vdd2 0 {vdd}
xpd2  vdd2 vdda2 0 vdd2 vq12 vq22 pb2 pd_set
xref2 vdda2 0 vdd2 ifa2 if2a2 ifb2 if2b2 nb2 pb2 ptat_ref
xla2  ifa2 ifa2 0 0 sg13_lv_nmos w=20u l=8u
xlb2  ifb2 ifb2 0 0 sg13_lv_nmos w=20u l=8u
xl2a2 if2a2 if2a2 0 0 sg13_lv_nmos w=40u l=1u
xl2b2 if2b2 if2b2 0 0 sg13_lv_nmos w=40u l=1u
rrest2 vdda2 0 4.8k
.nodeset v(pb2)=0.56 v(nb2)=0.48

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let target_ua = -v(xref2.ns) * i(Vrr) * 1e6
echo "target_ua = $&target_ua" > startup_meta.txt
save v(xref.ns) i(Vrr) v(pwr) v(vdd)
tran 20n 66u 0 20n
let if_ua = -v(xref.ns) * i(Vrr) * 1e6
let en_v = v(pwr)
let vdd_v = v(vdd)
wrdata startup.txt if_ua en_v vdd_v
.endc
.end
