* pd_set: power-down set of Aitpass (IHP SG13G2, sg13_lv devices).
*
*  - Header: pMOS from VDD to the switched rail VDDA, on while PWR_ON = 1
*    (VDD-level logic; one inverter on VDD drives its gate).
*  - Bias replica: VR, the sections' state reference VQ. Each section's
*    state capacitor rests at VQ (its conveyors take VC - VQ as the state),
*    and its clamp holds it there until the counted wait ends. VR is one
*    exponential unit's gate voltage at I_f (as the sections' units) plus
*    I_f through an rppd resistor: the unit's V_GS falls with temperature and
*    process, the I_f R term rises (PTAT), so VR stays within 0.26 to 0.40 V
*    over corners: high enough for the sections' cascoded I_f sinks (which
*    need VR - V_GS(unit) = I_f R over about 0.1 V), low enough for the
*    conveyors' pMOS pairs at 1.06 V.
*  - Two unity-gain buffers (5-transistor OTAs, pMOS input, output on the
*    mirror's far side) copy VR onto VQ1 and VQ2. They run whenever VDDA is
*    up: VQ is the sections' reference while they run, and their clamp level
*    while CLAMP = 1.
* Current from VDDA: replica I_f + two tails of I_f/2 = 10 uA.
*
.subckt pd_set VDD VDDA VSS PWR_ON VQ1 VQ2 PB

* ---- header ----------------------------------------------------------------
* 20 mV drop at 350 uA, ss_cold, 1.08 V needs 63 um at l=0.2u or 86 um at
* l=0.3u; l=0.3u w=100u: 17 mV there, off-current 0.09 uA at ff_hot (l=0.13u
* would leak 0.3 uA at the width it needs).
XHDR VDDA HG VDD VDD sg13_lv_pmos w=100u l=0.3u ng=20
* VDDA decoupling: 20 pF cap_cmim (115 um square). Without it VDDA was a
* node of device capacitances only, behind a switch carrying 270 uA, and every
* clock edge's feedthrough into the header's gate moved it (and stalled the
* simulator). The header charges it in a few ns at wake-up.
XCDA VDDA VSS cap_cmim w=115u l=115u
* gate driver on VDD: PWR_ON = 1 -> HG = 0 (header on). Gate about 0.4 pF:
* the pull-down turns it on in a few ns, the pull-up turns it off.
XHIP HG PWR_ON VDD VDD sg13_lv_pmos w=2u l=0.13u
XHIN HG PWR_ON VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- bias replica -----------------------------------------------------------
* PB unit (w=3u l=2u) carries I_f into R_Q and the unit below it.
XRP  VR  PB  VDDA VDDA sg13_lv_pmos w=3u l=2u
* R_Q: rppd w=1u l=110u, about 30 kOhm: I_f R_Q = 0.15 V at tt (0.12 V at
* ss_cold, 0.19 V at ff_hot), so VR = 0.31 V at tt.
XRQ  VR  VRU VSS rppd w=1u l=205u
* one exponential unit exactly as in the sections (w=40u l=1u, one finger).
XRN  VRU VRU VSS  VSS  sg13_lv_nmos w=40u l=1u

* ---- buffers ------------------------------------------------------------------
XB1 VR VQ1 VQ1 VDDA VSS PB pd_set_buf
XB2 VR VQ2 VQ2 VDDA VSS PB pd_set_buf
.ends pd_set

* Buffer amplifier: 5-transistor OTA; pd_set ties INN to OUT (unity gain).
* INP is the non-inverting input (the replica), OUT drives the 15 pF clamp.
.subckt pd_set_buf INP INN OUT VDDA VSS PB
* tail I_f/2: PB unit at double length (2.55 uA at tt). Slew into 15 pF:
* 0.17 V/us; 0.2 to 0.3 V of charge in 1.2 to 1.8 us.
XT   CS  PB  VDDA VDDA sg13_lv_pmos w=3u l=4u
* input pair, weak inversion (gm/I near 28/V), 40 um2 each: sigma(Vos)
* 0.35 mV; bulk at the common source for headroom (VR 0.3 V at ss_cold).
XPA  X   INP CS  CS   sg13_lv_pmos w=40u l=2u ng=4
XPB  OUT INN CS  CS   sg13_lv_pmos w=40u l=2u ng=4
* mirror load: X sits at the mirror's VGS, OUT at VR (0.1 V at ff_hot, where
* the output device leaves saturation and the loop gain falls to 15 dB). W/L
* 3 puts X near VR so both sides see about the same VDS: systematic offset
* -0.8 to +1.4 mV over corners (W/L 2.5: +2.9 mV at ff_hot; W/L 10: -10.7).
* 48 um2 each: 0.56 mV sigma referred to the input.
XNA  X   X   VSS VSS  sg13_lv_nmos w=12u l=4u
XNB  OUT X   VSS VSS  sg13_lv_nmos w=12u l=4u
* output capacitor: unloaded, the output node alone (0.35 pF) put the unity
* gain at 21 MHz next to the mirror pole: 50 degrees. 1 pF (cap_cmim
* 26u x 26u) lowers it to about 5 MHz. With the 15 pF clamp load it is
* single-pole (zero of 5 kOhm and 15 pF at 2.1 MHz above unity gain).
XCO  OUT VSS cap_cmim w=26u l=26u
.ends pd_set_buf
