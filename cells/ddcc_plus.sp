* ddcc_plus: differential difference current conveyor, positive (DDCC+)
*
*   V(X) = V(Y1) - V(Y2) + V(Y3)      I(Z) = I(X)   (both sourced, class A)
*
* Ports: Y1 Y2 Y3 X Z VDDA VSS NB
*   Y1, Y2   one pMOS pair, common mode at VQ (0.26 to 0.42 V over corners)
*   Y3, X    the other pair, common mode at an exponential unit's V_GS
*            (0.07 to 0.30 V)
*   X        sources I_X into diode-connected exponential units (one or two
*            sg13_lv_nmos w=40u l=1u): 1.5 to 30 uA, 5 or 10 uA at rest
*   Z        cascoded copy of I_X, sourced into the state capacitor (about
*            0.3 V) or into the next block (0.15 to 0.9 V)
*   NB       gate voltage at which sg13_lv_nmos w=1u l=2u carries I_f
*
* Topology (a two-stage amplifier with a conveyor output):
*   stage 1: two pMOS pairs in weak inversion (bulk at their common source
*            for headroom), their drains summed on a low-voltage cascode nMOS
*            mirror (this kit's nMOS output resistance is only 0.2 to 0.5 MOhm
*            at any length, so the mirror is cascoded: stage gain about 40);
*   stage 2: nMOS common source M5 with a pMOS source load (gain about 30);
*   output:  pMOS driver MX into the X diode, its matched copy MZ into Z, both
*            cascoded on VCP so they see the same V_SD (I_Z/I_X).
* Miller compensation CC with nulling resistor RZ from G to N. The unity-gain
* frequency gm1/CC follows the tail current (I_f, weak inversion) over a
* cmim capacitor, as w0 follows I_f over the state cmim: the conveyor's phase
* at f0 tracks w0 over corners. Loop gain 57 dB at rest (tt); unity gain
* 41 MHz, 80 degrees at rest, 70 degrees at 0.3 I_f (fixture
* benches/blocks/ddcc_plus_tb.sp).
*
* ddcc_plus_core has the feedback gate XFB as a pin so that a bench can break
* the X loop (stab bench); ddcc_plus ties XFB to X.

.subckt ddcc_plus Y1 Y2 Y3 X XFB Z VDDA VSS NB
Xcore Y1 Y2 Y3 X XFB Z VDDA VSS NB ddcc_plus_core
.ends ddcc_plus

.subckt ddcc_plus_core Y1 Y2 Y3 X XFB Z VDDA VSS NB
* --- bias from NB -----------------------------------------------------------
* PBI: one NB unit (I_f) into a pMOS diode; the tails and M5's load copy it.
XMB0 PBI NB   VSS  VSS  sg13_lv_nmos w=1u l=2u
XMB1 PBI PBI  VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4
* VCP: a quarter unit (w=1u l=8u at NB, about 1.2 uA) into a long narrow pMOS
* diode: VDDA - VCP about 0.9 V at tt, so the drivers keep 0.3 V of V_SD and
* the cascodes stay saturated with X at 0.07 V and Z up to 0.9 V.
XMB2 VCP NB   VSS  VSS  sg13_lv_nmos w=1u l=8u
XMB3 VCP VCP  VDDA VDDA sg13_lv_pmos w=1.5u l=4u
* VCN: a quarter of PBI into a narrow nMOS diode: the mirror's cascode gate,
* leaving the bottom devices about 0.12 V of V_DS.
XMB4 VCN PBI  VDDA VDDA sg13_lv_pmos w=6u l=1u
XMB5 VCN VCN  VSS  VSS  sg13_lv_nmos w=0.4u l=2u

* --- stage 1 ------------------------------------------------------------------
* tails: I_f each (2.5 uA per pair device at rest)
XTA CA PBI VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4
XTB CB PBI VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4
* pairs w=20u l=0.5u: weak inversion at 2.5 uA (gm/I about 25/V, so gm1 sets
* a tracking unity gain); 10 um2 (sigma 0.7 mV each, first cut); Y3's gate
* adds about 50 fF to the section's compressor node.
* D side: Y1 and Y3 (a rise there lowers D, raises N, raises X);
* N side: Y2 and the X feedback.
XA1 D Y1  CA CA sg13_lv_pmos w=40u l=1u ng=4
XA2 N Y2  CA CA sg13_lv_pmos w=40u l=1u ng=4
XB1 D Y3  CB CB sg13_lv_pmos w=40u l=1u ng=4
XB2 N XFB CB CB sg13_lv_pmos w=40u l=1u ng=4
* low-voltage cascode mirror: bottom w=4u l=1u (moderate inversion, V_GS
* about 0.3 V, V_DSsat about 0.1 V), cascodes w=8u l=0.5u on VCN. D and N
* stay under 0.45 V, below the pairs' gates plus |V_T,p| with Y3 at 0.07 V.
XMDC D   VCN DB  VSS sg13_lv_nmos w=8u l=0.5u
XMD  DB  D   VSS VSS sg13_lv_nmos w=32u l=2u ng=4
XMNC N   VCN NBT VSS sg13_lv_nmos w=8u l=0.5u
XMN  NBT D   VSS VSS sg13_lv_nmos w=32u l=2u ng=4

* --- stage 2 ------------------------------------------------------------------
* M5 on N, load 2 I_f from PBI. Its width (1.2 mirror devices, not the 2 its
* current suggests) sets N where D sits, which nulls the systematic offset:
* under 0.3 mV over the load range at tt.
XM5 G N   VSS  VSS  sg13_lv_nmos w=40u l=2u ng=5
XL5 G PBI VDDA VDDA sg13_lv_pmos w=48u l=1u ng=8
* CC 0.22 pF (12u x 12u) sets the unity gain near 40 MHz (30 f0): the
* conveyor adds about 0.05 rad at f0, tracking w0 (see above). RZ 31 kOhm
* (rppd w=0.5u l=60u) puts the zero over the unity gain: 80 degrees.
XCC CCN G   cap_cmim w=20u l=20u
XRZ N   CCN VSS rppd w=0.5u l=60u

* --- driver and Z copy -----------------------------------------------------------
* w=10u l=0.5u: 30 uA within 0.6 V of V_SG (two-unit load at its peak);
* separate matched instances, cascodes w=10u l=0.5u on VCP.
XMX  DX G   VDDA VDDA sg13_lv_pmos w=10u l=0.5u
XMXC X  VCP DX   VDDA sg13_lv_pmos w=10u l=0.5u
XMZ  DZ G   VDDA VDDA sg13_lv_pmos w=10u l=0.5u
XMZC Z  VCP DZ   VDDA sg13_lv_pmos w=10u l=0.5u
.ends ddcc_plus_core
