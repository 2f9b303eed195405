.subckt ap_section IN OUT VDDA VSS IF IF2 VQ VQA CLAMP NB VU

* exponential units w=40u l=1u in four 10 um fingers as drawn (the kit's
* model takes one 40 um finger for another device), each under a cascode on
* VQ: V_DS = VQ - V_GS(cascode), about I_f R_Q from pd_set, 8.6 to 10.4 V_T
* over corners and the same for every unit; currents enter at the cascodes'
* drains, and a follower from there drives the gates

* compressor
XMc  DC  VU  VSS VSS sg13_lv_nmos w=40u l=1u ng=4
XKc  IN  VQ  DC  VSS sg13_lv_nmos w=40u l=0.5u ng=4
XFc  VDDA IN VU VSS VF2 ap_lift
* 1.35 pF from drain to gate, as on conveyor B's load: without it this
* lift's loop rang at 45 MHz and the macro's loop gain peaked at 8 there
* (the transients oscillated from t = 0)
XCc  IN  VU  cap_cmim w=30u l=30u

* u copy: its cascode puts its drain where the compressor's is (DIBL: 5.6%
* per 50 mV at l=1u), into either load
XMu  MU  VU  VSS VSS sg13_lv_nmos w=40u l=1u ng=4
XKu  OUT VQ  MU  VSS sg13_lv_nmos w=40u l=0.5u ng=4

* VF2: two units at 2 I_f
XMf1 DF  VF2 VSS VSS sg13_lv_nmos w=40u l=1u ng=4
XMf2 DF  VF2 VSS VSS sg13_lv_nmos w=40u l=1u ng=4
XKf1 IF2 VQ  DF  VSS sg13_lv_nmos w=40u l=0.5u ng=4
XKf2 IF2 VQ  DF  VSS sg13_lv_nmos w=40u l=0.5u ng=4
XFf  VDDA IF2 VF2 VSS VF2 ap_lift_dc
* 1.35 pF from drain to gate as on the other lifts: without it this lift's
* loop kept 15 to 27 degrees (stab, fl1 and fl2)
XCf  IF2 VF2 cap_cmim w=30u l=30u

* conveyor A: V(XA) = VQA - VC + VU, I_f u/x into VC
XDA  VQA VC  VU  XAD XA  VC  VDDA VSS NB ddcc_plus
XMx  DX  XA  VSS VSS sg13_lv_nmos w=40u l=1u ng=4
XKx  XAD VQ  DX  VSS sg13_lv_nmos w=40u l=0.5u ng=4
XFx  VDDA XAD XA VSS VF2 ap_lift
* 2.4 pF from drain to gate (1.35 pF on B): above a few MHz the follower is
* bypassed and the X node is a diode again; without it the follower's 1/gm
* on the gate peaked the conveyor's loop 14 dB at 80 MHz; 3.75 pF here
* raised ff_hot's loop at f0 by 18%
XCx  XAD XA  cap_cmim w=40u l=40u

* conveyor B: V(XB) = VC - VQ + VF2, 2x out of OUT
XDB  VC  VQ  VF2 XBD XB  OUT VDDA VSS NB ddcc_plus
XMe1 DB  XB  VSS VSS sg13_lv_nmos w=40u l=1u ng=4
XMe2 DB  XB  VSS VSS sg13_lv_nmos w=40u l=1u ng=4
XKe1 XBD VQ  DB  VSS sg13_lv_nmos w=40u l=0.5u ng=4
XKe2 XBD VQ  DB  VSS sg13_lv_nmos w=40u l=0.5u ng=4
XFe  VDDA XBD XB VSS VF2 ap_lift
XCe  XBD XB  cap_cmim w=30u l=30u

* state capacitor: below I_f/(w0 n V_T), for the conveyors' lag; sets the
* macro's typical f0 (ac, tt)
XC VC VSS cap_cmim w=88u l=88u

* I_f sink, cascodes self-biased on the input diode; its output resistance
* against n V_T/I_f is a loss of gain
XMbi IFC IF VSS VSS sg13_lv_nmos w=10u l=16u
XMci IF  IF IFC VSS sg13_lv_nmos w=80u l=0.5u ng=8
XMbo SC  IF VSS VSS sg13_lv_nmos w=10u l=16u
XMco VC  IF SC  VSS sg13_lv_nmos w=80u l=0.5u ng=8

* clamp: VC to VQ while CLAMP = 1; 1.5 kOhm, 2 fC at release
XMsw VC CLAMP VQ VSS sg13_lv_nmos w=2u l=0.13u
.ends ap_section

* follower from the cascodes' drain D to the units' gate G; the sink is one
* unit on VF2, since G sits at 1 to 2 V_T at ff_hot (an NB sink kept 2 of
* 7 uA)
.subckt ap_lift VDDA D G VSS VB
XMF VDDA D  S   VSS sg13_lv_nmos w=1u l=2u
XMS S    VB VSS VSS sg13_lv_nmos w=40u l=1u ng=4
* 0.65 MOhm (0.49 to 0.81) to the gate: from about 100 kHz up G follows D
* through the drain-to-gate cap alone. Tied to G, the sink (in triode at
* ff_hot, 64 uS) took the cap's current and K fell 23% there
XR  S    G  VSS rhigh w=0.5u l=200u
.ends ap_lift

* the same follower without the resistor, for VF2 (a DC node)
.subckt ap_lift_dc VDDA D G VSS VB
XMF VDDA D  G   VSS sg13_lv_nmos w=1u l=2u
XMS G    VB VSS VSS sg13_lv_nmos w=40u l=1u ng=4
.ends ap_lift_dc
