* ap_section: first-order companding all-pass, OUT = 2x - u with
* dx/dt = w0 (u - x), w0 = I_f/(C n V_T); state VC referred to VQ.
.subckt ap_section IN OUT VDDA VSS IF IF2 VQ VQA CLAMP NB

* exponential units (w=40u l=1u), each under a cascode on VQ: V_DS = VQ -
* V_GS(cascode), near I_f R_Q (pd_set), PTAT, 8 V_T and more at every corner,
* the same for every unit. Input currents enter the cascodes' drains; a
* follower from there drives the units' gates.
* compressor and u copy; the u copy's drain sits where the compressor's does
XMc  DC  VU  VSS VSS sg13_lv_nmos w=40u l=1u
XKc  IN  VQ  DC  VSS sg13_lv_nmos w=40u l=0.5u
XFc  VDDA IN VU VSS VF2 ap_lift c=0
XMu  MU  VU  VSS VSS sg13_lv_nmos w=40u l=1u
XKu  OUT VQ  MU  VSS sg13_lv_nmos w=40u l=0.5u

* VF2 diode: two units at 2 I_f
XMf1 DF  VF2 VSS VSS sg13_lv_nmos w=40u l=1u
XMf2 DF  VF2 VSS VSS sg13_lv_nmos w=40u l=1u
XKf1 IF2 VQ  DF  VSS sg13_lv_nmos w=40u l=0.5u
XKf2 IF2 VQ  DF  VSS sg13_lv_nmos w=40u l=0.5u
XFf  VDDA IF2 VF2 VSS VF2 ap_lift c=0

* conveyors: X into the cascodes, feedback on the units' gates
*      Y1  Y2  Y3  X   XFB Z
XDA    VQA VC  VU  XAD XA  VC  VDDA VSS NB ddcc_plus
XMx  DX  XA  VSS VSS sg13_lv_nmos w=40u l=1u
XKx  XAD VQ  DX  VSS sg13_lv_nmos w=40u l=0.5u
XFx  VDDA XAD XA VSS VF2 ap_lift
XDB    VC  VQ  VF2 XBD XB  OUT VDDA VSS NB ddcc_plus
XMe1 DB  XB  VSS VSS sg13_lv_nmos w=40u l=1u
XMe2 DB  XB  VSS VSS sg13_lv_nmos w=40u l=1u
XKe1 XBD VQ  DB  VSS sg13_lv_nmos w=40u l=0.5u
XKe2 XBD VQ  DB  VSS sg13_lv_nmos w=40u l=0.5u
XFe  VDDA XBD XB VSS VF2 ap_lift

* state capacitor: cut below I_f/(w0 n V_T) for the loop's excess phase
XC VC VSS cap_cmim w=94.9u l=94.9u

* I_f sink from VC, cascodes self-biased on the input diode's gate; its
* output resistance against n V_T/I_f is a gain loss
XMbi IFC IF VSS VSS sg13_lv_nmos w=10u l=16u
XMci IF  IF IFC VSS sg13_lv_nmos w=80u l=0.5u ng=8
XMbo SC  IF VSS VSS sg13_lv_nmos w=10u l=16u
XMco VC  IF SC  VSS sg13_lv_nmos w=80u l=0.5u ng=8

* clamp: VC to VQ while CLAMP = 1; 1.5 kOhm, 2 fC at release
XMsw VC CLAMP VQ VSS sg13_lv_nmos w=2u l=0.13u
.ends ap_section

* ap_lift: follower from the cascodes' drain D to the units' gate G; its
* sink is one unit on VF2 (I_f, about 80% of it at ff_hot, where G is 2 V_T)
.subckt ap_lift VDDA D G VSS VB c=1
XMF VDDA D  G   VSS sg13_lv_nmos w=1u l=2u
XMS G    VB VSS VSS sg13_lv_nmos w=40u l=1u
XCB D    G  cap_cmim w={30u*c+1u} l={30u*c+1u}
.ends ap_lift
