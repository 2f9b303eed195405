* ptat_ref_tb: block bench of the bias reference ptat_ref.
* Supply ramp 0 to VDD in 10 us with EN high, a long power-down (40 us), a
* 2 us power-down; outputs into the sections' loads (IF into one exponential
* unit w=20u l=0.5u diode, IF2 into two). Prints name = value lines.
* Corner: edit the three .lib lines, vdd and .temp (tt: 1.2 V, 27 C).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/ptat_ref.sp
.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4

* VDD (EN level) and the switched VDDA, 5 mV under it; both ramp 0..10 us.
VVD  VD   0 PWL(0 0 10u {vdd})
VVA  VA   0 PWL(0 0 10u {vdd-0.005})
* EN follows VDD in the ramp; low 40..80 us (long power-down); low 110..112 us.
VEN  EN   0 PWL(0 0 10u {vdd} 40u {vdd} 40.1u 0 80u 0 80.1u {vdd}
+ 110u {vdd} 110.1u 0 112u 0 112.1u {vdd})
XREF VA 0 EN IFA IF2A IFB IF2B NB PB ptat_ref

* loads: sections' diode-connected exponential units, sensed by 0 V sources
VMA1 IFA  LA1  0
VMA2 IF2A LA2  0
VMB1 IFB  LB1  0
VMB2 IF2B LB2  0
XLA1  LA1 LA1 0 0 sg13_lv_nmos w=20u l=0.5u
XLA2a LA2 LA2 0 0 sg13_lv_nmos w=20u l=0.5u
XLA2b LA2 LA2 0 0 sg13_lv_nmos w=20u l=0.5u
XLB1  LB1 LB1 0 0 sg13_lv_nmos w=20u l=0.5u
XLB2a LB2 LB2 0 0 sg13_lv_nmos w=20u l=0.5u
XLB2b LB2 LB2 0 0 sg13_lv_nmos w=20u l=0.5u
* NB and PB checks: one nMOS unit at NB, one pMOS unit at PB, each into 0.6 V
VNBC NBD 0 0.6
XNBC NBD NB 0 0 sg13_lv_nmos w=1u l=2u
VPBC PBD 0 0.6
XPBC PBD PB VA VA sg13_lv_pmos w=3u l=2u

.control
set num_threads=1
save i(VMA1) i(VMA2) i(VMB1) i(VMB2) i(VVA) i(VNBC) i(VPBC) v(EN) v(NB) v(PB) v(XREF.X)
tran 20n 140u 0 50n
* settled figures at the end of the first run phase
meas tran ifa  avg i(VMA1) from=36u to=39u
meas tran if2a avg i(VMA2) from=36u to=39u
meas tran ifb  avg i(VMB1) from=36u to=39u
meas tran if2b avg i(VMB2) from=36u to=39u
meas tran iva  avg i(VVA)  from=36u to=39u
meas tran inb  avg i(VNBC) from=36u to=39u
meas tran ipb  avg i(VPBC) from=36u to=39u
meas tran vnb  avg v(NB)   from=36u to=39u
meas tran vpb  avg v(PB)   from=36u to=39u
meas tran vx   avg v(XREF.X) from=36u to=39u
meas tran ipd  avg i(VVA)  from=70u to=79u
meas tran ifa2 avg i(VMA1) from=136u to=139u
let if_ua = ifa*1e6
let ratio_err_pct = (if2a/(2*ifa) - 1)*100
let ratio_err_b_pct = (if2b/(2*ifb) - 1)*100
let ifb_ua = ifb*1e6
let idd_ua = (-iva - ifa - if2a - ifb - if2b - ipb)*1e6
let ipd_ua = -ipd*1e6
let nb_unit_ua = -inb*1e6
let pb_unit_ua = ipb*1e6
let vnb_v = vnb
let vpb_v = vpb
let startup_x_v = vx
* timing: 90% of the settled current
let thr = 0.9*ifa
meas tran tr1 when i(VMA1)=thr rise=1
meas tran tr2 when i(VMA1)=thr td=80u rise=1
meas tran tr3 when i(VMA1)=thr td=112u rise=1
* EN crosses VDD/2 at 80.05 us and 112.05 us (0.1 us edges of VEN)
let t_ramp_us = tr1*1e6
let t_ref_us = (tr2-80.05e-6)*1e6
let t_short_us = (tr3-112.05e-6)*1e6
let ifa_end_ua = ifa2*1e6
print if_ua ifb_ua ratio_err_pct ratio_err_b_pct idd_ua ipd_ua nb_unit_ua pb_unit_ua vnb_v vpb_v startup_x_v t_ramp_us t_ref_us t_short_us ifa_end_ua
.endc
.end
