.subckt adder IIN FB YOUT IOUT VQA1 VQA2 VDDA VSS NB PB CAL CLAMP VU1 VU2 VQ1 VQ2
Xcore IIN FB YOUT IOUT VQA1 VQA2 VDDA VSS NB PB CAL CLAMP VU1 VU2 VQ1 VQ2 X X adder_core
.ends adder

* X (the common gate's drain) and XG (the input array's gates) are one node
* in adder; the stab bench breaks the regulated input's loop between them.
.subckt adder_core IIN FB YOUT IOUT VQA1 VQA2 VDDA VSS NB PB CAL CLAMP VU1 VU2 VQ1 VQ2 X XG

* bias: pMOS cascode gate VCP, nMOS cascode gates VCN and VCO (diode stacks, 0 V in power-down)
XNB1  VCP NB VSS VSS sg13_lv_nmos w=1u l=8u
XPB1  VCP VCP VDDA VDDA sg13_lv_pmos w=0.3u l=3u   ; VSG of a cascode plus 0.3 V: the arrays keep 0.3 V of VSD
XPB2  VCN PB VDDA VDDA sg13_lv_pmos w=3u l=8u
XNB2  VCN VCN VN1 VSS sg13_lv_nmos w=0.5u l=0.5u
XNB3  VN1 VN1 VSS VSS sg13_lv_nmos w=3u l=8u      ; wider than the NB unit: the J and I_X cascodes stay saturated at FB = 0.47 V (ss_cold)
XPB3  VCO PB VDDA VDDA sg13_lv_pmos w=3u l=8u
XNB4  VCO VCO VN2 VSS sg13_lv_nmos w=1u l=0.5u
XNB5  VN2 VN2 VSS VSS sg13_lv_nmos w=4u l=4u      ; 4x an XD unit: XD and XO keep VGS - 0.08 V of VDS
XCAI  CALB CAL VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XCAN  CALB CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* fb fold: J = 2 I_f sinks, the reference array supplies J - a
XJ1   FJ NB VSS VSS sg13_lv_nmos w=8u l=32u     ; 256 um2: J's error counts twice in the servo's sense of a
XJ2   FJ NB VSS VSS sg13_lv_nmos w=8u l=32u
XJC   FB VCN FJ VSS sg13_lv_nmos w=4u l=0.5u
* reference array: 31 units, 0.16 uA each; min W keeps FB's pole high
XR_1   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_2   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_3   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_4   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_5   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_6   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_7   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_8   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_9   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_10  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_11  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_12  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_13  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_14  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_15  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_16  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_17  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_18  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_19  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_20  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_21  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_22  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_23  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_24  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_25  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_26  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_27  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_28  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_29  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_30  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_31  RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XCR   FB VCP RD VDDA sg13_lv_pmos w=2u l=0.5u

* loop opening: the K2 arrays' gates FBK follow FB in RUN and a replica of
* FB at its rest current (FBR) in CAL; the K3 copies' gates K3G follow XG in
* RUN and a replica of the input array at its rest current (XGR) in CAL
XTFN  FBK CALB FB VSS sg13_lv_nmos w=1u l=0.13u
XTFP  FBK CAL FB VDDA sg13_lv_pmos w=2u l=0.13u
XTRN  FBK CAL FBR VSS sg13_lv_nmos w=1u l=0.13u
XTRP  FBK CALB FBR VDDA sg13_lv_pmos w=2u l=0.13u
XTGN  K3G CALB XG VSS sg13_lv_nmos w=1u l=0.13u
XTGP  K3G CAL XG VDDA sg13_lv_pmos w=2u l=0.13u
XTHN  K3G CAL XGR VSS sg13_lv_nmos w=1u l=0.13u
XTHP  K3G CALB XGR VDDA sg13_lv_pmos w=2u l=0.13u
XFR_1   FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_2   FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_3   FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_4   FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_5   FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_6   FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_7   FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_8   FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_9   FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_10  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_11  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_12  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_13  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_14  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_15  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_16  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_17  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_18  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_19  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_20  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_21  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_22  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_23  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_24  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_25  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_26  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_27  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_28  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_29  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_30  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XFR_31  FRD FBR VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XCFR  FBR VCP FRD VDDA sg13_lv_pmos w=2u l=0.5u
XFRC  FBR VCN FRJ VSS sg13_lv_nmos w=4u l=0.5u
XFRJ  FRJ NB VSS VSS sg13_lv_nmos w=1u l=2u      ; I_f, the reference array's rest current
XGR_1   XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_2   XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_3   XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_4   XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_5   XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_6   XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_7   XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_8   XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_9   XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_10  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_11  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_12  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_13  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_14  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_15  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_16  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_17  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_18  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_19  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_20  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_21  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_22  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_23  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_24  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_25  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_26  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_27  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_28  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_29  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_30  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGR_31  XGR XGR VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XGRC  XGR VCN XGRJ VSS sg13_lv_nmos w=4u l=0.5u
XGRJ  XGRJ NB VSS VSS sg13_lv_nmos w=1u l=2u     ; I_f, the input array's rest current

* K2 array to YOUT: 18 units and fractional units of the same width, l=3u
* (0.53 of a unit), 6u (0.27), 12u (0.14), 24u (0.07), each its own instance;
* K2 = 17.80/31 (Q 14.9 at tt on the extracted core); add or remove XK2_*
* and XC2_* alike
XK2_1   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_2   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_3   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_4   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_5   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_6   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_7   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_8   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_9   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_10   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_11   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_12   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_13   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_14   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_15   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_16   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_17   KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_f3  KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=3u
XK2_f6  KD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=6u
XCK   YOUT VCP KD VDDA sg13_lv_pmos w=2u l=0.5u
* K2 copy for the IOUT path
XC2_1   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_2   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_3   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_4   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_5   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_6   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_7   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_8   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_9   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_10   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_11   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_12   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_13   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_14   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_15   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_16   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_17   CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_f3  CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=3u
XC2_f6  CD FBK VDDA VDDA sg13_lv_pmos w=0.15u l=6u
XCC   D VCP CD VDDA sg13_lv_pmos w=2u l=0.5u

* regulated input (pMOS flipped-voltage follower): Zin = 1/(gm(MC) (1+T))
XIE   IIN PB VDDA VDDA sg13_lv_pmos w=3u l=2u     ; I_f of DC into IIN, so MC runs at 2 I_f
XMC   X VCP IIN VDDA sg13_lv_pmos w=15.5u l=0.5u
XIX1  XJ NB VSS VSS sg13_lv_nmos w=1u l=2u
XIX2  XJ NB VSS VSS sg13_lv_nmos w=1u l=2u
XIXC  X VCN XJ VSS sg13_lv_nmos w=4u l=0.5u
XCX   X VDDA cap_cmim w=25u l=25u       ; 0.94 pF: unity gain near 5 MHz, under IIN's pole with the 2 pF source
* input array: 31 units, I_f in all
XM1_1   IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_2   IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_3   IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_4   IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_5   IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_6   IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_7   IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_8   IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_9   IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_10  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_11  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_12  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_13  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_14  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_15  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_16  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_17  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_18  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_19  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_20  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_21  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_22  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_23  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_24  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_25  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_26  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_27  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_28  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_29  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_30  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XM1_31  IIN XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
* K3 = 2.48/31 (two units and l=16u, 32u, 64u: 0.27, 0.14, 0.07 of a unit):
* copies to YOUT and to the IOUT path; sets the gain at f0 (-0.25 dB at tt)
XK3Y_1   K3Y K3G VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XK3Y_2   K3Y K3G VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XK3Y_e   K3Y K3G VDDA VDDA sg13_lv_pmos w=0.3u l=32u
XK3Y_q   K3Y K3G VDDA VDDA sg13_lv_pmos w=0.3u l=16u
XK3Y_s   K3Y K3G VDDA VDDA sg13_lv_pmos w=0.3u l=64u
XC3Y  YOUT VCP K3Y VDDA sg13_lv_pmos w=0.5u l=0.5u
XK3C_1   K3C K3G VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XK3C_2   K3C K3G VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XK3C_e   K3C K3G VDDA VDDA sg13_lv_pmos w=0.3u l=32u
XK3C_q   K3C K3G VDDA VDDA sg13_lv_pmos w=0.3u l=16u
XK3C_s   K3C K3G VDDA VDDA sg13_lv_pmos w=0.3u l=64u
XC3C  D VCP K3C VDDA sg13_lv_pmos w=0.5u l=0.5u

* DC trim of y: (1 - K2 - K3) I_f
XYT   YOUT PB VDDA VDDA sg13_lv_pmos w=4.7u l=8u
XDT   D PB VDDA VDDA sg13_lv_pmos w=4.7u l=8u

* IOUT path: D carries a copy of y; nMOS 1:1 mirror, cascoded, to IOUT (R10)
XD1   DD D VSS VSS sg13_lv_nmos w=1u l=4u
XD2   DD D VSS VSS sg13_lv_nmos w=1u l=4u
XD3   DD D VSS VSS sg13_lv_nmos w=1u l=4u
XD4   DD D VSS VSS sg13_lv_nmos w=1u l=4u
XDC   D VCO DD VSS sg13_lv_nmos w=4u l=0.5u
XO1   OD D VSS VSS sg13_lv_nmos w=1u l=4u
XO2   OD D VSS VSS sg13_lv_nmos w=1u l=4u
XO3   OD D VSS VSS sg13_lv_nmos w=1u l=4u
XO4   OD D VSS VSS sg13_lv_nmos w=1u l=4u
XNCI  IOUT VCO OD VSS sg13_lv_nmos w=4u l=0.5u

* servo sense: copies of y (a unit on section 1's compressor gate VU1), s1
* (on section 2's, VU2) and a (J - (J - a)), each into its own pMOS diode;
* cascodes on VQ as over the sections' units, so the copies see their V_DS;
* fingered as the units are (in one 40 um finger, servo 2 settled 21 mV
* off and K rose to 1.68: sim ac tt)
XSY   SYD VU1 VSS VSS sg13_lv_nmos w=40u l=1u ng=4
XSYC  SY VQ1 SYD VSS sg13_lv_nmos w=40u l=0.5u ng=4
XSS   SSD VU2 VSS VSS sg13_lv_nmos w=40u l=1u ng=4
XSSC  SS VQ2 SSD VSS sg13_lv_nmos w=40u l=0.5u ng=4
XAR_1   ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_2   ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_3   ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_4   ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_5   ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_6   ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_7   ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_8   ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_9   ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_10  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_11  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_12  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_13  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_14  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_15  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_16  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_17  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_18  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_19  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_20  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_21  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_22  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_23  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_24  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_25  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_26  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_27  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_28  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_29  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_30  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XAR_31  ARD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XCAR  SA VCP ARD VDDA sg13_lv_pmos w=2u l=0.5u
XAJ1  AJ NB VSS VSS sg13_lv_nmos w=8u l=32u
XAJ2  AJ NB VSS VSS sg13_lv_nmos w=8u l=32u
XAJC  SA VCN AJ VSS sg13_lv_nmos w=4u l=0.5u
XDY   SY SY VDDA VDDA sg13_lv_pmos w=80u l=4u
XDS   SS SS VDDA VDDA sg13_lv_pmos w=80u l=4u
XDA   SA SA VDDA VDDA sg13_lv_pmos w=80u l=4u
* 26 pF of pMOS gate across each diode (short fingers): the diode keeps 0.38
* of the sensed swing at f0. With all of it, its log rectified the swing
* (a's 1.35 times s1's) and servo 2 walked 1 mV at 0.46 I_f out, THD 1.9 to
* 5.8% (design notes 31). A cap passes no mean current.
XKY   VDDA SY VDDA VDDA sg13_lv_pmos w=1152u l=2u ng=48
XKS   VDDA SS VDDA VDDA sg13_lv_pmos w=1152u l=2u ng=48
XKA   VDDA SA VDDA VDDA sg13_lv_pmos w=1152u l=2u ng=48

* low-pass of the sensed voltages ahead of the RUN OTAs, about 30 kHz; the
* signal at f0 otherwise rectified in the slow RUN mirror (which passes the
* mean of the log of its current) and walked VQA2 3.4 mV in 70 us at
* 0.63 I_f out (tone tt). In CAL the loop is open and no signal comes.
XRFY  SY SYF VSS rhigh w=0.5u l=368u
XRFS  SS SSF VSS rhigh w=0.5u l=368u
XRFA  SA SAF VSS rhigh w=0.5u l=368u
XCFY  SYF VDDA cap_cmim w=57.7u l=57.7u
XCFS  SSF VDDA cap_cmim w=57.7u l=57.7u
XCFA  SAF VDDA cap_cmim w=57.7u l=57.7u
* the low-pass bypassed in OFF, WAIT and CAL, so the RUN OTAs enter RUN
* settled: unbypassed, their inputs were still 25 mV apart at the CAL to
* RUN edge and servo 1 walked 3 mV (design notes 34)
XBY1  SY CAL SYF VSS sg13_lv_nmos w=1u l=0.5u
XBY2  SY CLAMP SYF VSS sg13_lv_nmos w=1u l=0.5u
XBS1  SS CAL SSF VSS sg13_lv_nmos w=1u l=0.5u
XBS2  SS CLAMP SSF VSS sg13_lv_nmos w=1u l=0.5u
XBA1  SA CAL SAF VSS sg13_lv_nmos w=1u l=0.5u
XBA2  SA CLAMP SAF VSS sg13_lv_nmos w=1u l=0.5u

* servo integrators, one a section, on W1 and W2: servo 1 lowers W1 while
* s1 exceeds y, servo 2 lowers W2 while a exceeds s1
* RUN OTAs, on whenever VDDA is up, so their mirrors' gates never swing;
* pair bulk on VDDA, so W has room under its sources
XTR1  C1 PB VDDA VDDA sg13_lv_pmos w=0.9u l=70u     ; 46 nA at tt, RUN near 5 kHz with 16 pF: a leak at W counts against this current
XQA1  M1 SSF C1 VDDA sg13_lv_pmos w=40u l=10u
XQB1  W1 SYF C1 VDDA sg13_lv_pmos w=40u l=10u
XMD1  MB1 M1 VSS VSS sg13_lv_nmos w=1u l=100u     ; W/L 0.01: VGS over 4 V_T at the tail's current; 100 um2: M1 settles 10 us after power-up (at 400 um2 it still moved 25 us on, and W with it)
XMK1  M1 M1 MB1 VSS sg13_lv_nmos w=2u l=2u       ; self-cascode, top W/L 100 times the bottom's: both bottoms at one V_DS (plain, +7% from W = 0.2 to 0.6 V)
XMO1  MO1 M1 VSS VSS sg13_lv_nmos w=1u l=100u
XMP1  W1 M1 MO1 VSS sg13_lv_nmos w=2u l=2u
XCI1  VSS WZ1 cap_cmim w=103u l=103u    ; 16 pF: through the range stage's gain near 0.2 it acts as 80 pF at VQA; the model's inner node on VSS
XRI1  WZ1 W1 VSS rhigh w=0.5u l=16.6u     ; 45 kOhm: a zero near 0.22 MHz for the CAL loop (VQA's pole, the sense caps')
XTR2  C2 PB VDDA VDDA sg13_lv_pmos w=0.9u l=70u
XQA2  M2 SAF C2 VDDA sg13_lv_pmos w=40u l=10u
XQB2  W2 SSF C2 VDDA sg13_lv_pmos w=40u l=10u
XMD2  MB2 M2 VSS VSS sg13_lv_nmos w=1u l=100u
XMK2  M2 M2 MB2 VSS sg13_lv_nmos w=2u l=2u
XMO2  MO2 M2 VSS VSS sg13_lv_nmos w=1u l=100u
XMP2  W2 M2 MO2 VSS sg13_lv_nmos w=2u l=2u
XCI2  VSS WZ2 cap_cmim w=103u l=103u
XRI2  WZ2 W2 VSS rhigh w=0.5u l=16.6u
* CAL OTAs, on while CAL = 1, joined to W through switches whose source is
* on the OTA's side, so the OTA sets their drive: the pair's through a pMOS
* (gate CALB), the mirror's through an nMOS (gate CAL). In RUN the pair's
* sources go to VSS and the pMOS switch's gate to VDDA with W its source;
* the mirror's side is pulled to VDDA, so the nMOS switch sits at -0.5 V or
* less of VGS with W its source (fA at ff_hot; with that side floating at
* VSS it leaked 1 to 9 nA)
XTC1  TC1 PB VDDA VDDA sg13_lv_pmos w=2.4u l=4u     ; CAL near 1.1 us at tt, 1.8 us at ss_hot (stab)
XSC1  CC1 CALB TC1 VDDA sg13_lv_pmos w=0.5u l=0.13u
XCP1  CC1 CALB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQAc1 MC1 SS CC1 CC1 sg13_lv_pmos w=40u l=8u ng=4
XQBc1 QC1 SY CC1 CC1 sg13_lv_pmos w=40u l=8u ng=4
XMDc1 MBc1 MC1 VSS VSS sg13_lv_nmos w=4u l=8u
XMKc1 MC1 MC1 MBc1 VSS sg13_lv_nmos w=16u l=1u      ; top W/L 32 times the bottom's: at 4 times the bottoms sat at 60 mV, in triode, 7% apart
XMOc1 MOc1 MC1 VSS VSS sg13_lv_nmos w=4u l=8u
XMPc1 NC1 MC1 MOc1 VSS sg13_lv_nmos w=16u l=1u
XWP1  W1 CALB QC1 VDDA sg13_lv_pmos w=12u l=0.13u ng=2   ; the 12 um of off pMOS W had before (2u here, 10u on the mirror's side): its leak into W sets the RUN servo's point at the hot corners (with 2u: Q 12.9 at ff_hot, 13.3 before)
XWN1  W1 CAL NC1 VSS sg13_lv_nmos w=2u l=0.13u      ; a pMOS here, source on W (0.52 V at ss_cold), starved the mirror: CAL loop under unity gain
XWH1  NC1 CAL VDDA VDDA sg13_lv_pmos w=0.3u l=1u     ; to VDDA, not WR: the off mirror's leak moved WR 5 mV at ff_hot, Q 13.3 to 12.8
XTC2  TC2 PB VDDA VDDA sg13_lv_pmos w=2.4u l=4u
XSC2  CC2 CALB TC2 VDDA sg13_lv_pmos w=0.5u l=0.13u
XCP2  CC2 CALB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQAc2 MC2 SA CC2 CC2 sg13_lv_pmos w=40u l=8u ng=4
XQBc2 QC2 SS CC2 CC2 sg13_lv_pmos w=40u l=8u ng=4
XMDc2 MBc2 MC2 VSS VSS sg13_lv_nmos w=4u l=8u
XMKc2 MC2 MC2 MBc2 VSS sg13_lv_nmos w=16u l=1u
XMOc2 MOc2 MC2 VSS VSS sg13_lv_nmos w=4u l=8u
XMPc2 NC2 MC2 MOc2 VSS sg13_lv_nmos w=16u l=1u
XWP2  W2 CALB QC2 VDDA sg13_lv_pmos w=12u l=0.13u ng=2
XWN2  W2 CAL NC2 VSS sg13_lv_nmos w=2u l=0.13u
XWH2  NC2 CAL VDDA VDDA sg13_lv_pmos w=0.3u l=1u
* reset: W held at WR in OFF and WAIT
XZ1   W1 CLAMP WR VSS sg13_lv_nmos w=0.3u l=1u
XZ2   W2 CLAMP WR VSS sg13_lv_nmos w=0.3u l=1u
XWR   WR WR VDDA VDDA sg13_lv_pmos w=1.5u l=4u      ; WR within 80 mV of the sense diodes at every corner
XWRJ  WR NB VSS VSS sg13_lv_nmos w=0.3u l=6u

* range stages: VQA - VQ = R (I1 - I_b/2), bounded by +-R I_b/2 whatever W
* does: +-19 mV at tt, +-14 mV at ss_cold, +-25 mV at ff_hot (I_b from I_f
* and R of rppd, so PTAT as n V_T); at either bound each servo's sense
* drives W back, so no DC state holds a section dead or a servo at a rail.
* 10 pF across R: its noise at f0 down by 2.6
XGP1  GD1 W1 GT1 VSS sg13_lv_nmos w=2u l=0.5u
XGN1  GE1 WR GT1 VSS sg13_lv_nmos w=2u l=0.5u      ; into a diode as XGP1: both drains at one V_DS
XGE1  GE1 GE1 VDDA VDDA sg13_lv_pmos w=2u l=4u
XGT1a GT1 NB VSS VSS sg13_lv_nmos w=0.3u l=6u
XGT1b GT1 NB VSS VSS sg13_lv_nmos w=0.3u l=6u
XGD1  GD1 GD1 VDDA VDDA sg13_lv_pmos w=2u l=4u
XGO1  VQA1 GD1 VDDA VDDA sg13_lv_pmos w=2u l=4u
XGS1  VQA1 NB VSS VSS sg13_lv_nmos w=0.3u l=6u
XGR1  VQA1 VQ1 VSS rppd w=1u l=115u
XGC1  VQ1 VQA1 cap_cmim w=81.6u l=81.6u
XGP2  GD2 W2 GT2 VSS sg13_lv_nmos w=2u l=0.5u
XGN2  GE2 WR GT2 VSS sg13_lv_nmos w=2u l=0.5u
XGE2  GE2 GE2 VDDA VDDA sg13_lv_pmos w=2u l=4u
XGT2a GT2 NB VSS VSS sg13_lv_nmos w=0.3u l=6u
XGT2b GT2 NB VSS VSS sg13_lv_nmos w=0.3u l=6u
XGD2  GD2 GD2 VDDA VDDA sg13_lv_pmos w=2u l=4u
XGO2  VQA2 GD2 VDDA VDDA sg13_lv_pmos w=2u l=4u
XGS2  VQA2 NB VSS VSS sg13_lv_nmos w=0.3u l=6u
XGR2  VQA2 VQ2 VSS rppd w=1u l=115u
XGC2  VQ2 VQA2 cap_cmim w=81.6u l=81.6u
.ends adder_core
