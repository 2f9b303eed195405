.subckt ddcc_plus Y1 Y2 Y3 X XFB Z VDDA VSS NB
Xcore Y1 Y2 Y3 X XFB Z VDDA VSS NB ddcc_plus_core
.ends ddcc_plus

* V(XFB) = V(Y1) - V(Y2) + V(Y3), I(Z) = I(X), both sourced; X drives the
* units' cascodes, XFB is their gate
.subckt ddcc_plus_core Y1 Y2 Y3 X XFB Z VDDA VSS NB

* bias: PBI from one NB unit (I_f); every pMOS finger at most 10u wide (the
* kit's pMOS model loses current above about 20u a finger: 40u in one
* finger carried a sixth of 4 x 10u)
XMB0 PBI NB   VSS  VSS  sg13_lv_nmos w=1u l=2u
XMB1 PBI PBI  VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4
* VCP: VDDA - VCP about 0.65 V, so X and Z may rise to 0.8 V at ss_cold
XMB2 VCP NB   VSS  VSS  sg13_lv_nmos w=1u l=8u
XMB3 VCP VCP  VDDA VDDA sg13_lv_pmos w=1.5u l=4u
* VCN: the mirror's cascode gate
XMB4 VCN PBI  VDDA VDDA sg13_lv_pmos w=6u l=1u
XMB5 VCN VCN  VSS  VSS  sg13_lv_nmos w=0.4u l=2u

* stage 1: tails I_f; pairs in weak inversion, 40 um2 each for the
* offset (2.8% of a section's gain per mV); D side Y1, Y3, N side Y2, XFB
XTA CA PBI VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4
XTB CB PBI VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4
XA1 D Y1  CA CA sg13_lv_pmos w=40u l=1u ng=4
XA2 N Y2  CA CA sg13_lv_pmos w=40u l=1u ng=4
XB1 D Y3  CB CB sg13_lv_pmos w=40u l=1u ng=4
XB2 N XFB CB CB sg13_lv_pmos w=40u l=1u ng=4
* mirror: 64 um2 in weak inversion, the largest offset term; low, for the
* pair on the units' gates (0.05 V at ff_hot), where its cascodes run in
* triode
XMDC D   VCN DB  VSS sg13_lv_nmos w=8u l=0.5u
XMD  DB  D   VSS VSS sg13_lv_nmos w=32u l=2u ng=4
XMNC N   VCN NBT VSS sg13_lv_nmos w=8u l=0.5u
XMN  NBT D   VSS VSS sg13_lv_nmos w=32u l=2u ng=4

* stage 2: M5 at 1.25 mirror devices for 4 times their current puts N where
* D is (systematic offset under 0.4 mV)
XM5 G N   VSS  VSS  sg13_lv_nmos w=40u l=2u ng=5
XL5 G PBI VDDA VDDA sg13_lv_pmos w=48u l=1u ng=8
* CC 0.73 pF; the conveyor lags 0.1 rad at f0
XCC CCN G   cap_cmim w=22u l=22u
XRZ N   CCN VSS rppd w=0.5u l=50u     ; at 60 um conveyor A's loop kept 49.8 degrees at ff_cold (stab)

* driver and Z copy, cascoded on VCP: 30 uA within 0.6 V of V_SG
XMX  DX G   VDDA VDDA sg13_lv_pmos w=10u l=0.5u
XMXC X  VCP DX   VDDA sg13_lv_pmos w=10u l=0.5u
XMZ  DZ G   VDDA VDDA sg13_lv_pmos w=10u l=0.5u
XMZC Z  VCP DZ   VDDA sg13_lv_pmos w=10u l=0.5u
.ends ddcc_plus_core
