* adder_tb: block bench of the Aitpass adder (cells/adder.sp).
* Prints k2, fb_deg, k3, zin_kohm, iout_gain, pm_deg, y_dc_ua, iout_q_ua, idd_ua,
* ipd_iout_ua and the ss_cold stack margins (vds - vdsat, every stack of the cell).
* Corner: edit the three .lib lines and VDDV/TEMPC (tt: mos_tt res_typ cap_typ, 1.2 V, 27 C;
* ss_cold: mos_ss res_wcs cap_wcs, 1.06 V at VDDA, -40 C; ff_hot: mos_ff ..., 1.32 V, 105 C).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/adder.sp
.param VDDV=1.2
* IOUT level for the power-down leak check: VDD - 0.3 V
Vpar PAR 0 {VDDV-0.3}
.temp 27
.option method=gear reltol=1e-4

VDDA VDDA 0 {VDDV}
* bias convention: ideal I_f into diode-connected NB and PB units (bench, not block)
Ibn VDDA NB dc 5u
XBN NB NB 0 0 sg13_lv_nmos w=1u l=2u
Ibp PB 0 dc 5u
XBP PB PB VDDA VDDA sg13_lv_pmos w=3u l=2u
* section 2's output: a = I_f sourced into FB, plus its output capacitance
Ia VDDA FB dc 5u ac 0
Cfb FB 0 30f
* section 1's compressor at YOUT, y sensed by Vys
Vys YOUT YD 0
XY YD YD 0 0 sg13_lv_nmos w=20u l=0.5u
* macro output into a held node
Vio IOUT 0 0.6
* signal source: Norton 100k || 2p, AC-coupled; Vis senses i_in (into IIN)
Iin 0 SRC dc 0 ac 0
Rs SRC 0 100k
Cs SRC 0 2p
Ccpl SRC S2 1
Vis S2 IINX 0
Vblk VDDA VDDB 0
* servo pins: reset held (CLAMP high, CAL low), so W sits at WR and VQA near VQ;
* VU1 and VU2 on one compressor unit at I_f; VQ as pd_set gives it at tt
Vcl CLP 0 {VDDV}
Vcal CALP 0 0
Vq VQB 0 0.42
Is1 VDDA S1B dc 5u
XS1 S1B S1B 0 0 sg13_lv_nmos w=40u l=1u
X1 IINX FB YOUT IOUT QA1 QA2 VDDB 0 NB PB CALP CLP S1B S1B VQB VQB adder

* stability probe: adder_core with the input array's gates on their own port XG
* copy 1: series voltage injection; copy 2: shunt current injection (same AC run)
VDDP VDDP 0 {VDDV}
IbnP VDDP NBP dc 5u
XBNP NBP NBP 0 0 sg13_lv_nmos w=1u l=2u
IbpP PBP 0 dc 5u
XBPP PBP PBP VDDP VDDP sg13_lv_pmos w=3u l=2u
IaP VDDP FBP dc 5u
CfbP FBP 0 30f
XYP YP YP 0 0 sg13_lv_nmos w=20u l=0.5u
VioP IOUTP 0 0.6
RsP SRCP 0 100k
CsP SRCP 0 2p
CcplP SRCP IINP 1u
XP IINP FBP YP IOUTP QP1 QP2 VDDP 0 NBP PBP CALP CLP S1B S1B VQB VQB XD XG adder_core
Vpr XG XD dc 0 ac 1
Ipr 0 XG dc 0 ac 0
VDDP2 VDDP2 0 {VDDV}
IbnP2 VDDP2 NBP2 dc 5u
XBNP2 NBP2 NBP2 0 0 sg13_lv_nmos w=1u l=2u
IbpP2 PBP2 0 dc 5u
XBPP2 PBP2 PBP2 VDDP2 VDDP2 sg13_lv_pmos w=3u l=2u
IaP2 VDDP2 FBP2 dc 5u
CfbP2 FBP2 0 30f
XYP22 YP2 YP2 0 0 sg13_lv_nmos w=20u l=0.5u
VioP2 IOUTP2 0 0.6
RsP2 SRCP2 0 100k
CsP2 SRCP2 0 2p
CcplP2 SRCP2 IINP2 1u
XP2 IINP2 FBP2 YP2 IOUTP2 QP3 QP4 VDDP2 0 NBP2 PBP2 CALP CLP S1B S1B VQB VQB XD2 XG2 adder_core
Vpr2 XG2 XD2 dc 0 ac 0
Ipr2 0 XG2 dc 0 ac 1

.control
set num_threads=1
* idle currents and DC from a transient
tran 10n 4u
meas tran idd_ua avg i(vblk) from=3u to=4u
meas tran ydc avg i(vys) from=3u to=4u
meas tran ioq avg i(vio) from=3u to=4u
let idd_ua = idd_ua*1e6
let y_dc_ua = ydc*1e6
let iout_q_ua = -ioq*1e6
print idd_ua y_dc_ua iout_q_ua
* FB -> YOUT
op
alter @Ia[acmag]=1
ac dec 20 1e5 1e9
let hfb = i(vys)/1
let hfbm = mag(hfb)
let hfbp = vp(hfb)
meas ac k2 find hfbm at=1.3e6
meas ac fbp find hfbp at=1.3e6
let fb_deg = fbp*180/pi
print k2 fb_deg
let fbmag = hfbm/hfbm[0]
meas ac f3db_fb when fbmag=0.7071
let f3db_fb_mhz = f3db_fb/1e6
print f3db_fb_mhz
* IIN -> YOUT, Zin, IOUT gain
alter @Ia[acmag]=0
alter @Iin[acmag]=1
ac dec 20 1e5 1e9
let k3v = mag(i(vys)/i(vis))
meas ac k3 find k3v at=1.3e6
let zinm = mag(v(iinx)/i(vis))
meas ac zin_ohm find zinm at=1.3e6
let zin_kohm = zin_ohm/1000
let giom = mag(i(vio)/i(vys))
meas ac iout_gain find giom at=1.3e6
print k3 zin_kohm iout_gain
* stack margins from the operating point: vds - vdsat of every stack device (V)
op
let mg_xr_1 = abs(@n.x1.xcore.xr_1.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xr_1.nsg13_lv_pmos[vdss])
let mg_xcr = abs(@n.x1.xcore.xcr.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xcr.nsg13_lv_pmos[vdss])
let mg_xk2_1 = abs(@n.x1.xcore.xk2_1.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xk2_1.nsg13_lv_pmos[vdss])
let mg_xck = abs(@n.x1.xcore.xck.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xck.nsg13_lv_pmos[vdss])
let mg_xc2_1 = abs(@n.x1.xcore.xc2_1.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xc2_1.nsg13_lv_pmos[vdss])
let mg_xcc = abs(@n.x1.xcore.xcc.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xcc.nsg13_lv_pmos[vdss])
let mg_xm1_1 = abs(@n.x1.xcore.xm1_1.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xm1_1.nsg13_lv_pmos[vdss])
let mg_xmc = abs(@n.x1.xcore.xmc.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xmc.nsg13_lv_pmos[vdss])
let mg_xie = abs(@n.x1.xcore.xie.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xie.nsg13_lv_pmos[vdss])
let mg_xk3y_1 = abs(@n.x1.xcore.xk3y_1.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xk3y_1.nsg13_lv_pmos[vdss])
let mg_xc3y = abs(@n.x1.xcore.xc3y.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xc3y.nsg13_lv_pmos[vdss])
let mg_xk3c_1 = abs(@n.x1.xcore.xk3c_1.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xk3c_1.nsg13_lv_pmos[vdss])
let mg_xc3c = abs(@n.x1.xcore.xc3c.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xc3c.nsg13_lv_pmos[vdss])
let mg_xj1 = abs(@n.x1.xcore.xj1.nsg13_lv_nmos[vds]) - abs(@n.x1.xcore.xj1.nsg13_lv_nmos[vdss])
let mg_xjc = abs(@n.x1.xcore.xjc.nsg13_lv_nmos[vds]) - abs(@n.x1.xcore.xjc.nsg13_lv_nmos[vdss])
let mg_xix1 = abs(@n.x1.xcore.xix1.nsg13_lv_nmos[vds]) - abs(@n.x1.xcore.xix1.nsg13_lv_nmos[vdss])
let mg_xixc = abs(@n.x1.xcore.xixc.nsg13_lv_nmos[vds]) - abs(@n.x1.xcore.xixc.nsg13_lv_nmos[vdss])
let mg_xd1 = abs(@n.x1.xcore.xd1.nsg13_lv_nmos[vds]) - abs(@n.x1.xcore.xd1.nsg13_lv_nmos[vdss])
let mg_xdc = abs(@n.x1.xcore.xdc.nsg13_lv_nmos[vds]) - abs(@n.x1.xcore.xdc.nsg13_lv_nmos[vdss])
let mg_xo1 = abs(@n.x1.xcore.xo1.nsg13_lv_nmos[vds]) - abs(@n.x1.xcore.xo1.nsg13_lv_nmos[vdss])
let mg_xnci = abs(@n.x1.xcore.xnci.nsg13_lv_nmos[vds]) - abs(@n.x1.xcore.xnci.nsg13_lv_nmos[vdss])
let mg_xnb1 = abs(@n.x1.xcore.xnb1.nsg13_lv_nmos[vds]) - abs(@n.x1.xcore.xnb1.nsg13_lv_nmos[vdss])
let mg_xpb1 = abs(@n.x1.xcore.xpb1.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xpb1.nsg13_lv_pmos[vdss])
let mg_xpb2 = abs(@n.x1.xcore.xpb2.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xpb2.nsg13_lv_pmos[vdss])
let mg_xpb3 = abs(@n.x1.xcore.xpb3.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xpb3.nsg13_lv_pmos[vdss])
print mg_xr_1 mg_xcr mg_xk2_1 mg_xck mg_xc2_1 mg_xcc mg_xm1_1 mg_xmc mg_xie
print mg_xk3y_1 mg_xc3y mg_xk3c_1 mg_xc3c mg_xj1 mg_xjc mg_xix1 mg_xixc
print mg_xd1 mg_xdc mg_xo1 mg_xnci mg_xnb1 mg_xpb1 mg_xpb2 mg_xpb3
let v_fb = v(fb)
let v_yout = v(yout)
let v_iin = v(iinx)
print v_fb v_yout v_iin
* regulated input: Middlebrook double injection at the gates of the input array.
* The probe needs a cut inside the cell: a copy with the array gates on their own port XG
* is made from the cell text and run as a second circuit (same bench, same corner).
ac dec 40 1e4 1e9
let tv = -v(xd)/v(xg)
let ia = i(vpr2)
let ti = ia/(1-ia)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tlm = mag(tl)
let tlp = 180 + vp(tl)*180/pi
meas ac fu_hz when tlm=1 fall=1
meas ac pm_deg find tlp when tlm=1 fall=1
let fu_mhz = fu_hz/1e6
print fu_mhz pm_deg
* power-down leak at IOUT: VDDA and the biases collapsed, IOUT at 0.3 V and VDD - 0.3 V
alter vdda dc=0
alter vcl dc=0
alter vq dc=0
alter is1 dc=0
alter ibn dc=0
alter ibp dc=0
alter ia dc=0
alter vio dc=0.3
tran 10n 2u
meas tran ilo avg i(vio) from=1.5u to=2u
let lo_ua = abs(ilo)*1e6
set lo_s = "$&lo_ua"
let vhi = v(par)
alter vio dc=vhi
tran 10n 2u
meas tran ihi avg i(vio) from=1.5u to=2u
let ipd_hi_ua = abs(ihi)*1e6
let ipd_lo_ua = $lo_s
let ipd_iout_ua = ipd_hi_ua
if ipd_lo_ua > ipd_hi_ua
  let ipd_iout_ua = ipd_lo_ua
end
print ipd_lo_ua ipd_hi_ua
print ipd_iout_ua
.endc
.end
