* ap_section: first-order companding all-pass, H(s) = -(s - w0)/(s + w0)
*
* State-space companding (log domain) on nMOS exponential units in weak
* inversion, two DDCC+ and one grounded cap_cmim.
*   compressor:  v_u = n V_T ln(u/I_S)                  (diode at IN)
*   conveyor A:  V_XA = VQ - VC + v_u   ->  I_XA = I_f u/x   (into VC)
*   state:       C dVC/dt = I_XA - I_f                  (sink from IF)
*   conveyor B:  V_XB = VC - VQ + VF2   ->  I_XB = 2x   (expander, Z to OUT)
*   output:      OUT sources 2x - u                     (u copy sinks u)
* with x = I_f exp((VC - VQ)/(n V_T)), VF2 the two-unit diode at 2 I_f. So
* dx/dt = w0 (u - x), w0 = I_f/(C n V_T), and 2x - u is the all-pass.
* VQ is any quiet DC level (from pd_set): it cancels between the conveyors
* and only sets VC's rest voltage, high enough for a cascoded I_f sink;
* it is also the level the clamp holds VC at until the counted wait ends.
* Each conveyor's pairs sit balanced at rest: (VQ, VC) and (v_u, V_X).
*
* Ports: IN (input current u, sourced in), OUT (2x - u, sourced out), IF
* (I_f sourced in by ptat_ref), IF2 (2 I_f sourced in), VQ, CLAMP (VDD-level
* logic, 1 = hold VC at VQ), NB (bias of the conveyors).
.subckt ap_section IN OUT VDDA VSS IF IF2 VQ VQA CLAMP NB

* --- exponential units: one device, one current density (R1) ---------------
* unit sg13_lv_nmos w=40u l=1u: 5 uA at V_GS 0.155 V (tt), gm/I 28/V (n 1.38),
* weak inversion at rest; 40 um2 (sigma V_T 0.62 mV, first cut), Cgg 90 fF,
* so the compressor node (two units and conveyor A's Y3 gate) stays near
* 0.3 pF: its pole 1/(2 pi 7 kOhm 0.3 pF), about 75 MHz, over 50 f0 (R15).
* Devices carrying 2 I_f (expander, VF2 diode) are two separate units.
XMc  IN  IN  VSS VSS sg13_lv_nmos w=40u l=1u
XMu  MU  IN  VSS VSS sg13_lv_nmos w=40u l=1u
XMx  XA  XA  VSS VSS sg13_lv_nmos w=40u l=1u
XMe1 XB  XB  VSS VSS sg13_lv_nmos w=40u l=1u
XMe2 XB  XB  VSS VSS sg13_lv_nmos w=40u l=1u
XMf1 VF2 VF2 VSS VSS sg13_lv_nmos w=40u l=1u
XMf2 VF2 VF2 VSS VSS sg13_lv_nmos w=40u l=1u

* --- u copy's cascode ----------------------------------------------------------
* The unit's drain current rises 5.6% per 50 mV of V_DS (DIBL at l=1u), so the
* u copy must see the compressor's V_DS. Its cascode MUC holds MU near VF2
* (the compressor's rest voltage): its gate VCG is the same cascode device,
* diode-connected at the same current density, stacked on the VF2 diode and
* fed by IF2. Into section 2's load (the adder's FB, about 0.7 V) it is a
* true cascode; into section 1's load (the next compressor, about 0.16 V) it
* runs in triode and leaves MU near the next compressor's voltage.
* w=20u l=0.5u: V_GS 0.19 V at 5 uA, weak inversion, MU's pole over 300 MHz.
XMuc  OUT IF2 MU  VSS sg13_lv_nmos w=20u l=0.5u
XMcd1 IF2 IF2 VF2 VSS sg13_lv_nmos w=20u l=0.5u
XMcd2 IF2 IF2 VF2 VSS sg13_lv_nmos w=20u l=0.5u

* --- conveyors -------------------------------------------------------------------
*       Y1  Y2  Y3  X   Z
XDA     VQA VC  IN  XA  VC  VDDA VSS NB ddcc_plus
XDB     VC  VQ  VF2 XB  OUT VDDA VSS NB ddcc_plus

* --- state capacitor -----------------------------------------------------------------
* C sets w0 = I_f/(C n V_T): 18 pF by the formula; the conveyors' excess
* phase lowers f0, so C is cut to put the macro's typical f0 at 1.29 MHz
* (measured by the ac bench, not computed). 1.5 fF/um2.
XC VC VSS cap_cmim w=107.5u l=107.5u

* --- I_f sink from VC ------------------------------------------------------------------
* IF (I_f from ptat_ref) into a cascoded nMOS mirror; the sink's output
* resistance is a leak at VC, which lowers the section's gain by
* (n V_T/I_f)/R_out: over 1 MOhm keeps that under 0.7%. Bottom devices
* w=20u l=8u (160 um2: sigma 0.3 mV, moderate inversion, V_GS 0.26 V).
* The cascodes are the u copy's cascode device on the same gate (IF2, the
* cascode-gate diodes above VF2) at the same current density, so their
* sources sit at VF2 (0.1 to 0.3 V over corners, 0.155 V at tt): the bottom
* devices' V_DS tracks the exponential units' V_GS, and VC needs only
* VF2 + 0.1 V, which VQ = V_GS(unit) + I_f R_Q (pd_set) keeps.
XMbi IFC  IF  VSS VSS sg13_lv_nmos w=20u l=8u
XMci IF   IF2 IFC VSS sg13_lv_nmos w=20u l=0.5u
XMbo SC   IF  VSS VSS sg13_lv_nmos w=20u l=8u
XMco VC   IF2 SC  VSS sg13_lv_nmos w=20u l=0.5u

* --- clamp: holds VC at VQ while CLAMP = 1 (power-down and the counted wait) --
* w=2u l=0.13u: 1.5 kOhm on at 1.08 V, so 15 pF settles in 0.1 us once VQ is
* up; channel charge about 2 fC, 0.15 mV on C at release.
XMsw VC CLAMP VQ VSS sg13_lv_nmos w=2u l=0.13u
.ends ap_section
