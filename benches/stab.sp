* stab: phase margin of every feedback amplifier in the macro
* each amplifier is copied into a fixture fed the running macro's node
* voltages through ideal followers, its loop broken at one point for double
* injection (Vx_*, then Ix_*); stab_post.py prints the least margin
.include $ROOT/cells/ap_section.sp
.include $ROOT/cells/aitpass_analog.sp

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vclamp clamp 0 0
Iin 0 src dc 0
Rs src 0 100k
Cs src 0 2p
Cc src iin 1n
Vout iout 0 0.6
Vcal cal 0 0
xdut vdd 0 iin iout pwr clamp cal aitpass_analog

* the macro's nodes, copied for the fixtures
Efa fa 0 xdut.vdda 0 1
Efnb fnb 0 xdut.nb 0 1
Efpb fpb 0 xdut.pb 0 1

Efq1 fq1 0 xdut.vq1 0 1
Efq2 fq2 0 xdut.vq2 0 1
Efc1 fc1 0 xdut.xs1.vc 0 1
Efc2 fc2 0 xdut.xs2.vc 0 1
Efu1 fu1 0 xdut.xs1.vu 0 1
Efu2 fu2 0 xdut.xs2.vu 0 1
Eff1 ff1 0 xdut.xs1.vf2 0 1
Eff2 ff2 0 xdut.xs2.vf2 0 1
Efo2 fo2 0 xdut.a 0 1
Efr fr 0 xdut.xpd.vr 0 1

* conveyors: (name, Y1, Y2, Y3, Z node, X load units)
Xd_a1r fq1 fc1 fu1 x_a1r xf_a1r z_a1r fa 0 fnb ddcc_plus_core
Xld_a1r x_a1r g_a1r fa 0 fq1 ff1 xload
Vz_a1r z_a1r fc1 0
Vx_a1r g_a1r xf_a1r 0 ac 0
Ix_a1r 0 xf_a1r 0 ac 0
Vs_a1l y1_a1l fq1 -0.04
Xd_a1l y1_a1l fc1 fu1 x_a1l xf_a1l z_a1l fa 0 fnb ddcc_plus_core
Xld_a1l x_a1l g_a1l fa 0 fq1 ff1 xload
Vz_a1l z_a1l fc1 0
Vx_a1l g_a1l xf_a1l 0 ac 0
Ix_a1l 0 xf_a1l 0 ac 0
Vs_a1h y1_a1h fq1 0.04
Xd_a1h y1_a1h fc1 fu1 x_a1h xf_a1h z_a1h fa 0 fnb ddcc_plus_core
Xld_a1h x_a1h g_a1h fa 0 fq1 ff1 xload
Vz_a1h z_a1h fc1 0
Vx_a1h g_a1h xf_a1h 0 ac 0
Ix_a1h 0 xf_a1h 0 ac 0
Xd_b1r fc1 fq1 ff1 x_b1r xf_b1r z_b1r fa 0 fnb ddcc_plus_core
Xld_b1r x_b1r g_b1r fa 0 fq1 ff1 xload2
Vz_b1r z_b1r fu2 0
Vx_b1r g_b1r xf_b1r 0 ac 0
Ix_b1r 0 xf_b1r 0 ac 0
Vs_b1l y1_b1l fc1 -0.04
Xd_b1l y1_b1l fq1 ff1 x_b1l xf_b1l z_b1l fa 0 fnb ddcc_plus_core
Xld_b1l x_b1l g_b1l fa 0 fq1 ff1 xload2
Vz_b1l z_b1l fu2 0
Vx_b1l g_b1l xf_b1l 0 ac 0
Ix_b1l 0 xf_b1l 0 ac 0
Vs_b1h y1_b1h fc1 0.04
Xd_b1h y1_b1h fq1 ff1 x_b1h xf_b1h z_b1h fa 0 fnb ddcc_plus_core
Xld_b1h x_b1h g_b1h fa 0 fq1 ff1 xload2
Vz_b1h z_b1h fu2 0
Vx_b1h g_b1h xf_b1h 0 ac 0
Ix_b1h 0 xf_b1h 0 ac 0
Xd_a2r fq2 fc2 fu2 x_a2r xf_a2r z_a2r fa 0 fnb ddcc_plus_core
Xld_a2r x_a2r g_a2r fa 0 fq2 ff2 xload
Vz_a2r z_a2r fc2 0
Vx_a2r g_a2r xf_a2r 0 ac 0
Ix_a2r 0 xf_a2r 0 ac 0
Vs_a2l y1_a2l fq2 -0.04
Xd_a2l y1_a2l fc2 fu2 x_a2l xf_a2l z_a2l fa 0 fnb ddcc_plus_core
Xld_a2l x_a2l g_a2l fa 0 fq2 ff2 xload
Vz_a2l z_a2l fc2 0
Vx_a2l g_a2l xf_a2l 0 ac 0
Ix_a2l 0 xf_a2l 0 ac 0
Vs_a2h y1_a2h fq2 0.04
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

* the adder's regulated input (a = I_f into FB, YOUT into a compressor unit)
Iin_ad 0 srca dc 0
Rs_ad srca 0 100k
Cs_ad srca 0 2p
Cc_ad srca iina 1n
Bfb_ad fa fba I = -v(xdut.xref.ns) * i(Vrr)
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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let if_ua = -v(xdut.xref.ns) * i(Vrr) * 1e6
echo "if_ua = $&if_ua" > stab_meta.txt
* voltage injection in every fixture at once (they share no AC path)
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
ac dec 40 10k 1G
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
wrdata stab_v.txt va_a1r vb_a1r va_a1l vb_a1l va_a1h vb_a1h va_b1r vb_b1r va_b1l vb_b1l va_b1h vb_b1h va_a2r vb_a2r va_a2l vb_a2l va_a2h vb_a2h va_b2r vb_b2r va_b2l vb_b2l va_b2h vb_b2h va_ad vb_ad va_bu vb_bu va_bc vb_bc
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
ac dec 40 10k 1G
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
wrdata stab_i.txt iy_a1r iy_a1l iy_a1h iy_b1r iy_b1l iy_b1h iy_a2r iy_a2l iy_a2h iy_b2r iy_b2l iy_b2h iy_ad iy_bu iy_bc
.endc
.end
