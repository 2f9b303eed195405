> Note (lead): pd_set changed after these notes were written (see
> `doc/design-notes.md`, failure 8, and the VDDA decoupling in the cell):
> it has no CLAMP port, its buffers run whenever VDDA is up, its replica is
> one exponential unit w=40u l=1u plus I_f through an rppd R_Q (VR 0.30 V at
> tt), and it holds a 20 pF VDDA decoupling capacitor. The pd_set figures
> below are the first cut's; ptat_ref is unchanged.

# Notes: ptat_ref and pd_set (first cut)

Cells: `cells/ptat_ref.sp`, `cells/pd_set.sp` (with its buffer `pd_set_buf`).
Benches: `benches/blocks/ptat_ref_tb.sp`, `benches/blocks/pd_set_tb.sp` (tt as
written; the other corners by editing the .lib lines, `vdd` and `.temp`).

## ptat_ref: `.subckt ptat_ref VDDA VSS EN IFA IF2A IFB IF2B NB PB`

Sizing, with reasons:
- Core: M1 w=40u l=1u (W/L 40: weak inversion at 5 uA), M2 = 8 x M1
  (K = 8), rppd w=1u l=48u (14.0 kOhm at tt). The measured delta-V across R
  is 2.3 to 2.7 V_T, not ln 8 = 2.08 V_T (M1 is at the edge of moderate
  inversion), so R was tuned in simulation for I_f = 5.00 uA.
- nMOS cascodes MNC1 (diode, w=8u l=0.5u) and MNC2 (w=24u l=0.5u, gate NC):
  M2's drain sits n V_T ln 3 above NG, so M1 and M2 see about the same VDS.
- pMOS mirror and all outputs: one output unit w=11.7u l=7.5u on PB (W/L of
  the PB unit, 88 um2). The core's diode MP2 is an output unit, so the
  outputs copy the core current; PB as a voltage gives 4.99 uA in the PB unit
  w=3u l=2u at tt (within 3% at every corner).
- IF2 = two separate output-unit instances; IF one. gm/I 6.8/V, sigma(Vt)
  0.23 mV per unit -> 0.19% for IF2/(2 IF) on paper; 12 Monte Carlo draws
  (mos_tt_mismatch, seeds 1-6, sections A and B) gave -0.23% to +0.26%,
  RMS about 0.15%. I_f itself spread 4.86 to 5.12 uA over those draws.
- NB: its own branch (one output unit into the NB unit w=1u l=2u diode).
- EN: inverter on VDDA makes ENB; PB pulled to VDDA (gate EN), NG, NC and
  NB pulled to VSS (gate ENB). NC low turns MNC2 off, so M2 leaks nothing.
- Start-up (static): MSS (w=10u l=1u, gate NG) senses the core; MSX (w=0.15u
  l=40u, gate ENB) pulls X up with about 0.15 uA; MSI (w=0.5u l=1u, gate X)
  pulls PB down while X is high. X falls once the core carries about 0.6 uA.
  Running, X sits at 3 to 9 mV and the start-up draws only MSX's 0.15 to
  0.26 uA. No edge is used: after any power-down EN=1 with NG at 0 puts X
  high again.

Measured (bench loads: IF into one exponential unit w=20u l=0.5u diode, IF2
into two; ramp 0 to VDD in 10 us with EN following, a 40 us power-down, a
2 us power-down with VDDA held up):

| corner | if_ua | ratio_err_pct | idd_ua (core) | t_ramp_us (from ramp start) | t_ref_us (EN) | t_short_us (2 us PD) | ipd_ua (EN=0, VDDA up) |
|---|---|---|---|---|---|---|---|
| tt | 5.005 | 0.000 | 15.1 | 6.7 | 0.17 | 0.17 | 0.02 |
| ss_cold | 3.519 | 0.000 | 10.6 | 7.7 | 0.20 | 0.20 | 0.00 |
| ss_hot | 5.521 | 0.000 | 16.6 | 8.1 | 1.12 | 1.12 | 0.12 |
| ff_cold | 4.484 | 0.000 | 13.7 | 5.5 | 0.10 | 0.10 | 0.00 |
| ff_hot | 7.081 | 0.000 | 21.4 | 6.0 | 1.85 | 1.85 | 1.05 |

I_f against the ideal V_T ln K / R(T, corner), normalised at tt: ss_cold
-1.5%, ss_hot -2.4%, ff_cold +2.7%, ff_hot +2.4% (the residual process
dependence: MP1's VSD follows VDDA, MP2's does not, and the delta-V is not
pure weak inversion).

## pd_set: `.subckt pd_set VDD VDDA VSS PWR_ON CLAMP VQ1 VQ2 PB`

- Header XHDR w=100u l=0.3u ng=20 from VDD to VDDA, gate driven by one
  inverter on VDD (PWR_ON=1 -> on). l=0.3u: l=0.13u would need 45 um and
  leak 0.3 uA at ff_hot; l=0.3u leaks 0.09 uA.
- Replica: PB unit -> drain-side enable switch -> one exponential unit
  w=20u l=0.5u, single finger, diode (VR). Note: the same 20 um as two 10 um
  fingers (ng=2) sits 17 mV higher at tt: narrow-width effect; the sections'
  units must be drawn exactly as the convention says, or VR misses them.
- Buffers (pd_set_buf, INN tied to OUT): 5-transistor OTA, tail PB-unit at
  l=4u (I_f/2), pMOS pair w=20u l=2u with bulk at the common source, nMOS
  mirror w=12u l=4u, 1 pF cap_cmim on the output for the unloaded case.
- CLAMP=0 switches the replica and both tails off (drain-side pMOS switches
  gated by CLAMP inverted on VDDA): 0 uA while running.

| corner | drop_mv | i_off_ua | VR (V) | vq_err_mv | t_settle_us | pm_deg (min) | idd_ua | a0_db |
|---|---|---|---|---|---|---|---|---|
| tt | 17.1 | 0.001 | 0.204 | -0.33 | 3.48 | 78 | 10.1 | 30 |
| ss_cold | 18.0 | 0.000 | 0.302 | -0.84 | 3.91 | 79 | 9.9 | 31 |
| ss_hot | 23.9 | 0.009 | 0.183 | -0.49 | 3.99 | 80 | 10.0 | 28 |
| ff_cold | 12.4 | 0.000 | 0.213 | -0.25 | 3.04 | 77 | 10.2 | 31 |
| ff_hot | 16.2 | 0.096 | 0.096 | +1.43 | 2.47 | 88 | 10.2 | 15 |

drop_mv is at about 376 uA through the header (350 uA load plus the bench's
own loads); pm loaded 97 to 108 deg, unloaded 77 to 95 deg (double
injection); t_settle from PWR_ON crossing VDD/2 to the 15 pF node within
2 mV of VR (unloaded VQ: 0.2 to 0.3 us). The bench feeds PB from an ideal
5 uA at every corner.

## Design failures met

1. ptat_ref power-down drew 0.21 uA at tt. Cause: M2 (320 um) leaked from
   PB, which the pull-off holds at VDDA. Fix: a drain-side switch first, then
   the cascode MNC2 whose gate NC is pulled to VSS in power-down.
2. Start-up left X at 0.17 V while running (18 nA through the injector).
   Cause: the pull-up (l=20u, 0.28 uA) against a weak sense device (M1/10).
   Fix: pull-up l=40u (0.15 uA), sense device M1/4.
3. I_f moved -8% (ss_hot) to +8% (ff_cold, ff_hot) against V_T ln K / R.
   Cause: DIBL: M2's drain sat at PB (0.45 to 0.75 V over corners), M1's at
   NG (0.2 V). Fix: nMOS cascodes MNC1/MNC2; residual +-2.7%.
4. Equal-width cascodes left M2 nearly in triode at ff_hot (NG only 90 mV,
   M2's VDS 40 mV = 1.2 V_T): I_f -11% there. Fix: MNC2 three times MNC1.
5. pMOS cascodes on the core mirror (gates at NG) to equalise VSD failed:
   MPC2 ran in triode (PB above NR - Vdsat at tt and ff). Dropped; instead
   long l=7.5u mirror devices.
6. pd_set buffer unloaded: 50 deg phase margin (unity gain 21 MHz at the
   output node's 0.35 pF, next to the mirror pole). Fix: 1 pF cap_cmim at
   the output: 77 deg or more.
7. VQ offset +2.9 mV at ff_hot. Cause: VR is 96 mV there, the mirror's output
   device leaves saturation (loop gain 15 dB) and X and OUT sit at different
   VDS. Fix: mirror W/L 3 puts X near VR: -0.8 to +1.4 mV systematic.
8. Bench traps: a `meas` result named like a node (vq2) shadowed v(VQ2);
   vectors `let` in a tran plot are not visible after `ac` (print before).

## What the lead must know / still weak

- ptat_ref core current is 15.1 uA at tt (budget 15): three branches of I_f
  plus the 0.15 uA start-up pull-up. It scales with I_f (21 uA at ff_hot).
- Residual I_f error against V_T ln K / R of +-2.7% over corners (the f0
  budget at ff_cold has under 1% margin: this term is not in it). Lever: a
  real cascode bias for the pMOS mirror (costs a branch) or a larger M1.
- ptat_ref with EN=0 but VDDA still up leaks 1.05 uA at ff_hot (the big
  devices); in real power-down the header removes VDDA, so only the 2 us
  case sees it.
- pd_set settling is 3.9 to 4.0 us at ss_cold/ss_hot with an ideal 5 uA PB;
  with the real reference's PB (3.5 uA at ss_cold) the tails shrink and it
  will exceed 4 us (estimate 5 us). Lever: tail I_f (budget 12.5 uA) or a
  slew booster.
- Header drop 23.9 mV at ss_hot (the row is at ss_cold: 18.0 mV).
- Buffer loop gain is only 15 dB at ff_hot; random offset (about 0.7 mV
  sigma on paper) not yet run in Monte Carlo.
- NB unit carries 5.12 uA at tt (+2.4%): its branch's pMOS has a larger VSD
  than the core diode.
