* stab: loop gain of every feedback loop of the macro, by double injection
* fixtures: schematic copies of the conveyors and lifts, fed the drawn
* core's node voltages
.include $ROOT/cells/ap_section.sp
.include $ROOT/cells/ddcc_plus.sp

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vclamp clamp 0 0
* CAL low for the first three groups, then high
Ecal cal 0 vdd 0 0

* the macro, wired as aitpass_analog; its loop broken between section 2 and
* the adder's FB (as in the ac bench), each servo between its integrating
* node VQA (adder) and conveyor A's Y1 (section)
Iin 0 src dc 0
Rs src 0 100k
Cs src 0 2p
Cc src iin 1n
Vout iout 0 0.6
xpd  vdd vdda 0 pwr vq1 vq2 pb pd_set
xref vdda 0 pwr ifa if2a ifb if2b nb pb ptat_ref
xadd iin fb yin iout qa1 qa2 vdda 0 nb pb cal clamp vu1 vu2 vq1 vq2 adder
xcore yin s1 a vdda 0 ifa if2a ifb if2b vq1 vq2 qa1s qa2s clamp nb vu1 vu2 ap_core
Vx_loop a fb 0 ac 0
Ix_loop 0 fb 0 ac 0
Vx_sv1r qa1 qa1s 0 ac 0
Ix_sv1r 0 qa1s 0 ac 0
Vx_sv2r qa2 qa2s 0 ac 0
Ix_sv2r 0 qa2s 0 ac 0

* the macro's nodes at their DC, for the fixtures (the macro carries
* injections of its own)
Xh_a vdda fa hold
Xh_nb nb fnb hold
Xh_pb pb fpb hold
Xh_ns xref.ns fns hold
Xh_q1 vq1 fq1 hold
Xh_q2 vq2 fq2 hold
Xh_qa1 qa1 fqa1 hold
Xh_qa2 qa2 fqa2 hold
Xh_c1 xcore.xs1_vc fc1 hold
Xh_c2 xcore.xs2_vc fc2 hold
Xh_u1 vu1 fu1 hold
Xh_u2 vu2 fu2 hold
Xh_f1 xcore.xs1_vf2 ff1 hold
Xh_f2 xcore.xs2_vf2 ff2 hold
Xh_s1 s1 fs1 hold
Xh_o2 a fo2 hold
Xh_r xpd.vr fr hold
Xh_cp xadd.xcore.vcp fvcp hold
Xh_fbk xadd.xcore.fbk ffbk hold
Xh_k3g xadd.xcore.k3g fk3g hold
Xh_sy xadd.xcore.sy fsy hold
Xh_ss xadd.xcore.ss fss hold
Xh_gb1 xcore.xs1_xdb_xcore_g fgb1 hold
Xh_cpb1 xcore.xs1_xdb_xcore_vcp fcpb1 hold
Xh_xa1 xcore.xs1_xa fxa1 hold
Xh_xa2 xcore.xs2_xa fxa2 hold
Xh_xb1 xcore.xs1_xb fxb1 hold
Xh_xb2 xcore.xs2_xb fxb2 hold

* conveyors, each with its X load; Y1 of A at VQA and 40 mV either side
* (the X current from about 0.3 to 3 times its rest)
Xd_a1r fqa1 fc1 fu1 x_a1r xf_a1r z_a1r fa 0 fnb ddcc_plus_core
Xld_a1r x_a1r g_a1r fa 0 fq1 ff1 xload
Vz_a1r z_a1r fc1 0
Vx_a1r g_a1r xf_a1r 0 ac 0
Ix_a1r 0 xf_a1r 0 ac 0
Vs_a1l y1_a1l fqa1 -0.04
Xd_a1l y1_a1l fc1 fu1 x_a1l xf_a1l z_a1l fa 0 fnb ddcc_plus_core
Xld_a1l x_a1l g_a1l fa 0 fq1 ff1 xload
Vz_a1l z_a1l fc1 0
Vx_a1l g_a1l xf_a1l 0 ac 0
Ix_a1l 0 xf_a1l 0 ac 0
Vs_a1h y1_a1h fqa1 0.04
Xd_a1h y1_a1h fc1 fu1 x_a1h xf_a1h z_a1h fa 0 fnb ddcc_plus_core
Xld_a1h x_a1h g_a1h fa 0 fq1 ff1 xload
Vz_a1h z_a1h fc1 0
Vx_a1h g_a1h xf_a1h 0 ac 0
Ix_a1h 0 xf_a1h 0 ac 0
Xd_b1r fc1 fq1 ff1 x_b1r xf_b1r z_b1r fa 0 fnb ddcc_plus_core
Xld_b1r x_b1r g_b1r fa 0 fq1 ff1 xload2
Vz_b1r z_b1r fs1 0
Vx_b1r g_b1r xf_b1r 0 ac 0
Ix_b1r 0 xf_b1r 0 ac 0
Vs_b1l y1_b1l fc1 -0.04
Xd_b1l y1_b1l fq1 ff1 x_b1l xf_b1l z_b1l fa 0 fnb ddcc_plus_core
Xld_b1l x_b1l g_b1l fa 0 fq1 ff1 xload2
Vz_b1l z_b1l fs1 0
Vx_b1l g_b1l xf_b1l 0 ac 0
Ix_b1l 0 xf_b1l 0 ac 0
Vs_b1h y1_b1h fc1 0.04
Xd_b1h y1_b1h fq1 ff1 x_b1h xf_b1h z_b1h fa 0 fnb ddcc_plus_core
Xld_b1h x_b1h g_b1h fa 0 fq1 ff1 xload2
Vz_b1h z_b1h fs1 0
Vx_b1h g_b1h xf_b1h 0 ac 0
Ix_b1h 0 xf_b1h 0 ac 0
Xd_a2r fqa2 fc2 fu2 x_a2r xf_a2r z_a2r fa 0 fnb ddcc_plus_core
Xld_a2r x_a2r g_a2r fa 0 fq2 ff2 xload
Vz_a2r z_a2r fc2 0
Vx_a2r g_a2r xf_a2r 0 ac 0
Ix_a2r 0 xf_a2r 0 ac 0
Vs_a2l y1_a2l fqa2 -0.04
Xd_a2l y1_a2l fc2 fu2 x_a2l xf_a2l z_a2l fa 0 fnb ddcc_plus_core
Xld_a2l x_a2l g_a2l fa 0 fq2 ff2 xload
Vz_a2l z_a2l fc2 0
Vx_a2l g_a2l xf_a2l 0 ac 0
Ix_a2l 0 xf_a2l 0 ac 0
Vs_a2h y1_a2h fqa2 0.04
Xd_a2h y1_a2h fc2 fu2 x_a2h xf_a2h z_a2h fa 0 fnb ddcc_plus_core
Xld_a2h x_a2h g_a2h fa 0 fq2 ff2 xload
Vz_a2h z_a2h fc2 0
Vx_a2h g_a2h xf_a2h 0 ac 0
Ix_a2h 0 xf_a2h 0 ac 0
Xd_b2r fc2 fq2 ff2 x_b2r xf_b2r z_b2r fa 0 fnb ddcc_plus_core
Xld_b2r x_b2r g_b2r fa 0 fq2 ff2 xload2
Vz_b2r z_b2r fo2 0
Vx_b2r g_b2r xf_b2r 0 ac 0
Ix_b2r 0 xf_b2r 0 ac 0
Vs_b2l y1_b2l fc2 -0.04
Xd_b2l y1_b2l fq2 ff2 x_b2l xf_b2l z_b2l fa 0 fnb ddcc_plus_core
Xld_b2l x_b2l g_b2l fa 0 fq2 ff2 xload2
Vz_b2l z_b2l fo2 0
Vx_b2l g_b2l xf_b2l 0 ac 0
Ix_b2l 0 xf_b2l 0 ac 0
Vs_b2h y1_b2h fc2 0.04
Xd_b2h y1_b2h fq2 ff2 x_b2h xf_b2h z_b2h fa 0 fnb ddcc_plus_core
Xld_b2h x_b2h g_b2h fa 0 fq2 ff2 xload2
Vz_b2h z_b2h fo2 0
Vx_b2h g_b2h xf_b2h 0 ac 0
Ix_b2h 0 xf_b2h 0 ac 0

* the compressors' lift, broken between the cascode's drain (IN, with the
* current sources into it) and the follower's gate with XCc
Xcl1 d_cl1 g_cl1 u_cl1 fa fq1 ff1 clift
Vx_cl1 d_cl1 g_cl1 0 ac 0
Ix_cl1 0 g_cl1 0 ac 0
* IN of section 1: the adder's YOUT (K2 array, K3 copies, trim, cascodes)
XK2_cl1 kd_cl1 ffbk fa fa sg13_lv_pmos w=0.15u l=1.5u m=19
XCK_cl1 d_cl1 fvcp kd_cl1 fa sg13_lv_pmos w=2u l=0.5u
XK3_cl1 k3_cl1 fk3g fa fa sg13_lv_pmos w=0.3u l=4u m=2
XC3_cl1 d_cl1 fvcp k3_cl1 fa sg13_lv_pmos w=0.5u l=0.5u
XYT_cl1 d_cl1 fpb fa fa sg13_lv_pmos w=2.3u l=8u
* VU1: u copy, conveyor A's Y3, the servo's y sense
XMu_cl1 mu_cl1 u_cl1 0 0 sg13_lv_nmos w=40u l=1u
XKu_cl1 fs1 fq1 mu_cl1 0 sg13_lv_nmos w=40u l=0.5u
Xda_cl1 fqa1 fc1 u_cl1 xa_cl1 xg_cl1 fc1 fa 0 fnb ddcc_plus_core
Xla_cl1 xa_cl1 xg_cl1 fa 0 fq1 ff1 xload
XSY_cl1 sy_cl1 u_cl1 0 0 sg13_lv_nmos w=40u l=1u
XSYC_cl1 fsy fq1 sy_cl1 0 sg13_lv_nmos w=40u l=0.5u
Xcl2 d_cl2 g_cl2 u_cl2 fa fq2 ff2 clift
Vx_cl2 d_cl2 g_cl2 0 ac 0
Ix_cl2 0 g_cl2 0 ac 0
* IN of section 2: section 1's OUT (conveyor B's Z, u copy)
XMZ_cl2 dz_cl2 fgb1 fa fa sg13_lv_pmos w=10u l=0.5u
XMZC_cl2 d_cl2 fcpb1 dz_cl2 fa sg13_lv_pmos w=10u l=0.5u
XMu1_cl2 mu1_cl2 fu1 0 0 sg13_lv_nmos w=40u l=1u
XKu1_cl2 d_cl2 fq1 mu1_cl2 0 sg13_lv_nmos w=40u l=0.5u
* VU2: u copy, conveyor A's Y3, the servo's s1 sense
XMu_cl2 mu_cl2 u_cl2 0 0 sg13_lv_nmos w=40u l=1u
XKu_cl2 fo2 fq2 mu_cl2 0 sg13_lv_nmos w=40u l=0.5u
Xda_cl2 fqa2 fc2 u_cl2 xa_cl2 xg_cl2 fc2 fa 0 fnb ddcc_plus_core
Xla_cl2 xa_cl2 xg_cl2 fa 0 fq2 ff2 xload
XSS_cl2 ss_cl2 u_cl2 0 0 sg13_lv_nmos w=40u l=1u
XSSC_cl2 fss fq2 ss_cl2 0 sg13_lv_nmos w=40u l=0.5u

* the VF2 lift, broken between the cascodes' drain (IF2, with the
* reference's two units into it) and the follower's gate
Xfl1 d_fl1 g_fl1 v_fl1 fa fq1 flift
Vx_fl1 d_fl1 g_fl1 0 ac 0
Ix_fl1 0 g_fl1 0 ac 0
XO_fl1 d_fl1 fpb fa fa sg13_lv_pmos w=11.7u l=7.5u m=2
* VF2: the other followers' sinks, conveyor B's Y3 with its X load
XSc_fl1 fu1 v_fl1 0 0 sg13_lv_nmos w=40u l=1u
XSx_fl1 fxa1 v_fl1 0 0 sg13_lv_nmos w=40u l=1u
Xdb_fl1 fc1 fq1 v_fl1 xb_fl1 xg_fl1 fs1 fa 0 fnb ddcc_plus_core
Xlb_fl1 xb_fl1 xg_fl1 fa 0 fq1 v_fl1 xload2
Xfl2 d_fl2 g_fl2 v_fl2 fa fq2 flift
Vx_fl2 d_fl2 g_fl2 0 ac 0
Ix_fl2 0 g_fl2 0 ac 0
XO_fl2 d_fl2 fpb fa fa sg13_lv_pmos w=11.7u l=7.5u m=2
XSc_fl2 fu2 v_fl2 0 0 sg13_lv_nmos w=40u l=1u
XSx_fl2 fxa2 v_fl2 0 0 sg13_lv_nmos w=40u l=1u
Xdb_fl2 fc2 fq2 v_fl2 xb_fl2 xg_fl2 fo2 fa 0 fnb ddcc_plus_core
Xlb_fl2 xb_fl2 xg_fl2 fa 0 fq2 v_fl2 xload2

* the adder's regulated input (a = I_f into FB, YOUT into a compressor unit)
Iin_ad 0 srca dc 0
Rs_ad srca 0 100k
Cs_ad srca 0 2p
Cc_ad srca iina 1n
Bfb_ad fa fba I = -v(fns) * i(Vrr)
Xu_ad yad yad 0 0 sg13_lv_nmos w=40u l=1u
Vo_ad ioa 0 0.6
Xad iina fba yad ioa qa1_ad qa2_ad fa 0 fnb fpb 0 fa fu1 fu2 fq1 fq2 x_ad xg_ad adder_core
Vx_ad x_ad xg_ad 0 ac 0
Ix_ad 0 xg_ad 0 ac 0

* the VQ buffers: unloaded (the conveyors' gates, about 0.1 pF) and clamping
Xbu inpu innu outu fa 0 fpb pd_set_buf
Cbu outu 0 0.1p
Vx_bu outu innu 0 ac 0
Ix_bu 0 innu 0 ac 0
Vi_bu inpu fr 0
Xbc inpc innc outc fa 0 fpb pd_set_buf
Xsw_bc vcc fcl outc 0 sg13_lv_nmos w=2u l=0.13u
Xc_bc vcc 0 cap_cmim w=107.5u l=107.5u
Efcl fcl 0 vdd 0 1
Vx_bc outc innc 0 ac 0
Ix_bc 0 innc 0 ac 0
Vi_bc inpc fr 0

* instrument: a copy of the reference's resistor (rppd w=1u l=48u) at 1 V
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u

* DC of IN, AC of nothing: a follower through a 1e9 H, 1e9 F low-pass
.subckt hold IN OUT
E1 M 0 IN 0 1
L1 M N 1e9
C1 N 0 1e9
E2 OUT 0 N 0 1
.ends hold

* a conveyor's X load as in the section: cascode on VQ, units, the
* follower to their gates and its drain-to-gate cap
.subckt xload T G VDDA VSS VQ VB
XK1 T VQ D VSS sg13_lv_nmos w=40u l=0.5u
XM1 D G VSS VSS sg13_lv_nmos w=40u l=1u
XF VDDA T G VSS VB ap_lift
XC T G cap_cmim w=40u l=40u
.ends xload
.subckt xload2 T G VDDA VSS VQ VB
XK1 T VQ D VSS sg13_lv_nmos w=40u l=0.5u
XM1 D G VSS VSS sg13_lv_nmos w=40u l=1u
XK2 T VQ D VSS sg13_lv_nmos w=40u l=0.5u
XM2 D G VSS VSS sg13_lv_nmos w=40u l=1u
XF VDDA T G VSS VB ap_lift
XC T G cap_cmim w=30u l=30u
.ends xload2

* the compressor as in ap_section, the cascode's drain D apart from the
* follower's gate G
.subckt clift D G VU VDDA VQ VF2
XMc DC VU 0 0 sg13_lv_nmos w=40u l=1u
XKc D VQ DC 0 sg13_lv_nmos w=40u l=0.5u
XFc VDDA G VU 0 VF2 ap_lift
XCc G VU cap_cmim w=30u l=30u
.ends clift

* the VF2 diode as in ap_section, D apart from G likewise
.subckt flift D G VF2 VDDA VQ
XMf1 DF VF2 0 0 sg13_lv_nmos w=40u l=1u
XMf2 DF VF2 0 0 sg13_lv_nmos w=40u l=1u
XKf1 D VQ DF 0 sg13_lv_nmos w=40u l=0.5u
XKf2 D VQ DF 0 sg13_lv_nmos w=40u l=0.5u
XFf VDDA G VF2 0 VF2 ap_lift
.ends flift
.control
set num_threads=1
* KLU in RUN: with the default solver the operating point failed at ss_hot
* (source stepping, then a transient); in CAL KLU failed at tt, the default
* solver converges
option klu
set wr_singlescale
set wr_vecnames
op
let if_ua = -v(xref.ns) * i(Vrr) * 1e6
echo "if_ua = $&if_ua" > stab_meta.txt
* the nodes copied to the fixtures: one that reads 0 V was not found
let tap = v(fa)
echo "tap_fa = $&tap" >> stab_meta.txt
let tap = v(fnb)
echo "tap_fnb = $&tap" >> stab_meta.txt
let tap = v(fpb)
echo "tap_fpb = $&tap" >> stab_meta.txt
let tap = v(fns)
echo "tap_fns = $&tap" >> stab_meta.txt
let tap = v(fq1)
echo "tap_fq1 = $&tap" >> stab_meta.txt
let tap = v(fq2)
echo "tap_fq2 = $&tap" >> stab_meta.txt
let tap = v(fqa1)
echo "tap_fqa1 = $&tap" >> stab_meta.txt
let tap = v(fqa2)
echo "tap_fqa2 = $&tap" >> stab_meta.txt
let tap = v(fc1)
echo "tap_fc1 = $&tap" >> stab_meta.txt
let tap = v(fc2)
echo "tap_fc2 = $&tap" >> stab_meta.txt
let tap = v(fu1)
echo "tap_fu1 = $&tap" >> stab_meta.txt
let tap = v(fu2)
echo "tap_fu2 = $&tap" >> stab_meta.txt
let tap = v(ff1)
echo "tap_ff1 = $&tap" >> stab_meta.txt
let tap = v(ff2)
echo "tap_ff2 = $&tap" >> stab_meta.txt
let tap = v(fs1)
echo "tap_fs1 = $&tap" >> stab_meta.txt
let tap = v(fo2)
echo "tap_fo2 = $&tap" >> stab_meta.txt
let tap = v(fr)
echo "tap_fr = $&tap" >> stab_meta.txt
let tap = v(fvcp)
echo "tap_fvcp = $&tap" >> stab_meta.txt
let tap = v(ffbk)
echo "tap_ffbk = $&tap" >> stab_meta.txt
let tap = v(fk3g)
echo "tap_fk3g = $&tap" >> stab_meta.txt
let tap = v(fsy)
echo "tap_fsy = $&tap" >> stab_meta.txt
let tap = v(fss)
echo "tap_fss = $&tap" >> stab_meta.txt
let tap = v(fgb1)
echo "tap_fgb1 = $&tap" >> stab_meta.txt
let tap = v(fcpb1)
echo "tap_fcpb1 = $&tap" >> stab_meta.txt
let tap = v(fxa1)
echo "tap_fxa1 = $&tap" >> stab_meta.txt
let tap = v(fxa2)
echo "tap_fxa2 = $&tap" >> stab_meta.txt
let tap = v(fxb1)
echo "tap_fxb1 = $&tap" >> stab_meta.txt
let tap = v(fxb2)
echo "tap_fxb2 = $&tap" >> stab_meta.txt
* group a: a1r a1l a1h b1r b1l b1h a2r a2l a2h b2r b2l b2h ad bu bc cl1 cl2 fl1 fl2 loop
save v(g_a1r) v(xf_a1r) v(g_a1l) v(xf_a1l) v(g_a1h) v(xf_a1h) v(g_b1r) v(xf_b1r) v(g_b1l) v(xf_b1l) v(g_b1h) v(xf_b1h) v(g_a2r) v(xf_a2r) v(g_a2l) v(xf_a2l) v(g_a2h) v(xf_a2h) v(g_b2r) v(xf_b2r) v(g_b2l) v(xf_b2l) v(g_b2h) v(xf_b2h) v(x_ad) v(xg_ad) v(outu) v(innu) v(outc) v(innc) v(d_cl1) v(g_cl1) v(d_cl2) v(g_cl2) v(d_fl1) v(g_fl1) v(d_fl2) v(g_fl2) v(a) v(fb)
alter @Vx_a1r[acmag]=1
alter @Vx_a1l[acmag]=1
alter @Vx_a1h[acmag]=1
alter @Vx_b1r[acmag]=1
alter @Vx_b1l[acmag]=1
alter @Vx_b1h[acmag]=1
alter @Vx_a2r[acmag]=1
alter @Vx_a2l[acmag]=1
alter @Vx_a2h[acmag]=1
alter @Vx_b2r[acmag]=1
alter @Vx_b2l[acmag]=1
alter @Vx_b2h[acmag]=1
alter @Vx_ad[acmag]=1
alter @Vx_bu[acmag]=1
alter @Vx_bc[acmag]=1
alter @Vx_cl1[acmag]=1
alter @Vx_cl2[acmag]=1
alter @Vx_fl1[acmag]=1
alter @Vx_fl2[acmag]=1
alter @Vx_loop[acmag]=1
ac dec 20 10 1G
let va_a1r = v(g_a1r)
let vb_a1r = v(xf_a1r)
let va_a1l = v(g_a1l)
let vb_a1l = v(xf_a1l)
let va_a1h = v(g_a1h)
let vb_a1h = v(xf_a1h)
let va_b1r = v(g_b1r)
let vb_b1r = v(xf_b1r)
let va_b1l = v(g_b1l)
let vb_b1l = v(xf_b1l)
let va_b1h = v(g_b1h)
let vb_b1h = v(xf_b1h)
let va_a2r = v(g_a2r)
let vb_a2r = v(xf_a2r)
let va_a2l = v(g_a2l)
let vb_a2l = v(xf_a2l)
let va_a2h = v(g_a2h)
let vb_a2h = v(xf_a2h)
let va_b2r = v(g_b2r)
let vb_b2r = v(xf_b2r)
let va_b2l = v(g_b2l)
let vb_b2l = v(xf_b2l)
let va_b2h = v(g_b2h)
let vb_b2h = v(xf_b2h)
let va_ad = v(x_ad)
let vb_ad = v(xg_ad)
let va_bu = v(outu)
let vb_bu = v(innu)
let va_bc = v(outc)
let vb_bc = v(innc)
let va_cl1 = v(d_cl1)
let vb_cl1 = v(g_cl1)
let va_cl2 = v(d_cl2)
let vb_cl2 = v(g_cl2)
let va_fl1 = v(d_fl1)
let vb_fl1 = v(g_fl1)
let va_fl2 = v(d_fl2)
let vb_fl2 = v(g_fl2)
let va_loop = v(a)
let vb_loop = v(fb)
wrdata stab_v_a.txt va_a1r vb_a1r va_a1l vb_a1l va_a1h vb_a1h va_b1r vb_b1r va_b1l vb_b1l va_b1h vb_b1h va_a2r vb_a2r va_a2l vb_a2l va_a2h vb_a2h va_b2r vb_b2r va_b2l vb_b2l va_b2h vb_b2h va_ad vb_ad va_bu vb_bu va_bc vb_bc va_cl1 vb_cl1 va_cl2 vb_cl2 va_fl1 vb_fl1 va_fl2 vb_fl2 va_loop vb_loop
alter @Vx_a1r[acmag]=0
alter @Vx_a1l[acmag]=0
alter @Vx_a1h[acmag]=0
alter @Vx_b1r[acmag]=0
alter @Vx_b1l[acmag]=0
alter @Vx_b1h[acmag]=0
alter @Vx_a2r[acmag]=0
alter @Vx_a2l[acmag]=0
alter @Vx_a2h[acmag]=0
alter @Vx_b2r[acmag]=0
alter @Vx_b2l[acmag]=0
alter @Vx_b2h[acmag]=0
alter @Vx_ad[acmag]=0
alter @Vx_bu[acmag]=0
alter @Vx_bc[acmag]=0
alter @Vx_cl1[acmag]=0
alter @Vx_cl2[acmag]=0
alter @Vx_fl1[acmag]=0
alter @Vx_fl2[acmag]=0
alter @Vx_loop[acmag]=0
alter @Ix_a1r[acmag]=1
alter @Ix_a1l[acmag]=1
alter @Ix_a1h[acmag]=1
alter @Ix_b1r[acmag]=1
alter @Ix_b1l[acmag]=1
alter @Ix_b1h[acmag]=1
alter @Ix_a2r[acmag]=1
alter @Ix_a2l[acmag]=1
alter @Ix_a2h[acmag]=1
alter @Ix_b2r[acmag]=1
alter @Ix_b2l[acmag]=1
alter @Ix_b2h[acmag]=1
alter @Ix_ad[acmag]=1
alter @Ix_bu[acmag]=1
alter @Ix_bc[acmag]=1
alter @Ix_cl1[acmag]=1
alter @Ix_cl2[acmag]=1
alter @Ix_fl1[acmag]=1
alter @Ix_fl2[acmag]=1
alter @Ix_loop[acmag]=1
save vx_a1r#branch vx_a1l#branch vx_a1h#branch vx_b1r#branch vx_b1l#branch vx_b1h#branch vx_a2r#branch vx_a2l#branch vx_a2h#branch vx_b2r#branch vx_b2l#branch vx_b2h#branch vx_ad#branch vx_bu#branch vx_bc#branch vx_cl1#branch vx_cl2#branch vx_fl1#branch vx_fl2#branch vx_loop#branch
ac dec 20 10 1G
let iy_a1r = i(Vx_a1r)
let iy_a1l = i(Vx_a1l)
let iy_a1h = i(Vx_a1h)
let iy_b1r = i(Vx_b1r)
let iy_b1l = i(Vx_b1l)
let iy_b1h = i(Vx_b1h)
let iy_a2r = i(Vx_a2r)
let iy_a2l = i(Vx_a2l)
let iy_a2h = i(Vx_a2h)
let iy_b2r = i(Vx_b2r)
let iy_b2l = i(Vx_b2l)
let iy_b2h = i(Vx_b2h)
let iy_ad = i(Vx_ad)
let iy_bu = i(Vx_bu)
let iy_bc = i(Vx_bc)
let iy_cl1 = i(Vx_cl1)
let iy_cl2 = i(Vx_cl2)
let iy_fl1 = i(Vx_fl1)
let iy_fl2 = i(Vx_fl2)
let iy_loop = i(Vx_loop)
wrdata stab_i_a.txt iy_a1r iy_a1l iy_a1h iy_b1r iy_b1l iy_b1h iy_a2r iy_a2l iy_a2h iy_b2r iy_b2l iy_b2h iy_ad iy_bu iy_bc iy_cl1 iy_cl2 iy_fl1 iy_fl2 iy_loop
alter @Ix_a1r[acmag]=0
alter @Ix_a1l[acmag]=0
alter @Ix_a1h[acmag]=0
alter @Ix_b1r[acmag]=0
alter @Ix_b1l[acmag]=0
alter @Ix_b1h[acmag]=0
alter @Ix_a2r[acmag]=0
alter @Ix_a2l[acmag]=0
alter @Ix_a2h[acmag]=0
alter @Ix_b2r[acmag]=0
alter @Ix_b2l[acmag]=0
alter @Ix_b2h[acmag]=0
alter @Ix_ad[acmag]=0
alter @Ix_bu[acmag]=0
alter @Ix_bc[acmag]=0
alter @Ix_cl1[acmag]=0
alter @Ix_cl2[acmag]=0
alter @Ix_fl1[acmag]=0
alter @Ix_fl2[acmag]=0
alter @Ix_loop[acmag]=0
* group b: sv1r
save v(qa1) v(qa1s)
alter @Vx_sv1r[acmag]=1
ac dec 10 10 100Meg
let va_sv1r = v(qa1)
let vb_sv1r = v(qa1s)
wrdata stab_v_b.txt va_sv1r vb_sv1r
alter @Vx_sv1r[acmag]=0
alter @Ix_sv1r[acmag]=1
save vx_sv1r#branch
ac dec 10 10 100Meg
let iy_sv1r = i(Vx_sv1r)
wrdata stab_i_b.txt iy_sv1r
alter @Ix_sv1r[acmag]=0
* group c: sv2r
save v(qa2) v(qa2s)
alter @Vx_sv2r[acmag]=1
ac dec 10 10 100Meg
let va_sv2r = v(qa2)
let vb_sv2r = v(qa2s)
wrdata stab_v_c.txt va_sv2r vb_sv2r
alter @Vx_sv2r[acmag]=0
alter @Ix_sv2r[acmag]=1
save vx_sv2r#branch
ac dec 10 10 100Meg
let iy_sv2r = i(Vx_sv2r)
wrdata stab_i_c.txt iy_sv2r
alter @Ix_sv2r[acmag]=0
* CAL: the loop opened in the adder, the servos at full speed
alter @Ecal[gain]=1
option sparse
* group d: sv1c
save v(qa1) v(qa1s)
alter @Vx_sv1r[acmag]=1
ac dec 10 10 100Meg
let va_sv1c = v(qa1)
let vb_sv1c = v(qa1s)
wrdata stab_v_d.txt va_sv1c vb_sv1c
alter @Vx_sv1r[acmag]=0
alter @Ix_sv1r[acmag]=1
save vx_sv1r#branch
ac dec 10 10 100Meg
let iy_sv1c = i(Vx_sv1r)
wrdata stab_i_d.txt iy_sv1c
alter @Ix_sv1r[acmag]=0
* group e: sv2c
save v(qa2) v(qa2s)
alter @Vx_sv2r[acmag]=1
ac dec 10 10 100Meg
let va_sv2c = v(qa2)
let vb_sv2c = v(qa2s)
wrdata stab_v_e.txt va_sv2c vb_sv2c
alter @Vx_sv2r[acmag]=0
alter @Ix_sv2r[acmag]=1
save vx_sv2r#branch
ac dec 10 10 100Meg
let iy_sv2c = i(Vx_sv2r)
wrdata stab_i_e.txt iy_sv2c
alter @Ix_sv2r[acmag]=0
.endc
.end
