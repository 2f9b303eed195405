.subckt ptat_ref VDDA VSS EN IFA IF2A IFB IF2B NB PB

* core: I_f = V_T ln(K)/R; the pMOS unit w=11.7u l=7.5u on PB carries I_f
* (l=7.5u: about +-1.5% over supply, MP1 seeing VDDA)
XMP1 NC   PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XMP2 PB   PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
* cascodes: MNC2 three times wider, so M2's drain sits about one V_R over
* NG and the pair sees one V_DS (without them I_f moved +-8% with process)
XMNC1 NC  NC NG   VSS  sg13_lv_nmos w=8u l=0.5u
XMNC2 PB  NC ND   VSS  sg13_lv_nmos w=24u l=0.5u
* pair in weak inversion (IC 0.07 at ss_cold), K = 9; K = 16 gave 6.4 uA
* at tt, the first cut's 2.7 V_T at W/L 40 being moderate inversion
XMN1 NG   NG VSS  VSS  sg13_lv_nmos w=80u l=1u ng=8
XMN2 ND   NG NS   VSS  sg13_lv_nmos w=720u l=1u ng=72
* 14 kOhm: 5.10 uA at tt; the benches read I_f through a copy of it
XR1  NS   VSS VSS rppd w=1u l=48u

* NB: one output unit into the NB unit
XMP3 NB   PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XMN3 NB   NB VSS  VSS  sg13_lv_nmos w=1u l=2u

* outputs: one unit each, IF2 two separate units (0.19% for IF2/(2 IF))
XOA1 IFA  PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XOA2 IF2A PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XOA3 IF2A PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XOB1 IFB  PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XOB2 IF2B PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XOB3 IF2B PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u

* enable: EN = 0 pulls PB up, NB, NG and NC down (NC off leaves no leak
* through M2)
XMIP ENB  EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
XMIN ENB  EN VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u
XMOFP PB  EN  VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMOFN NB  ENB VSS  VSS  sg13_lv_nmos w=1u l=0.13u
XMOFG NG  ENB VSS  VSS  sg13_lv_nmos w=1u l=0.13u
XMOFC NC  ENB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* start-up, static: a weak pull-up on X (0.15 uA) against a copy of M1 at
* a quarter of its W/L, which holds X low once the core runs; X high pulls
* PB down
XMSX X    ENB VDDA VDDA sg13_lv_pmos w=0.15u l=40u
XMSS X    NG  VSS  VSS  sg13_lv_nmos w=20u l=1u
XMSXO X   ENB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMSI PB   X   VSS  VSS  sg13_lv_nmos w=0.5u l=1u
.ends ptat_ref
