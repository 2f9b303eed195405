.subckt pd_set VDD VDDA VSS PWR_ON VQ1 VQ2 PB

* header: 17 mV at 350 uA, ss_cold, 1.08 V; 0.09 uA off at ff_hot (l=0.13u
* would leak 0.3 uA at the width it needs)
XHDR VDDA HG VDD VDD sg13_lv_pmos w=100u l=0.3u ng=20
* 20 pF on VDDA: without it each clock edge's feedthrough into HG moved
* the rail and stalled the simulator
XCDA VDDA VSS cap_cmim w=115u l=115u
XHIP HG PWR_ON VDD VDD sg13_lv_pmos w=2u l=0.13u
XHIN HG PWR_ON VSS VSS sg13_lv_nmos w=1u l=0.13u

* VQ replica: one unit at I_f plus I_f R_Q (53 kOhm, PTAT): 0.42 V at tt,
* 0.44 V at ss_cold; the sections' cascodes on VQ give their units V_DS of
* 8 V_T and more at every corner
XRP  VR  PB  VDDA VDDA sg13_lv_pmos w=3u l=2u
XRQ  VR  VRU VSS rppd w=1u l=205u
XRN  VRU VRU VSS  VSS  sg13_lv_nmos w=40u l=1u

* buffers, one a section: its reference and clamp level
XB1 VR VQ1 VQ1 VDDA VSS PB pd_set_buf
XB2 VR VQ2 VQ2 VDDA VSS PB pd_set_buf
.ends pd_set

* unity-gain buffer (INN tied to OUT)
.subckt pd_set_buf INP INN OUT VDDA VSS PB
* tail I_f/2: slews 0.17 V/us into the 15 pF clamp load
XT   CS  PB  VDDA VDDA sg13_lv_pmos w=3u l=4u
* pair in weak inversion, bulk at the common source for headroom
XPA  X   INP CS  CS   sg13_lv_pmos w=40u l=2u ng=4
XPB  OUT INN CS  CS   sg13_lv_pmos w=40u l=2u ng=4
* mirror W/L 3 puts X near OUT: offset -4 to -9 mV over corners, harmless
* since VQ cancels between the conveyors
XNA  X   X   VSS VSS  sg13_lv_nmos w=12u l=4u
XNB  OUT X   VSS VSS  sg13_lv_nmos w=12u l=4u
* 1 pF: unloaded, the output node alone put the unity gain next to the
* mirror pole (50 degrees)
XCO  OUT VSS cap_cmim w=26u l=26u
.ends pd_set_buf
