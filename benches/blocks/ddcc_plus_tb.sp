* ddcc_plus_tb: design bench of the DDCC+ (cells/ddcc_plus.sp), one load
*
* Run by hand in this folder with the kit's .spiceinit beside it:
*   PDK=ihp-sg13g2 ngspice -b ddcc_plus_tb.sp
* The corner is set by the .lib lines, VDD, .temp and vq below; the load by
* nun (exponential units at X: 1 for a section's conveyor A, 2 for B) and dv
* (Y1 - Y2: -40 mV, 0, +40 mV move I_X to about 0.3, 1 and 3 times rest).
* NB comes from an ideal I_f into the NB unit, Y3 from an ideal I_f into one
* exponential unit (the compressor at rest), Y1 and Y2 from VQ.
* Two copies: X1 with its loop broken at XFB (ddcc_plus_core) for the loop
* gain T = -v(x)/v(xfb) (the break drives a gate, so voltage injection
* alone is exact), X2 closed for V_X/V_Y1.
* Prints ix (I_X, sourced), vxe (V_X - (Y1 - Y2 + Y3)), idd, t0 (DC loop
* gain, dB), fu (last unity-gain crossing), pm, bw (-3 dB of V_X/V_Y1) and
* pcl (phase of V_X/V_Y1 at 1.3 MHz, rad).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../cells/ddcc_plus.sp
.temp 27
.param dv=0 vq=0.31 nun=1
VDD vdda 0 1.2
Inb vdda nb 5u
XMnb nb nb 0 0 sg13_lv_nmos w=1u l=2u
Iu vdda vu 5u
XMu vu vu 0 0 sg13_lv_nmos w=40u l=1u
Vy1 y1 0 dc {vq+dv}
Vy2 y2 0 {vq}
* loop broken at XFB
X1 y1 y2 vu x xfb z vdda 0 nb ddcc_plus_core
XL1 x x 0 0 sg13_lv_nmos w=40u l=1u m={nun}
Vb x xfb dc 0 ac 1
Vz z 0 {vq}
* closed-loop copy
X2 y1c y2 vu x2 x2 z2 vdda 0 nb ddcc_plus_core
XL3 x2 x2 0 0 sg13_lv_nmos w=40u l=1u m={nun}
Vy1c y1c 0 dc {vq+dv} ac 1
Vz2 z2 0 {vq}
.control
set num_threads=1
op
let ix = -i(vz)
let vxe = v(x) - (v(y1)-v(y2)+v(vu))
let idd = -i(vdd)
print ix
print vxe
print idd
ac dec 40 1k 1G
let t = -v(x)/v(xfb)
let tm = mag(t)
let tdb = db(t)
meas ac t0 find tdb at=1k
meas ac fu when tm=1 fall=last
meas ac pu find vp(t) when tm=1 fall=last
let pm = 180 + pu*180/pi
print pm
meas ac bw when vdb(x2)=-3 fall=1
meas ac pcl find vp(x2) at=1.3Meg
.endc
.end
