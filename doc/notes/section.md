# Sections, conveyors and reference over corners (section branch)

Runs: `sim ac C` is `signoff sim signoff/aitpass.toml ac --corner C --samples 0`
from this tree, `mc` the same at tt with `--samples 16`; folders under
/tmp/h_section (rNN_C, mc_*). The committed cells are those of runs r9_*.
VQA is tied to VQ (no servo). K2 is still the adder's 25/31.

## What changed

- Every exponential unit (compressor, u copy, X device, expander's two, VF2's
  two; w=40u l=1u) sits under its own nMOS cascode (w=40u l=0.5u) whose gate
  is VQ. The unit's V_DS is VQ - V_GS(cascode), about I_f R_Q: PTAT, the same
  for every unit, and the u copy's drain now sits exactly where the
  compressor's does, in both sections (the first cut's u copy cascode ran in
  triode in section 1, 27 mV low). Input currents enter the cascodes' drains
  (IN, the conveyors' X, IF2); a follower (`ap_lift`, w=1u l=2u, sink one
  unit on VF2) drives the units' gates from there. The conveyors' feedback
  sits on the gates (XFB); their X current goes into the cascodes.
- `ddcc_plus` port list changed: `ddcc_plus Y1 Y2 Y3 X XFB Z VDDA VSS NB`
  (same pins as `ddcc_plus_core`, kept unchanged). X (current) and the
  feedback (gate) are now two nodes; signoff only supplies a listed cell that
  a deck instantiates by name, so the section cannot use ddcc_plus_core.
- ddcc_plus: VCP diode w=1.5u l=4u (was 0.5u): the X drivers' cascodes ran
  65 mV short at ss_cold with X at 0.75 V.
- I_f sink: cascodes self-biased on the input diode (bottom w=10u l=16u,
  cascode w=40u l=0.5u); IF2 no longer feeds cascode-gate diodes.
- pd_set: R_Q rppd l=205u (was 110u): VQ about 0.45 V at tt, so V_DS = 8 V_T
  or more at every corner.
- ptat_ref: M1 w=80u (W/L 80), M2 nine units of it (K = 9), R unchanged
  (the benches read I_f from a copy of it): weak inversion, I_f = 5.10 uA at
  tt and V_T ln(K)/R over corners (3.62 ss_cold, 5.61 ss_hot, 4.57 ff_cold,
  7.20 ff_hot; ratio ss_hot/ss_cold 1.55 against 1.58 for V_T/R).
- C: 101.5 um square (was 107.5).

## Design failures met

1. Follower on the drain alone (D = G + V_GS(follower)): 8.3 V_T at ff_hot
   needed a follower whose drain sat at 0.68 V at ss_cold (sim ac ss_cold,
   run r2): IF2 through the u copy's cascode-gate diodes reached 0.975 V
   against VDDA 1.07 V, the VF2 units got 2.6 uA of 3.5, Q 1.5. Cause: D >= 2
   V_GS(unit) + a PTAT part, both CTAT-spread. Fix: cascode on VQ (D set by
   VQ, not by the follower); the follower only has to clear D + V_DSsat.
2. Follower sinks from NB ran in triode at ff_hot (gate node 0.05 V; 2 uA of
   7), the lift fell and the loop went unstable (sim ac ff_hot, r6, R5
   refusal). Fix: each sink is one unit on VF2 (weak inversion, about 80% of
   I_f at 2 V_T).
3. Cascode V_DS first 4.4 V_T at ss_cold (r3): VQ too low; R_Q raised.
4. Conveyor drivers' cascodes 65 mV out of saturation at ss_cold (headroom.py
   on r3 ss_cold): VCP diode widened (+9 mV least margin of the conveyor
   mirror, drivers above +13 mV after).
5. Reference at K = 16 gave 6.39 uA at tt (r5): in weak inversion dV_GS is
   larger than the first cut's moderate-inversion pair; K = 9 gives 5.10 uA.

## Levers tried

| what | why | result | run |
|---|---|---|---|
| pairs w=40u l=2u, mirror w=8u l=2u, M5 9.6u/2u | conveyor offset | PM 24 to 58 deg (ddcc_plus_tb, tt, six loads), not kept | tb by hand |
| pairs w=40u l=1u | conveyor offset | PM 63 deg and more; sigma of DC gain 29% / 20% against 31% / 20%: pairs are not the main term; nominal loop unstable with K2 = 25; not kept | mc_p40 |

## V_DS / V_T of the units at rest (run r9_C, section 1; section 2 within 0.5)

| corner | compressor | u copy | X | expander | VF2 |
|---|---|---|---|---|---|
| tt | 9.2 | 9.2 | 9.2 | 9.2 | 9.3 |
| ss_cold | 8.7 | 8.7 | 8.8 | 8.7 | 8.8 |
| ss_hot | 8.8 | 8.8 | 8.9 | 8.9 | 8.9 |
| ff_cold | 9.6 | 9.6 | 9.6 | 9.6 | 9.6 |
| ff_hot | 9.5 | 9.5 | 9.7 | 9.6 | 9.7 |

Least: 8.4 V_T (section 2's u copy, ss_cold). First cut: 2.2 V_T at ff_hot.
Inversion coefficient (gm/I with n from the unit at 5 nA): 0.13 to 0.14 at
ss_cold (gm/I 36.7/V), 0.17 to 0.21 at ff_hot: over the 0.1 asked. Lever:
wider units (W/L 56 or more); the cascodes now set V_DS, so a wider unit
costs no lift and lowers the gates.

## f0, Q and the loop (VQA = VQ, K2 = 25/31)

| corner | I_f uA | f0 MHz | Q | loop_db | loop_deg |
|---|---|---|---|---|---|
| tt | 5.103 | 1.266 | 29.9 | -0.235 | -179.9 |
| ss_cold | 3.617 | 1.059 | 23.4 | -0.319 | 179.8 |
| ss_hot | 5.613 | 0.987 | 13.5 | -0.670 | 179.5 |
| ff_cold | 4.567 | 1.622 | 161.9 | -0.031 | 179.9 |
| ff_hot | 7.201 | 1.542 | 57.0 | -0.005 | 179.5 |

First cut: f0 1.066 (ss_cold) to 2.24 MHz (ff_hot). K2: at tt the broken
loop is 0.973 at -180 degrees; K = 29/31 wants K2 x 0.961, 24.0 units of 31
(Q then near 15 at tt). The loop's spread over corners (0.67 dB, 8% of K)
is larger than the +-1.5% budget; the servos take its DC part.

## Sigma of each section's DC gain (quiescent OUT/IN, 16 samples at tt)

| | section 1 | section 2 | run |
|---|---|---|---|
| first cut | 36.0% | 25.2% | mc_base (commit 0cd333e cells) |
| this cut | 31.5% | 19.6% | mc_new |

Unmet (6% asked). Pairs at 4x area changed little (above); the share of the
conveyor mirror, the cascodes and the followers is not yet measured
(mm_ok = 0 by group).

## Headroom at ss_cold (scripts/headroom.py on r9 ss_cold)

Least margins: adder xc3y -101 mV, adder xck -88 mV (adder, YOUT now at
0.75 V), I_f sink bottoms -44 mV (by the model's V_DSsat; cascoded), VQ
buffers' tails -10 mV (VQ raised), conveyor mirrors +10 mV. Not yet with
the +-9 mV servo range on VQA.

## Not done

Stab bench (its fixtures need the new loads and node names), the crossings,
the style pass of ddcc_plus, ptat_ref and pd_set, headroom.py's servo range.
