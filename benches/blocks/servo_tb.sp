* servo_tb: the adder's two gain servos (cells/adder.sp) on ideal sections.
* VQA1 and VQA2 held at VQ by sources that take the servos' output currents.
* S1 (section 2's compressor) and FB (a) from ideal sources; y is the
* adder's own, into a compressor unit. Prints, in CAL and in RUN, the output
* current per 1% of s1/y - 1 (k1, servo 1) and of a/s1 - 1 (k2, servo 2),
* the time constant C / (k dG/dV) with dG/dV = 2/(n V_T) (n 1.38, the units'
* slope), and the bandwidth 1/(2 pi tau).
* Corner: edit the three .lib lines, VDDV and .temp, as adder_tb.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/adder.sp
.param VDDV=1.2 IS1=5u IA=5u
.temp 27
.option method=gear reltol=1e-4

VDDA VDDA 0 {VDDV}
Ibn VDDA NB dc 5u
XBN NB NB 0 0 sg13_lv_nmos w=1u l=2u
Ibp PB 0 dc 5u
XBP PB PB VDDA VDDA sg13_lv_pmos w=3u l=2u
* sections' state reference and their u-copy cascode gates (IF2 over VF2)
Vq VQ 0 0.3
If2 VDDA F2 dc 10u
XF2A F2 F2 FV 0 sg13_lv_nmos w=20u l=0.5u
XF2B F2 F2 FV 0 sg13_lv_nmos w=20u l=0.5u
XFV1 FV FV 0 0 sg13_lv_nmos w=40u l=1u
XFV2 FV FV 0 0 sg13_lv_nmos w=40u l=1u
* section 1's compressor at YOUT, section 2's at S1 (s1 from Is1), a into FB
XY YOUT YOUT 0 0 sg13_lv_nmos w=40u l=1u
Is1 VDDA S1 dc {IS1}
XS1 S1 S1 0 0 sg13_lv_nmos w=40u l=1u
Ia VDDA FB dc {IA}
Vio IOUT 0 0.6
Vin IIN 0 0.6
Vcl CLP 0 0
Vcal CALP 0 {VDDV}
Vh1 QA1 VQ 0
Vh2 QA2 VQ 0
X1 IIN FB YOUT IOUT QA1 QA2 VDDA 0 NB PB CALP CLP S1 VQ VQ F2 F2 adder

.control
set num_threads=1
let cint = 115e-6*115e-6*1.5e-3
let dgdv = 2/(1.38*8.617e-5*300.15)
foreach mode 1 0
  if $mode = 1
    alter @vcal[dc] = 1.2
  else
    alter @vcal[dc] = 0
  end
  op
  let y0 = @n.xy.nsg13_lv_nmos[ids]
  let s0 = @n.xs1.nsg13_lv_nmos[ids]
  alter @is1[dc] = $&y0
  op
  let i10 = i(vh1)
  let i20 = i(vh2)
  let up = y0*1.01
  alter @is1[dc] = $&up
  op
  let k1 = (i(vh1) - i10)
  alter @is1[dc] = $&y0
  alter @ia[dc] = $&up
  op
  let k2 = (i(vh2) - i20)
  alter @ia[dc] = 5e-6
  let tau1_us = cint/abs(k1*100*dgdv)*1e6
  let tau2_us = cint/abs(k2*100*dgdv)*1e6
  let f1_khz = 1e-3/(2*pi*tau1_us*1e-6)
  let f2_khz = 1e-3/(2*pi*tau2_us*1e-6)
  echo "cal = $mode"
  print k1 k2 tau1_us tau2_us f1_khz f2_khz
end
.endc
.end
