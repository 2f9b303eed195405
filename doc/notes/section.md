# Sections, conveyors and reference over corners (branch section)

Runs: `sim ac C` is `signoff sim signoff/aitpass.toml ac --corner C
--samples 0`, `mc` the same at tt with `--samples 16`, from this tree at its
last commit; run folders under /tmp/h_section. VQA is tied to VQ (no servo).
With the adder's K2 = 25/31 the loop oscillates at every corner (the ac post
refuses it, R5), so f0 and Q below come from the same decks rerun by hand
with the adder's K2 array cut to 18 units (`XK2_19..25` and `XC2_19..25`
commented out in the run's cells.spice; script /tmp/h_section/tools/k2run.sh,
runs J18_C); loop figures at K2 = 25 come from the double injection of the
unchanged decks (runs J25_C).

## What changed

- Every exponential unit (compressor, u copy, X device, the expander's two,
  VF2's two; w=40u l=1u as before) sits under its own nMOS cascode
  (w=40u l=0.5u) with its gate on VQ. The unit's V_DS is VQ - V_GS(cascode),
  about I_f R_Q: PTAT, the same for every unit. Currents enter at the
  cascodes' drains (IN, the conveyors' X, IF2); a follower (`ap_lift`,
  w=1u l=2u, its sink one unit on VF2) drives the units' gates from there.
  The conveyors' feedback sits on the gates; their X current goes into the
  cascodes. The u copy's cascode, also on VQ, puts its drain exactly where
  the compressor's is, into either load (the first cut's ran in triode in
  section 1, 27 mV low).
- Drain-to-gate capacitors on the conveyors' units (40u square on A,
  30u on B) bypass the follower above a few MHz.
- Port change: `ddcc_plus Y1 Y2 Y3 X XFB Z VDDA VSS NB` (was without XFB).
  X (current, into the cascodes) and the feedback (the gates) are two nodes
  now; signoff supplies only a listed cell that a deck instantiates by name,
  so the section cannot instantiate ddcc_plus_core itself.
  `ddcc_plus_core` keeps its pins.
- ddcc_plus: pairs w=40u l=1u ng=4 (40 um2), mirror w=32u l=2u ng=4
  (64 um2, weak inversion), M5 w=40u l=2u ng=5, tails and PBI w=24u ng=4,
  M5's load w=48u ng=8, CC 22u square (was 12u), VCP diode w=1.5u (was 0.5u).
- I_f sink: cascodes self-biased on the input diode (bottom w=10u l=16u,
  cascode w=80u l=0.5u ng=8); IF2 no longer feeds cascode-gate diodes.
- pd_set: R_Q rppd l=205u (was 110u): VQ 0.42 V at tt, 0.44 V at ss_cold;
  buffer pairs w=40u l=2u ng=4.
- ptat_ref: M1 w=80u ng=8 (W/L 80), M2 nine of it (K = 9), R unchanged
  (the benches read I_f through a copy of it).
- C: 93.6 um square (was 107.5).
- scripts/headroom.py: three operating points, VQA at VQ and VQ +- 9 mV;
  the least margin of the three.
- The four cells rewritten in the house style.

## Design failures met

1. Follower on the drain alone (V_DS = V_GS + V_GS(follower)): 8.3 V_T at
   ff_hot needed the drains at 0.68 V at ss_cold (r2 ss_cold): IF2, through
   the u copy's cascode-gate diodes, reached 0.975 V of VDDA's 1.07 V; the
   VF2 units got 2.6 uA of 3.5, Q 1.5. Cause: such a drain sits at least two
   unit V_GS plus a PTAT part above VSS, and both are CTAT. Fix: cascodes on
   VQ set V_DS; the follower only has to clear V_DS + V_DSsat.
2. Follower sinks on NB ran in triode at ff_hot (gate node 0.05 V; 2 of
   7 uA), the lift fell and the loop went unstable (r6 ff_hot). Fix: the
   sink is one unit on VF2 (weak inversion: 80% of I_f at 2 V_T).
3. Cascode V_DS first 4.4 V_T at ss_cold (r3): VQ too low. Fix: R_Q raised.
4. X drivers' cascodes 65 mV short at ss_cold with X at 0.75 V (headroom.py
   on r3 ss_cold). Fix: VCP diode widened.
5. Reference at K = 16 gave 6.39 uA at tt (r5). Fix: K = 9 (5.10 uA).
6. The follower's 1/gm on the gate peaked each conveyor's loop 14 dB at
   80 MHz (ddcc_plus_tb, tt, with the new load). Fix: drain-to-gate cap.
   3.75 pF there (with CC 22u) raised ff_hot's loop at f0 by 18% against
   tt (run F25 ff_hot: 1.46 at -180 degrees): 2.4 pF on A, 1.35 pF on B.
7. The kit's pMOS model loses current when one finger is wide: at the same
   bias w=40u l=1u in one finger carried 0.97 uA, w=24u 5.5 uA, w=48u in
   four fingers 25.9 uA (/tmp/h_section/t4). A try with pairs w=40u in one
   finger (run mc_p40) was therefore void. Fix: every pMOS finger at most
   10u (ng). The nMOS model varies less (40u in one finger carries 2.65x
   four fingers of 10u in weak inversion, 1.22x in strong); the units stay
   in one 40u finger as in the first cut, which the lead may want checked.
8. Conveyor A's X loop at 51 degrees at ff_cold in the stab fixtures with
   the new load (CC 20u, 1.35 pF bootstrap). Fix: CC 22u, 2.4 pF on A.

## Levers tried

| what | why | result | run |
|---|---|---|---|
| pairs 40u/1u ng=4, mirror 32u/2u ng=4 | offset | DC-gain sigma 31/20% -> 12/17% | mc_n2 |
| mirror 16u/2u ng=2 | X-loop phase at ff_cold | 47.9 deg (worse than 51) | stab fixture, ff_cold |
| follower w=2u | X-loop phase | 48.5 deg | stab fixture, ff_cold |
| CC 22u / 24u alone | X-loop phase | 53.4 / 54.6 deg | stab fixture, ff_cold |
| bootstrap 40u / 50u with CC 22u | X-loop phase | 60.5 / 63.9 deg | stab fixture, ff_cold |
| sink bottom w=8u l=20u | sink margin at ss_cold | -48 mV against -44 | headroom, k19c |
| RZ 40u / 90u / 120u | X-loop phase | worse than 60u | ddcc_plus_tb |

## V_DS / V_T of the units at rest (runs J18_C, devop)

| corner | compressor | u copy | X | expander | VF2 |
|---|---|---|---|---|---|
| tt | 9.4 | 9.4 / 9.5 | 9.3 | 9.4 | 9.3 |
| ss_cold | 8.9 | 8.9 / 8.6 | 8.8 | 8.9 | 8.8 |
| ss_hot | 9.0 | 9.0 / 8.8 | 8.9 | 9.1 | 8.9 |
| ff_cold | 9.8 | 9.8 / 10.1 | 9.7 | 9.8 | 9.7 |
| ff_hot | 9.8 | 9.8 / 10.4 | 9.7 | 9.8 | 9.7 |

Section 1 (section 2 within 0.1, u copy given for both). First cut: 2.2 V_T
at ff_hot. Inversion coefficient of the units, from gm/I with n taken from
the same unit at 5 nA: 0.12 to 0.14 at ss_cold, 0.13 to 0.15 at tt, 0.14
to 0.17 at ff_hot: over the 0.1 asked. Lever: wider units; the cascodes set
V_DS now, so a wider unit costs no lift and lowers the gates, but it also
lowers the ff_hot gates (0.05 V now) under the conveyors' second pair.
The reference's M1: 0.07 at ss_cold, M2 0.01.

## f0, Q and the loop

| corner | I_f uA | f0 MHz (K2 18) | Q (K2 18) | loop at -180 (K2 25) | DC gain a section | loop at f0 once both DC gains are one, / K2 | K2 for K = 29/31 |
|---|---|---|---|---|---|---|---|
| tt | 5.103 | 1.273 | 16.3 | 1.286 | 0.979 | 1.629 | 18.2 |
| ss_cold | 3.617 | 1.067 | 13.7 | 1.271 | 0.975 | 1.616 | 18.4 |
| ss_hot | 5.613 | 1.006 | 8.4 | 1.184 | 0.935 | 1.569 | 19.8 |
| ff_cold | 4.567 | 1.610 | 22.9 | 1.312 | 0.981 | 1.658 | 17.8 |
| ff_hot | 7.201 | 1.716 | 15.1 | 1.219 | 0.942 | 1.604 | 19.2 |

First cut: f0 1.066 (ss_cold) to 2.24 MHz (ff_hot), Q 6.1 to 25.6 at
K2 = 25. The "once both DC gains are one" column is what a servo leaves:
the loop at -180 degrees over K2 and over g1 g2, g from the DC gain (2g - 1)
read at 100 kHz. Its spread, 1.569 to 1.658 (-3.7% to +1.8% of tt), is the
conveyors' lag, which rises the gain at f0 and does not track w0 closely
enough; the budget is +-1.5% of K. ff_hot's f0 is 1.6% over its 1.69 MHz
limit with tt at 1.273 MHz.

I_f over corners: V_T ln(K)/R: ss_hot/ss_cold 1.55 against 1.58 for V_T/R
with the rppd's 170 ppm/K.

## Sigma of each section's DC gain (quiescent OUT/IN, 16 samples at tt)

| mismatch in | section 1 | section 2 | run |
|---|---|---|---|
| all, first cut | 36.0% | 25.2% | mc_base (cells of 0cd333e) |
| all, first step (cascodes, old conveyor) | 31.5% | 19.6% | mc_new |
| all, this cut | 11.9% | 14.7% | mc_J |
| conveyors alone | 8.5% | 9.5% | mc_J |
| conveyor mirrors alone | 10.8% | 10.3% | mc_J |
| conveyor pairs alone | 6.9% | 7.5% | mc_J |
| drivers and Z copies alone | 5.7% | 5.7% | mc_J |
| sections' own devices alone | 3.4% | 6.1% | mc_J |
| adder, reference, pd_set alone | 0.5% | 0.4% | mc_J |

The DC gain is 2g - 1, so g spreads 6.0% and 7.4%. By group with mm_ok = 0
on every other MOS (/tmp/h_section/tools/mmgroups.py); 16 samples, so the
groups do not add exactly.

## Phase margins (stab bench in a scratch copy with the new loads)

benches/stab.sp copies xdut.yin and xdut.s1 as the Y3 of conveyor A (now
the compressor's cascode drain, not its gate) and loads X with a plain
diode. The scratch copy (/tmp/h_section/tools/stabfix.py) takes Y3 from
xdut.xs1.vu and xdut.xs2.vu, loads X with the section's cascodes, units,
follower and cap, and breaks each loop between the follower's output and
XFB. Least margins (runs stabJ_C): tt 65.8 (adder), ss_cold 66.1 (adder),
ss_hot 70.5 (adder), ff_cold 60.5 (conveyor A at rest), ff_hot 76.3 (VQ
buffer); conveyors at least 60.5.

## Crossings (block bench and ac)

ddcc_plus_tb at ss 1.32 V -40 C bcs and at ff 105 C 1.08 V wcs: works;
at the ff crossing the loop gain falls to 29 to 41 dB and V_X is 0.6 mV off
at rest, 2 mV at 3 I_f (before the CC and bootstrap change). ac by hand with
the res/cap sections swapped and K2 18: ff 105 C 1.08 V wcs f0 1.17 MHz,
Q 7.3; ss -40 C 1.32 V bcs f0 1.58 MHz, Q 48.6 (runs xff, xss, at K2 19).

## Headroom at ss_cold (scripts/headroom.py on J18 ss_cold, VQA +- 9 mV)

Least margins: the adder's xc3y -107 mV, xck -90 mV, xdc -59 mV (YOUT now
at 0.75 V); I_f sink bottoms -58 mV by the model's V_DSsat (cascoded);
conveyor B's driver +1 mV; VQ buffers' tails -10 mV (VQ raised); conveyor
mirrors +16 mV. At ff_hot the conveyors' mirror cascodes run in triode
(-167 mV): the mirror sits low for the pair on the units' gates (0.05 V).

## Reference and pd_set block benches (tt)

ptat_ref_tb: I_f 5.12 uA into its loads, start-up 0.23 us after a short and
a long power-down, 7.4 us on the supply ramp, 0.026 uA in power-down.
pd_set_tb (R_Q updated): VQ 0.415 V, buffer 65.5 degrees unloaded, 96.8
loaded.

## Open

IC over 0.1; the K spread after the servo (+-3%); ff_hot f0 1.6% high; the
u copy's and the compressor's V_DS are equal, but the section's output
current at ff_hot and ss_hot still loses 6% of DC gain (servo range); the
stab bench's fixtures and node names (lead's files).
