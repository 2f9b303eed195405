* ptat_ref: PTAT bias reference of Aitpass (IHP SG13G2, sg13_lv devices).
*
* Subthreshold nMOS beta multiplier with an rppd resistor in the source of the
* wide device: I_f = V_T ln(K) / R, K = 8, bulk of M2 at VSS so n drops out.
* Outputs:
*   PB   gate at which the pMOS unit w=3u l=2u (source VDDA) carries I_f
*        (the core's own diode, an output unit of the same W/L: the PB unit
*        carries I_f within 3% at every corner)
*   NB   gate at which the nMOS unit w=1u l=2u carries I_f (own branch)
*   IFA, IF2A, IFB, IF2B  sourced currents I_f, 2 I_f, I_f, 2 I_f into the
*        sections' diode-connected nMOS (0.1 to 0.35 V); every current is an
*        instance of one large output unit on PB, IF2 two separate units.
* EN (VDD level logic): 1 = run, 0 = power-down (PB to VDDA, NB and the core
* gate to VSS, start-up off, no current).
* Start-up is static: a sense device on the core's own nMOS gate holds the
* injector off while the core carries current; while the core is dead a weak
* pull-up turns the injector on and it pulls PB down.
* Core current: 3 x I_f (two core branches and the NB branch) = 15 uA at tt.
*
.subckt ptat_ref VDDA VSS EN IFA IF2A IFB IF2B NB PB

* ---- core ------------------------------------------------------------------
* pMOS mirror: two output units (w=11.7u l=7.5u, see below), so the outputs
* copy the core current; MP2 is the diode that defines PB. At PB the PB unit
* w=3u l=2u carries I_f within a few %. l=7.5u for a low VSD sensitivity:
* MP1's VSD follows VDDA, MP2's does not (about +-1.5% of I_f over supply).
XMP1 NC   PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XMP2 PB   PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
* nMOS cascodes: MNC1 is diode-connected above M1; MNC2 (gate NC) is 3 times
* wider, so M2's drain sits n V_T ln 3, about one V_R, above NG: M1 and M2
* then see about the same VDS (DIBL matched) and M2 stays saturated at
* ff_hot where NG is only 90 mV. Without them I_f moved -8% to +8% with
* process (M2's drain at PB, M1's at NG).
XMNC1 NC  NC NG   VSS  sg13_lv_nmos w=8u l=0.5u
XMNC2 PB  NC ND   VSS  sg13_lv_nmos w=24u l=0.5u
* M1: W/L 40 at 5 uA is weak to moderate inversion; l=1u for matching and
* low DIBL.
XMN1 NG   NG VSS  VSS  sg13_lv_nmos w=80u l=1u ng=8
* M2: K = 8 times M1 (area matching not critical: 0.5 mV sigma of the pair
* against about 70 mV across R is under 1% of I_f).
XMN2 ND   NG NS   VSS  sg13_lv_nmos w=720u l=1u ng=72
* R: V_T ln(8) / I_f would be 10.8 kOhm in pure weak inversion; M1's
* moderate inversion raises the delta-VGS to about 2.7 V_T, so R = 14 kOhm
* (rppd 260 ohm/sq), length tuned for I_f = 5.00 uA at the outputs at tt.
XR1  NS   VSS VSS rppd w=1u l=48u

* ---- NB branch: one output unit into the NB unit diode --------------------
XMP3 NB   PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XMN3 NB   NB VSS  VSS  sg13_lv_nmos w=1u l=2u

* ---- outputs: one output unit = w=11.7u l=7.5u on PB (W/L of the PB unit,
* 88 um2: sigma(Vt) 0.23 mV, gm/I 6.8/V, 0.16% per unit, 0.19% for
* IF2/(2 IF)). Separate instances for matching (no m=).
XOA1 IFA  PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XOA2 IF2A PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XOA3 IF2A PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XOB1 IFB  PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XOB2 IF2B PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u
XOB3 IF2B PB VDDA VDDA sg13_lv_pmos w=11.7u l=7.5u

* ---- enable --------------------------------------------------------------
* ENB on VDDA; EN may sit a few mV above VDDA, which keeps MIP fully off.
XMIP ENB  EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
XMIN ENB  EN VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u
* pull-offs: PB to VDDA (gate EN directly), NB and NG to VSS.
XMOFP PB  EN  VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMOFN NB  ENB VSS  VSS  sg13_lv_nmos w=1u l=0.13u
XMOFG NG  ENB VSS  VSS  sg13_lv_nmos w=1u l=0.13u
* NC to VSS turns MNC2 off: the stack MNC2-M2 then leaks nothing into PB.
XMOFC NC  ENB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---- static start-up --------------------------------------------------------
* MSX: weak pull-up of X (long pMOS, about 0.15 uA), off in power-down (gate
* ENB). This is the start-up's only standing current while the core runs.
XMSX X    ENB VDDA VDDA sg13_lv_pmos w=0.15u l=40u
* MSS: senses the core: a W/L 10 copy of M1 (M1/4) sinks up to I_core/4, so
* it beats the pull-up once the core carries about 0.6 uA (12%), and holds X
* within a few mV of VSS at full current (injector off).
XMSS X    NG  VSS  VSS  sg13_lv_nmos w=20u l=1u
* MSXO: holds X low in power-down.
XMSXO X   ENB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
* MSI: injector, pulls PB down while X is high; off once the core runs.
XMSI PB   X   VSS  VSS  sg13_lv_nmos w=0.5u l=1u
.ends ptat_ref
