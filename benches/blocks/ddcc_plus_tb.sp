* ddcc_plus_tb : block bench of the DDCC+ (cells/ddcc_plus.sp)
*
* Prints name = value lines: vx_err_mv (rest), vx_err_max_mv (load range),
* iz_ix_err_pct, rout_z_mohm, pm_deg (least, Tian double injection at the
* X feedback gate), bw_mhz (Y1 to X, least over the load range, and at rest),
* idd_ua (transient, rest, one-unit load), margin_min_mv (VDS - VDSsat, least).
*
* Corner: edit the four lines below. Project corners:
*   tt      mos_tt res_typ cap_typ  vdd=1.2  temp=27
*   ss_cold mos_ss res_wcs cap_wcs  vdd=1.08 temp=-40  (headroom: vdd=1.06)
*   ss_hot  mos_ss res_wcs cap_wcs  vdd=1.08 temp=105
*   ff_cold mos_ff res_bcs cap_bcs  vdd=1.32 temp=-40
*   ff_hot  mos_ff res_bcs cap_bcs  vdd=1.32 temp=105
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include ../../cells/ddcc_plus.sp
.param if=5u k=1 vzq=0.2
.options method=gear reltol=1e-4

* bench supplies and bias (ideal sources belong to the bench, not the block)
vdd  vdd  0 {vdd}
vdut vdut 0 {vdd}
inb  vdd nb {if}
XNB  nb nb 0 0 sg13_lv_nmos w=1u l=2u
* inputs: gates of exponential units. Y1 at k I_f (one-unit load) or
* k I_f/2 (two-unit load) so that I_X = k I_f; Y2 = Y3 at I_f.
iy1a vdd y1a {k*if}
XY1A y1a y1a 0 0 sg13_lv_nmos w=20u l=0.5u
iy1b vdd y1b {k*if/2}
XY1B y1b y1b 0 0 sg13_lv_nmos w=20u l=0.5u
iy2  vdd y2 {if}
XY2  y2 y2 0 0 sg13_lv_nmos w=20u l=0.5u
* each DUT sees the Y voltages through its own ideal buffer (bench only), so
* that the injections of one copy cannot reach another through shared nodes
ey1a y1ab 0 y1a 0 1
ey1b y1bb 0 y1b 0 1
ey1c y1c 0 y1a 0 1
ey1d y1d 0 y1b 0 1
ey2a y2a 0 y2 0 1
ey2b y2b 0 y2 0 1
ey2c y2c 0 y2 0 1
ey2d y2d 0 y2 0 1
ey2e y2e 0 y2 0 1
ey2f y2f 0 y2 0 1
* AC drive of Y1 for the closed-loop bandwidth (DUTs A and B only)
vy1a y1ac y1ab dc 0 ac 1
vy1b y1bc y1bb dc 0 ac 1

* A: DC and AC, one-unit load, own supply (idd)
XA  y1ac y2a y2a xa za vdut 0 nb ddcc_plus
vixa xa xla 0
XLA xla xla 0 0 sg13_lv_nmos w=20u l=0.5u
vza za 0 {vzq}
* B: two-unit load
XB  y1bc y2b y2b xb zb vdd 0 nb ddcc_plus
vixb xb xlb 0
XLB1 xlb xlb 0 0 sg13_lv_nmos w=20u l=0.5u
XLB2 xlb xlb 0 0 sg13_lv_nmos w=20u l=0.5u
vzb zb 0 {vzq}

* loop gain (Tian/Middlebrook double injection) at the X feedback gate:
* the loop is broken between the X output (a) and the feedback gate (b).
* one-unit load: voltage injection (c1) and current injection (c2)
XC1 y1c y2c y2c a1 b1 zc1 vdd 0 nb ddcc_plus_core
vinj1 b1 a1 dc 0 ac 1
XLC1 a1 a1 0 0 sg13_lv_nmos w=20u l=0.5u
vzc1 zc1 0 {vzq}
XC2 y1c y2d y2d a2 b2 zc2 vdd 0 nb ddcc_plus_core
vpr2 a2 b2 dc 0
iinj2 0 a2 dc 0 ac 1
XLC2 a2 a2 0 0 sg13_lv_nmos w=20u l=0.5u
vzc2 zc2 0 {vzq}
* two-unit load
XD1 y1d y2e y2e a3 b3 zd1 vdd 0 nb ddcc_plus_core
vinj3 b3 a3 dc 0 ac 1
XLD1 a3 a3 0 0 sg13_lv_nmos w=20u l=0.5u
XLD2 a3 a3 0 0 sg13_lv_nmos w=20u l=0.5u
vzd1 zd1 0 {vzq}
XD2 y1d y2f y2f a4 b4 zd2 vdd 0 nb ddcc_plus_core
vpr4 a4 b4 dc 0
iinj4 0 a4 dc 0 ac 1
XLD3 a4 a4 0 0 sg13_lv_nmos w=20u l=0.5u
XLD4 a4 a4 0 0 sg13_lv_nmos w=20u l=0.5u
vzd2 zd2 0 {vzq}

.control
set num_threads=1
let kl = vector(5)
compose kl values 0.25 0.5 1 2 4
let pm_min = 1000
let bw_min = 1e12
let err_max = 0
let izx_max = 0
let bw_rest = 0
let err_rest = 0
let i = 0
while i < 5
  let kk = kl[i]
  alter iy1a dc = $&kk*5e-6
  alter iy1b dc = $&kk*2.5e-6
  op
  let ea = 1e3*(v(xa) - v(y1a))
  let eb = 1e3*(v(xb) - v(y1b))
  let za = 100*(i(vza)/i(vixa) - 1)
  let zb = 100*(i(vzb)/i(vixb) - 1)
  let ixa = i(vixa)*1e6
  echo "k = $&kk ix_ua = $&ixa vx_err_1u_mv = $&ea vx_err_2u_mv = $&eb iz_ix_1u_pct = $&za iz_ix_2u_pct = $&zb"
  if abs(ea) > err_max
    let err_max = abs(ea)
  end
  if abs(eb) > err_max
    let err_max = abs(eb)
  end
  if abs(za) > izx_max
    let izx_max = abs(za)
  end
  if abs(zb) > izx_max
    let izx_max = abs(zb)
  end
  if kk = 1
    let err_rest = ea
  end
  ac dec 40 10 3e9
  * one-unit load
  let tv = -v(a1)/v(b1)
  let ti = (1 - i(vpr2))/i(vpr2)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tm = mag(tl)
  let tp = 180/pi*cph(tl)
  meas ac fc1 when tm=1 fall=1
  meas ac ph1 find tp at=fc1
  let t0db = 20*log10(tm[0])
  echo "k = $&kk loop_dc_db = $&t0db"
  let pm1 = 180 + ph1 - 360*floor(tp[0]/360 + 0.5)
  * two-unit load
  let tv2 = -v(a3)/v(b3)
  let ti2 = (1 - i(vpr4))/i(vpr4)
  let tl2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
  let tm2 = mag(tl2)
  let tp2 = 180/pi*cph(tl2)
  meas ac fc2 when tm2=1 fall=1
  meas ac ph2 find tp2 at=fc2
  let pm2 = 180 + ph2 - 360*floor(tp2[0]/360 + 0.5)
  * closed loop Y1 to X
  let ga = mag(v(xa))/mag(v(xa)[0])
  let gb = mag(v(xb))/mag(v(xb)[0])
  meas ac bwa when ga=0.7071 fall=1
  meas ac bwb when gb=0.7071 fall=1
  let fc1m = fc1/1e6
  let fc2m = fc2/1e6
  let bwam = bwa/1e6
  let bwbm = bwb/1e6
  echo "k = $&kk pm_1u_deg = $&pm1 fc_1u_mhz = $&fc1m pm_2u_deg = $&pm2 fc_2u_mhz = $&fc2m bw_1u_mhz = $&bwam bw_2u_mhz = $&bwbm"
  if pm1 < pm_min
    let pm_min = pm1
  end
  if pm2 < pm_min
    let pm_min = pm2
  end
  if bwam < bw_min
    let bw_min = bwam
  end
  if bwbm < bw_min
    let bw_min = bwbm
  end
  if kk = 1
    let bw_rest = bwam
  end
  destroy all
  let i = i + 1
end
echo "vx_err_mv = $&err_rest"
echo "vx_err_max_mv = $&err_max"
echo "iz_ix_err_pct = $&izx_max"
echo "pm_deg = $&pm_min"
echo "bw_mhz = $&bw_min"
echo "bw_rest_mhz = $&bw_rest"

* Z output resistance at rest, Z swept over 0.1 to 0.35 V
alter iy1a dc = 5e-6
alter iy1b dc = 2.5e-6
dc vza 0.1 0.35 0.01
let rz = -deriv(v(za))/deriv(i(vza))
let rzmin = 1e-6*vecmin(rz)
echo "rout_z_mohm = $&rzmin"
destroy all

* operating point at rest: every stack's margin VDS - VDSsat (DUT A)
op
let mmin = 1e4
foreach d xmb0 xmb3 xmb4 xmb7 xms1 xms2 xmc1 xmc2
  let m = 1e3*(abs(@n.xa.xcore.{$d}.nsg13_lv_nmos[vds])-abs(@n.xa.xcore.{$d}.nsg13_lv_nmos[vdss]))
  echo "margin_{$d}_mv = $&m"
  if m < mmin
    let mmin = m
  end
end
foreach d xmb1 xmb2 xmb5 xmb6 xmta xmtb xma1 xma2 xmb3 xmb4 xmp1 xmp2 xmpc1 xmpc2 xmx xmz xmxc xmzc
  let m = 1e3*(abs(@n.xa.xcore.{$d}.nsg13_lv_pmos[vds])-abs(@n.xa.xcore.{$d}.nsg13_lv_pmos[vdss]))
  echo "margin_{$d}_mv = $&m"
  if m < mmin
    let mmin = m
  end
end
echo "margin_min_mv = $&mmin"
destroy all

* supply current at rest from a transient (DUT A, one-unit load)
tran 2n 2u
meas tran iddavg avg i(vdut) from=1u to=2u
let idd = -1e6*iddavg
echo "idd_ua = $&idd"
.endc
.end
