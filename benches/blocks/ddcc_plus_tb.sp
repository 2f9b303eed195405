* ddcc_plus_tb: the conveyor into its section load, loop broken and closed
* Run here with the kit's .spiceinit beside it: PDK=ihp-sg13g2 ngspice -b
* ddcc_plus_tb.sp. Corner in the .lib lines, vdd and .temp; load by nun (1
* unit: conveyor A; 2: conveyor B) and dv (Y1 - Y2: -40, 0, +40 mV move I_X
* to about 0.3, 1 and 3 times rest). Prints ix, vxe (V_X - (Y1 - Y2 + Y3)
* on the gates), t0 (dB), fu, pm, pcl (phase of V_X/V_Y1 at 1.3 MHz, rad).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../cells/ddcc_plus.sp
.include ../../cells/ap_section.sp
.temp 27
.param vdd=1.2 dv=0 nun=1 if=5u
VDD vdda 0 {vdd}

* bias: NB from I_f into the NB unit; VQ as pd_set makes it (unit + I_f
* through R_Q); Y3 from a lifted unit at I_f (a compressor at rest); VF2
* from a unit diode (the followers' sink bias)
Inb vdda nb {if}
XMnb nb nb 0 0 sg13_lv_nmos w=1u l=2u
Iq vdda vq {if}
XRq vq vqu 0 rppd w=1u l=205u
XMq vqu vqu 0 0 sg13_lv_nmos w=40u l=1u
Ifb vdda vf2 {if}
XMfb vf2 vf2 0 0 sg13_lv_nmos w=40u l=1u
Iu vdda tu {if}
XKu tu vq du 0 sg13_lv_nmos w=40u l=0.5u
XMu du vu 0 0 sg13_lv_nmos w=40u l=1u
XFu vdda tu vu 0 vf2 ap_lift
Vy1 y1 0 dc {0.45+dv}
Vy2 y2 0 0.45
Vy1c y1c 0 dc {0.45+dv} ac 1

* the X load of the section: cascodes on VQ, units, follower and cap to
* their gates
.subckt xload T G VDDA VSS VQ VB nun=1
XK1 T VQ D VSS sg13_lv_nmos w=40u l=0.5u
XM1 D G VSS VSS sg13_lv_nmos w=40u l=1u
XK2 T2 VQ D2 VSS sg13_lv_nmos w=40u l=0.5u
XM2 D2 G VSS VSS sg13_lv_nmos w=40u l=1u
R2 T T2 {1/(nun-1+1e-9)}
XF VDDA T G VSS VB ap_lift
XC T G cap_cmim w=50u l=50u
.ends xload

* loop broken at XFB (a gate: voltage injection alone is exact)
X1 y1 y2 vu x xfb z vdda 0 nb ddcc_plus_core
XL1 x g1 vdda 0 vq vf2 xload nun={nun}
Vb g1 xfb dc 0 ac 1
Vz z 0 0.45
* closed copy
X2 y1c y2 vu x2 g2 z2 vdda 0 nb ddcc_plus
XL2 x2 g2 vdda 0 vq vf2 xload nun={nun}
Vz2 z2 0 0.45

.control
set num_threads=1
op
let ix = -i(vz)
let vxe = v(g1) - (v(y1)-v(y2)+v(vu))
print ix vxe
ac dec 40 1k 1G
let t = -v(g1)/v(xfb)
let tm = mag(t)
let tdb = db(t)
meas ac t0 find tdb at=1k
meas ac fu when tm=1 fall=last
meas ac pu find vp(t) when tm=1 fall=last
let pm = 180 + pu*180/pi
print pm
meas ac pcl find vp(g2) at=1.3Meg
.endc
.end
