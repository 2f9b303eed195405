> Note (lead): since these notes, K2 is 25/31 (set from the measured broken
> loop, `doc/design-notes.md` failure 6), the y_dc trim XYT/XDT is w=2.3u
> l=8u (0.19 I_f) to keep y_dc at I_f, and the cell is a wrapper `adder`
> around `adder_core`, whose regulated-input loop is open between X and XG
> for the stab bench and the block bench (which no longer holds a copy of
> the cell). The figures below are the first cut's, at K2 = 29/31.

# adder: notes (first cut)

Cell `cells/adder.sp`, `.subckt adder IIN FB YOUT IOUT VDDA VSS NB PB`. Bench
`benches/blocks/adder_tb.sp` (run it with PDK=ihp-sg13g2 ngspice -b, .spiceinit alongside).

## What it computes

- y (current out of YOUT into section 1's compressor) = K2 (J - a) + K3 (I_f - i_in) + I_t
  - a: current that section 2 sources into FB (DC I_f)
  - i_in: current into IIN
  - J = 2 I_f: two NB units, cascoded
  - I_t = about I_f/16 from PB (XYT): a DC trim
  - So y_ac = -K2 a_ac - K3 i_in, and the input term is negative.
- Quiescent y is about (K2 + K3 + 1/16) I_f: 5.05 uA at tt with K2 = 29/31.
- IOUT sinks a class-A copy of +y through nMOS devices only (R10):
  - it is the y copy at node D, passed through an nMOS 1:1 low-voltage-cascode mirror
  - quiescent part = y_dc, 5.07 uA at tt
- FB is a pMOS diode node, FB = VDDA - VSG. It measured 0.47 V at ss_cold and 0.91 V at ff_hot.

## How K2 and K3 are set

- K2 = N/31:
  - the 31 `XR_*` lines form the reference array; do not touch them
  - N is the number of `XK2_*` lines (to YOUT) and, equally, of `XC2_*` lines (the IOUT copy)
  - Now N = 29, measured K2 = 0.9341 against 29/31 = 0.9355 at tt.
- To change K2, add or delete the same number of `XK2_*` and `XC2_*` lines, with the same unit `w=0.15u l=1.5u`.
- The R14 fault is N = 31.
- y_dc moves by about 1/31 I_f for each unit added.
- K3 = 2/31:
  - 31 `XM1_*` input units
  - 2 `XK3Y_*` (to YOUT) and 2 `XK3C_*` (the IOUT copy).
  - Measured 0.0628 at tt, -2.7% from 2/31, from the input stage's finite loop gain and the VSD mismatch.

## Sizing and reasons

- Fold: a current into FB and a pMOS reference. This gives:
  - pMOS matched arrays (2.2 mV um)
  - FB well inside 0.3 to VDDA-0.3 V
  - the K2 output sourcing straight into YOUT
- YOUT sits at 0.1 to 0.3 V, which leaves no room for an nMOS sink. So every term into YOUT is a cascoded pMOS source.
- Units are pMOS `w=0.15u l=1.5u`, 0.16 uA each (VSG - Vt about 0.2 V).
  - The FB node carries 89 units of gate (ref, K2 and IOUT copy).
  - It measured f3dB of 51 MHz at tt and 40 MHz at ff_hot.
- Low-voltage cascodes (XCR, XCK, XCC) use one VCP. VSD(K2) = VSD(ref) to within a few mV.
- The J and I_X sinks are cascoded (XJC, XIXC), because:
  - without a cascode, the r_o of J (0.7 MOhm) against 1/gm(ref) (21 kOhm) lost 3.6% of K2
  - and channel-length modulation put y_dc 7% high.
- Regulated input: a pMOS flipped-voltage follower.
  - Common gate XMC carries 2 I_f; its gate is VCP.
  - The input array XM1 carries I_f (push-pull 3 uA).
  - XIE adds I_f of DC into IIN.
  - XCX is a 0.94 pF cap_cmim on X. It sets the UGF at about 5 MHz, under the pole of IIN's 2 pF source.
- IOUT path: D is a low-voltage-cascode nMOS diode, 4 units of 1u/4u, mirrored 1:1 to IOUT by XO and XNCI.
  - XNCI is the pin device. Its gate VCO is a diode stack, which falls to VSS when PB and VDDA are gone.
  - XO's gate is the diode node D.
- Current: 28.5 uA from VDDA at tt (budget 60).

## Measured (adder_tb, schematic)

| corner | k2 | fb_deg | k3 | zin kOhm | pm_deg | y_dc uA | iout_q uA | iout_gain | idd uA | ipd uA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 0.9341 | 178.28 | 0.0628 | 1.76 | 65.7 | 5.05 | 5.07 | 0.9995 | 28.5 | 0.0003 |
| ss_cold 1.06 V -40 C | 0.9300 | 178.52 | 0.0626 | 1.13 | 67.5 | 5.02 | 5.03 | 0.9994 | 28.3 | 0.000001 |
| ss_hot 1.06 V 105 C | 0.9315 | 177.91 | 0.0617 | 2.21 | 70.2 | 4.97 | 4.99 | 1.0006 | 27.8 | 0.002 |
| ff_cold 1.32 V -40 C | 0.9357 | 178.51 | 0.0634 | 1.18 | 61.9 | 5.11 | 5.13 | 1.0003 | 28.8 | 0.00004 |
| ff_hot 1.32 V 105 C | 0.9341 | 177.80 | 0.0616 | **13.8** | 90.1 | 5.01 | 5.08 | **1.034** | 28.2 | 0.019 |

Stack margins (vds - vdsat) at ss_cold from the operating point are printed as `mg_*`. The following are negative:

| device | margin | what it means |
|---|---|---|
| XJC | -0.03 V | J cascode, slightly in triode |
| XIXC | -0.04 V | I_X cascode, slightly in triode |
| XDC | -0.003 V | D cascode |
| XPB2 | -0.03 V | VCN bias source |
| XNB1 | -0.06 V | VCP bias sink |

Every array device is above +0.12 V. At ss_cold K2 drops 0.4% from tt: this is the triode J cascode.

## Matching

- sigma(K2) = (gm/I) x 2.2 mV um x sqrt(1/A_ref + 1/A_K2).
- With gm/I about 10/V, A_ref = 7.0 um2 and A_K2 = 6.5 um2, that gives sigma(K2) about 1.2%, on 13.5 um2 of matched gate. This does not meet the 0.3% budget.
- For a passive mirror at 5 uA, the FB pole and sigma trade as f_p ~ I sigma^2 / ((gm/I) A_VT^2 C'): 0.3% with pMOS gives at most about 5 MHz.
- The units are already at minimum width, so 31 units at 5 uA fix the area.
- Lever: drive the gate of a larger array (about 70 um2 per array) from FB through a source follower of about 15 to 20 uA.
  - It keeps 40 MHz and reaches about 0.3%.
  - The current is there: 28.5 of 60 uA.
  - It adds a feedback loop whose phase margin must be shown.
- A second lever is J = 3 I_f: the reference gm doubles, at about 14 uA more.

## Design failures

1. **K2 3.6% low (0.902 against 0.935).**
   - Cause: the J sinks without a cascode. r_o of 0.7 MOhm against 1/gm(ref) = 21 kOhm.
   - Fix: nMOS cascode XJC.
2. **y_dc 7% high.**
   - Cause: the J and I_X NB units sat at VDS 0.65 V against the NB diode's 0.48 V. The fold doubles their error.
   - Fix: cascodes, and the J/I_X VDS set by the VCN replica stack.
3. **IOUT gain 0.966.**
   - Cause: gm/gds of the D diode was only about 29 at VDS = VGS.
   - Fix: a low-voltage cascode on the D diode (XDC) as well as on the output (XNCI). Now 0.9995.
4. **Input loop phase margin 57 degrees (fu 6.3 MHz).**
   - Cause: the 2 pF of the source at IIN against gm(XMC).
   - Fix: XCX raised from 0.6 to 0.94 pF. Now 62 to 90 degrees.
5. **K2 2.3% low at ss_cold.**
   - Cause: VCN was too high (1.0 V), which put XJC in deep triode.
   - Fix: XNB3 made 3 times wider, lowering VCN by about 0.1 V. That made y_dc 6% low at tt, so the trim XYT/XDT (PB, I_f/16) was added.
6. **fb_deg 2.25 degrees off at tt.**
   - Cause: units l=2u and a 20u J cascode on FB.
   - Fix: l=1.5u and a 4u cascode. Now 1.7 degrees.

## Open (weak)

- **ff_hot fails the input stage:** Zin 13.8 kOhm, IOUT/YOUT 1.034.
  - VCP (XPB1, a pMOS diode at I_f/4) sits too high at fast and hot.
  - That puts XMC and XCR in triode (margins -0.12 V).
  - The likely fix is a VCP built from a replica of the array units plus an nMOS-set VSD, not a single long diode.
- **sigma(K2) is about 1.2%** (see Matching).
- **The K2 resolution is 1/31 (3.2% of K).** Finer needs a larger reference (for example 62 units, 0.08 uA each), which conflicts with the FB pole.
- **y_dc depends on J (NB) minus a (section 2).** A 1% J error gives about 2% in y_dc.
- **The section 2 output capacitance on FB is taken as 30 fF in the bench.** Each 10 fF more costs about 0.1 degree.
- **The bench holds a copy of the cell (adder_brk) for the loop break:** ngspice `shell` loses its quotes, so the copy cannot be generated at run time. The copy must be regenerated whenever the cell changes.
- **Not yet checked:** large-signal linearity (±3 uA at IIN, ±0.75 I_f at FB), mismatch Monte Carlo, noise (the J and I_t sinks add directly to a and y).
