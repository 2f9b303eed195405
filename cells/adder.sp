* adder: ratioed low-voltage cascode mirror adder that closes the Aitpass loop.
*   y    = K2*(J - a) + K3*(I_f - i_in) + I_t      (current sourced out of YOUT; I_t ~ 0.19 I_f from PB)
*   IOUT = y copy, sunk by nMOS only (R10)          (current into IOUT, quiescent = y_dc)
* a = current sourced INTO FB by section 2 (DC I_f). i_in = current INTO IIN.
* K2 = NK2/31 (count of XK2_* and XC2_* instances, both must be equal);
* K3 = 2/31  (XM1_*: 31 input units, XK3Y_*: 2 units to YOUT, XK3C_*: 2 units to IOUT path).
* J  = 2 I_f (2 NB units) folds a onto the pMOS reference array, so the matched
*      arrays are pMOS (2.2 mV um against 3.9) and FB sits at VDDA - VSG (0.47 V
*      at ss_cold, 0.91 V at ff_hot: inside 0.3 V .. VDDA - 0.3 V).
* DC of y = (K2 + K3) I_f + I_t: 5.08 uA at tt with NK2 = 25 (the lead set K2 = 25/31 from the
* measured broken loop, sim ac tt); each unit added moves it by I_f/31, which XYT/XDT make up.
.subckt adder IIN FB YOUT IOUT VDDA VSS NB PB
Xcore IIN FB YOUT IOUT VDDA VSS NB PB X X adder_core
.ends adder

* adder_core has the regulated input's loop open between X (the common gate's
* drain, the loop's driving side) and XG (the gates of the input array and
* its K3 copies) so that the stab bench can break it; adder ties them.
.subckt adder_core IIN FB YOUT IOUT VDDA VSS NB PB X XG

* ---- bias: pMOS cascode gate VCP (shared by every pMOS cascode and the input common gate)
XNB1  VCP NB VSS VSS sg13_lv_nmos w=1u l=8u      ; I_f/4 from NB, bias only
XPB1  VCP VCP VDDA VDDA sg13_lv_pmos w=0.3u l=3u  ; VSG = VSG(cascode) + 0.3 V: leaves 0.3 V VSD on the arrays
* ---- bias: nMOS cascode gate VCN for the IOUT pin (diode stack: falls to VSS in power-down)
XPB2  VCN PB VDDA VDDA sg13_lv_pmos w=3u l=8u    ; I_f/4 from PB
XNB2  VCN VCN VN1 VSS sg13_lv_nmos w=0.5u l=0.5u ; replica of XJC/XIXC at 1/8 width, same density
XNB3  VN1 VN1 VSS VSS sg13_lv_nmos w=3u l=8u     ; 3x wider NB replica: VDS(J, I_X) ~ VGS(NB) - 0.1 V, so the J and I_X cascodes stay saturated at FB = 0.47 V (ss_cold)
* ---- bias: VCO, gate of the IOUT-mirror cascodes (XDC, XNCI); diode stack, 0 V in power-down
XPB3  VCO PB VDDA VDDA sg13_lv_pmos w=3u l=8u    ; I_f/4 from PB
XNB4  VCO VCO VN2 VSS sg13_lv_nmos w=1u l=0.5u   ; replica of XNCI/XDC at 1/4 density
XNB5  VN2 VN2 VSS VSS sg13_lv_nmos w=4u l=4u     ; 4x wider than an XD unit: VDS(XD, XO) = VGS(D) - ~0.08 V
* ---- FB fold: J = 2 I_f sinks, reference array supplies J - a
XJ1   FJ NB VSS VSS sg13_lv_nmos w=1u l=2u      ; NB unit, I_f
XJ2   FJ NB VSS VSS sg13_lv_nmos w=1u l=2u      ; NB unit, I_f
XJC   FB VCN FJ VSS sg13_lv_nmos w=4u l=0.5u    ; cascode: J output resistance >> 1/gm(ref) = 21 kOhm, VDS(J) ~ VDS(NB diode)
* reference array: 31 pMOS units, 0.16 uA each, VSG-Vt ~0.2 V; min W keeps C(G) small for the FB pole
XR_1    RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_2    RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_3    RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_4    RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_5    RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_6    RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_7    RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_8    RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_9    RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_10   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_11   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_12   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_13   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_14   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_15   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_16   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_17   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_18   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_19   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_20   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_21   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_22   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_23   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_24   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_25   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_26   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_27   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_28   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_29   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_30   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XR_31   RD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XCR   FB VCP RD VDDA sg13_lv_pmos w=2u l=0.5u    ; LV cascode of the reference (drain = gate node FB)
* K2 array to YOUT: 25 units (K2 = 25/31). Change K2 by adding/removing XK2_* AND XC2_* lines.
XK2_1   KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_2   KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_3   KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_4   KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_5   KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_6   KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_7   KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_8   KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_9   KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_10  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_11  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_12  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_13  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_14  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_15  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_16  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_17  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_18  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_19  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_20  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_21  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_22  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_23  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_24  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XK2_25  KD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XCK   YOUT VCP KD VDDA sg13_lv_pmos w=2u l=0.5u  ; same density as XCR: VSD(K2) = VSD(ref)
* K2 copy for the IOUT path: 25 units, same count as XK2_*
XC2_1   CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_2   CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_3   CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_4   CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_5   CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_6   CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_7   CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_8   CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_9   CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_10  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_11  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_12  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_13  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_14  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_15  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_16  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_17  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_18  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_19  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_20  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_21  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_22  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_23  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_24  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XC2_25  CD FB VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XCC   D VCP CD VDDA sg13_lv_pmos w=2u l=0.5u
* ---- regulated input (flipped-voltage-follower, pMOS): Zin = 1/(gm(MC) (1+T))
XIE   IIN PB VDDA VDDA sg13_lv_pmos w=3u l=2u   ; PB unit: I_f of DC into IIN so MC runs at 2 I_f
XMC   X VCP IIN VDDA sg13_lv_pmos w=15.5u l=0.5u  ; common gate, 2 I_f, weak inversion: gm ~0.2 mS
XIX1  XJ NB VSS VSS sg13_lv_nmos w=1u l=2u     ; NB unit, I_X = 2 I_f total
XIX2  XJ NB VSS VSS sg13_lv_nmos w=1u l=2u     ; NB unit, I_X = 2 I_f total
XIXC  X VCN XJ VSS sg13_lv_nmos w=4u l=0.5u    ; cascode: raises the FVF loop gain, VDS(I_X) ~ VDS(NB)
XCX   X VDDA cap_cmim w=25u l=25u                 ; 0.94 pF: puts the loop's UGF (~5 MHz) under the IIN pole (2 pF source): PM > 60
* input array: 31 pMOS units, I_f total (0.16 uA each)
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
* K3 copies: 2 units to YOUT, 2 units to the IOUT path
XK3Y_1 K3Y XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XK3Y_2 K3Y XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XC3Y  YOUT VCP K3Y VDDA sg13_lv_pmos w=0.5u l=0.5u ; density of XMC: VSD(K3) = VSD(M1)
XK3C_1 K3C XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XK3C_2 K3C XG VDDA VDDA sg13_lv_pmos w=0.3u l=4u
XC3C  D VCP K3C VDDA sg13_lv_pmos w=0.5u l=0.5u
* ---- DC trim of y from PB: restores y_dc = I_f lost by the J sinks running at VDS below the NB diode's
XYT   YOUT PB VDDA VDDA sg13_lv_pmos w=2.3u l=8u   ; ~0.19 I_f into YOUT: (1 - K2 - K3) I_f with K2 = 25/31
XDT   D PB VDDA VDDA sg13_lv_pmos w=2.3u l=8u      ; same into the IOUT copy node
* ---- IOUT path: D carries a copy of y; nMOS 1:1 mirror, cascoded, to IOUT
XD1   DD D VSS VSS sg13_lv_nmos w=1u l=4u       ; 4 units, y/4 each
XD2   DD D VSS VSS sg13_lv_nmos w=1u l=4u       ; 4 units, y/4 each
XD3   DD D VSS VSS sg13_lv_nmos w=1u l=4u       ; 4 units, y/4 each
XD4   DD D VSS VSS sg13_lv_nmos w=1u l=4u       ; 4 units, y/4 each
XDC   D VCO DD VSS sg13_lv_nmos w=4u l=0.5u   ; LV cascode of the D diode: XD and XO see the same VDS, gm only
XO1   OD D VSS VSS sg13_lv_nmos w=1u l=4u
XO2   OD D VSS VSS sg13_lv_nmos w=1u l=4u
XO3   OD D VSS VSS sg13_lv_nmos w=1u l=4u
XO4   OD D VSS VSS sg13_lv_nmos w=1u l=4u
XNCI  IOUT VCO OD VSS sg13_lv_nmos w=4u l=0.5u   ; pin device, gate on a diode stack (0 V in power-down)
.ends adder_core
