* ap_section_tb: each section's gain at DC and at the loop's -180 degree
* point, in the macro's own blocks, with the servos out: VQA of each section
* tied to its VQ plus a set offset (off1, off2, in mV; set them until both
* DC gains print 1.000 to read K with the DC gains at one). The loop is
* closed and driven by a current into FB. Run here with the kit's .spiceinit beside
* it: PDK=ihp-sg13g2 ngspice -b ap_section_tb.sp. Corner in the .lib lines,
* vdd and .temp. Prints g1dc, g2dc, f180 (Hz), g1, g2 (gain at f180), p1, p2
* (phase, deg), kadd (FB to YIN) and k (the loop at f180).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/ddcc_plus.sp
.include ../../cells/ap_section.sp
.include ../../cells/adder.sp
.include ../../cells/ptat_ref.sp
.include ../../cells/pd_set.sp
.param vdd=1.2 off1=0 off2=0
.temp 27
.option reltol=1e-4 abstol=1e-10 rshunt=1e10

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vclamp clamp 0 0
Vcal cal 0 0
Rs src 0 100k
Cs src 0 2p
Cc src iin 1n
Vout iout 0 0.6

xpd  vdd vdda 0 pwr vq1 vq2 pb pd_set
xref vdda 0 pwr ifa if2a ifb if2b nb pb ptat_ref
xadd iin fba yin iout vqa1 vqa2 vdda 0 nb pb cal clamp vu1 vu2 vq1 vq2 adder
Vt1 vqt1 vq1 {off1*1m}
Vt2 vqt2 vq2 {off2*1m}
* sense: into section 1, section 1 to section 2, section 2 to FB
Vi1 yin yin1 0
xs1  yin1 s1o vdda 0 ifa if2a vq1 vqt1 clamp nb vu1 ap_section
Vo1 s1o s1 0
xs2  s1 s2o vdda 0 ifb if2b vq2 vqt2 clamp nb vu2 ap_section
Vo2 s2o fbx 0
Vfb fbx fba 0
Ix 0 fba 0 ac 1

.control
set num_threads=1
op
if abs(i(Vi1)) lt 1e-6
  echo "ap_section_tb: section 1 carries no current; the op failed"
  quit 1
end
ac dec 200 1k 10Meg
let g1 = i(Vo1)/i(Vi1)
let g2 = i(Vo2)/i(Vo1)
let ka = i(Vi1)/(i(Vfb) + 1)
let lp = g1*g2*ka
let g1r = real(g1)
let g2r = real(g2)
let lpi = imag(lp)
let lpr = real(lp)
let g1m = mag(g1)
let g2m = mag(g2)
let g1p = 180/pi*ph(g1)
let g2p = 180/pi*ph(g2)
let kam = mag(ka)
meas ac g1dc find g1r at=1k
meas ac g2dc find g2r at=1k
meas ac f180 when lpi=0 cross=1 from=100k
meas ac g1f find g1m at=f180
meas ac g2f find g2m at=f180
meas ac p1 find g1p at=f180
meas ac p2 find g2p at=f180
meas ac kadd find kam at=f180
meas ac k find lpr at=f180
echo "g1dc = $&g1dc"
echo "g2dc = $&g2dc"
echo "f180 = $&f180"
echo "g1 = $&g1f"
echo "g2 = $&g2f"
echo "p1 = $&p1"
echo "p2 = $&p2"
echo "kadd = $&kadd"
echo "k = $&k"
.endc
.end
