* pd_set_tb: block bench of the power-down set pd_set.
* Transient: power-down, PWR_ON rises at 2 us (VQ1 into a section's clamp,
* 5 kOhm and 15 pF from 0 V, VQ2 unloaded), 350 uA drawn from VDDA at
* 34..38 us, PWR_ON falls at 42 us. (The buffers run whenever VDDA is up;
* pd_set has no CLAMP port since the sections' state is referred to VQ.)
* AC: loop gain of one buffer, broken at its inverting input, with and
* without the 15 pF load. Prints name = value lines.
* Corner: edit the three .lib lines, vdd and .temp (tt: 1.2 V, 27 C).
* Rows are defined at one corner each: drop_mv at ss_cold, i_off_ua at ff_hot.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/pd_set.sp
.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4

VVDD VDD 0 {vdd}
VPON PON 0 PWL(0 0 2u 0 2.1u {vdd} 42u {vdd} 42.1u 0)
XPD VDD VDDA 0 PON VQ1 VQ2 PB pd_set
* bench: PB from an ideal I_f into a PB unit on VDDA (on with PWR_ON);
* 20 pF of VDDA decoupling; 100 kOhm keeps the off rail near 0 V (the
* header's worst leakage); 350 uA load 34..38 us.
IPB  PB 0 PWL(0 0 2.1u 0 2.2u 5u 42u 5u 42.1u 0)
XPBD PB PB VDDA VDDA sg13_lv_pmos w=3u l=2u
CDA  VDDA 0 20p
RDA  VDDA 0 100k
ILD  VDDA 0 PWL(0 0 34u 0 34.2u 350u 38u 350u 38.2u 0)
* the section's clamp switch (5 kOhm) and state capacitor on VQ1
RSW  VQ1 C1 5k
CST  C1 0 15p

* AC loop gain by double injection (Tian): separate buffers at the operating
* point; the loop is broken between OUT and INN by a series voltage source
* (run 1) and a shunt current source (run 2).
VAA  VAA 0 {vdd}
IPB2 PB2 0 5u
XPB2 PB2 PB2 VAA VAA sg13_lv_pmos w=3u l=2u
XRP2 VR2 PB2 VAA VAA sg13_lv_pmos w=3u l=2u
XRQ2 VR2 VRU2 0 rppd w=1u l=205u
XRN2 VRU2 VRU2 0 0 sg13_lv_nmos w=40u l=1u
* loaded: OUT -> 5 kOhm -> 15 pF
XBL VR2 INL OUTL VAA 0 PB2 pd_set_buf
VIL OUTL INL DC 0 AC 1
IIL 0 OUTL DC 0 AC 0
RLL OUTL CL 5k
CLL CL 0 15p
* unloaded
XBU VR2 INU OUTU VAA 0 PB2 pd_set_buf
VIU OUTU INU DC 0 AC 1
IIU 0 OUTU DC 0 AC 0

.control
set num_threads=1
save v(VDD) v(VDDA) v(VQ1) v(VQ2) v(C1) v(XPD.VR) i(VVDD) v(OUTL) v(OUTU) i(VIL) i(VIU)
tran 10n 60u 0 50n
meas tran m_vr avg v(XPD.VR) from=20u to=24u
meas tran m_vq1 avg v(VQ1) from=20u to=24u
meas tran m_vq2 avg v(VQ2) from=20u to=24u
meas tran ion  avg i(VVDD) from=20u to=24u
meas tran ivda avg v(VDDA) from=20u to=24u
meas tran ioff avg i(VVDD) from=55u to=60u
meas tran icl0 avg i(VVDD) from=30u to=33u
meas tran ivd0 avg v(VDDA) from=30u to=33u
meas tran vdrop avg v(VDD) from=36u to=38u
meas tran vadrop avg v(VDDA) from=36u to=38u
let vth1 = m_vr - 0.002
meas tran ts1 when v(C1)=vth1 rise=1 td=2.0u
meas tran ts2 when v(VQ2)=vth1 rise=1 td=2.0u
meas tran vmax1 max v(C1) from=2.1u to=24u
let vq_err_mv = (m_vq1 - m_vr)*1000
let vq2_err_mv = (m_vq2 - m_vr)*1000
let vr_v = m_vr
* PWR_ON crosses VDD/2 at 2.05 us
let t_settle_us = (ts1 - 2.05e-6)*1e6
let t_settle_noload_us = (ts2 - 2.05e-6)*1e6
let overshoot_mv = (vmax1 - m_vr)*1000
let idd_ua = (-ion - 5e-6 - ivda/1e5)*1e6
let idd_released_ua = (-icl0 - 5e-6 - ivd0/1e5)*1e6
let drop_mv = (vdrop - vadrop)*1000
let i_off_ua = -ioff*1e6
print drop_mv i_off_ua vr_v vq_err_mv vq2_err_mv t_settle_us t_settle_noload_us overshoot_mv idd_ua idd_released_ua

ac dec 40 1k 1G
let vl1 = v(OUTL)
let il1 = i(VIL)
let vu1 = v(OUTU)
let iu1 = i(VIU)
alter VIL acmag=0
alter VIU acmag=0
alter IIL acmag=1
alter IIU acmag=1
ac dec 40 1k 1G
let vl2 = v(OUTL)
let il2 = i(VIL)
let vu2 = v(OUTU)
let iu2 = i(VIU)
let hl = -1/(1-1/(2*(ac1.il1*vl2 - ac1.vl1*il2) + ac1.vl1 + il2))
let hu = -1/(1-1/(2*(ac1.iu1*vu2 - ac1.vu1*iu2) + ac1.vu1 + iu2))
let gl = db(hl)
let gu = db(hu)
let pl = 180/pi*cph(hl)
let pu = 180/pi*cph(hu)
meas ac fl when gl=0 fall=1
meas ac fu when gu=0 fall=1
meas ac phl find pl at=fl
meas ac phu find pu at=fu
meas ac a0 find gl at=1k
let pm_load_deg = 180 + phl
let pm_noload_deg = 180 + phu
let pm_deg = min(pm_load_deg, pm_noload_deg)
let ugf_load_mhz = fl/1e6
let ugf_noload_mhz = fu/1e6
let a0_db = a0
print pm_deg pm_load_deg pm_noload_deg ugf_load_mhz ugf_noload_mhz a0_db
.endc
.end
