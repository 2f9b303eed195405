# Sections over corners, third cut (branch section2)

Runs: `sim ac C` is `signoff sim signoff/aitpass.toml ac --corner C
--samples 0 --out /tmp/h_section2/RUN_C -j 1` from this branch at the commit
named; run folders under /tmp/h_section2. In situ figures come from scratch
copies of those decks (scripts under /tmp/h_section2/tools, not committed):
`secgain` puts zero-volt sources at each section's IN and OUT and at the
adder's FB, drives the loop at FB, and freezes VQA in AC (1e9 H to the servo,
1 F to VQ), or ties it to VQ plus a set offset ("tied"); it prints each
section's DC gain (10 Hz), its gain and phase where the loop crosses -180
degrees, and K. `instr` adds sources inside the section: compressor current
over IN current (tc), X unit over conveyor A's X current (ea), expander
units over conveyor B's X current (eb). "DC gains at one" sets the two VQA
offsets by hand (three passes) until both DC gains read 1.000. The block
bench `benches/blocks/ap_section_tb.sp` does the same by hand (VQA tied to
VQ plus off1, off2): at tt with off 0, 0 it prints DC gains 0.980 and 0.985,
f180 1.302 MHz, gains 1.246 and 1.257 at -89.3 and -88.9 deg, FB to YIN
0.614, K 0.962, as the scratch copy of the ac deck does.

## Why K fell at the hot corners

At 5f3adc8 (lead's runs reproduced: sim ac tt 1.2224 MHz, Q 13.49, loop
-0.748 dB; ff_hot 1.4742, 3.144, -3.254; ss_hot 0.9463, 4.892, -2.016;
ff_cold 1.5472, 22.55, -0.452; runs b0_C). With the DC gains at one the loop
at -180 degrees is 0.946 at tt, 0.900 at ss_hot and 0.722 at ff_hot (runs
d1_b0_C): the sections lose 24% of K at ff_hot and 5% at ss_hot by
themselves. The rest of the lead's figures is the servos' residue (below).

| cause | how measured (ff_hot, in situ, servo frozen) | share of K at ff_hot |
|---|---|---|
| lift sinks in triode, through the drain-to-gate caps | G sits at 1.1 V_T (VU 36 mV, XB 35 mV, XA 53 mV); the sink (one unit on VF2) has 64 uS against the compressor's 112 uS. Above a few MHz the caps drive G, and the part of their current that the sink takes never reaches the units: tc 0.906 at -12.4 deg (tt 1.003, -1.5), ea 0.913 at -7.7 (tt 0.992, -1.7), eb 0.946 at -7.2 (tt 1.000, -0.8). All three sinks ideal (a current source at a saturated VF2 unit's current): loop -0.85 dB against -3.37 (tt -0.87) | -23% |
| XCc | its partner above: without XCc the ff_hot loop reads -0.06 dB, tt unchanged, but the lift rings (kick at tt, tools/kick: 50 mV at VU, sustained) | in the row above |
| conveyors' lag | V_XB/V_Y lags 9.6 deg at tt, 10.9 deg at ff_hot at f0; with the sinks fixed K at ff_hot equals tt's within 0.3% | under 0.5% |
| I_f sink output resistance | ideal sink (F source on its input diode): +0.09 dB at ff_hot, +0.07 at tt | 0.1% |
| leakage at 105 C into VC and IN | not separable: the junctions are simulated (areas from extraction in the core, from the kit's defaults in the schematic blocks) but not apart from the other rows; a leak at VC is a lossy integrator that the servo cancels at DC; bounded by the ideal I_f sink row | under 0.1% |
| V_DS of the units | 9.3 V_T and more at ff_hot (headroom.py); but the compressor's, u copy's and expanders' cascodes run at V_DS 0.07 to 0.08 V (triode, IN at 0.41 V) | see the sense row |
| sense units against the compressor | Mc at V_DS 0.326 V, the adder's sense unit at 0.347 V: the senses read 1.7% high, both alike (cancels in servo 1, not in servo 2, whose other side is the a array) | about 1% |
| the servos themselves (adder) | both servos hold the sensed ratio at 0.965 (tt), 0.93 (ff_hot), 0.88 (ss_hot) | tt -3.5%, ff_hot -7%, ss_hot -12% |

The servos' residue (adder's file, runs o2_C, devices by `show`): each
servo's mirror XMD1/XMO1 (2u/200u) carries 4 nA; its diode sits at
V_DS = V_GS = 0.123 V at ss_hot against V_DSsat 0.147 V and the output at
0.454 V, so the pair balances at 3 against 4 nA and the sense diodes 8.8 mV
apart: the DC gains sit at 0.880 and 0.886 (0.959, 0.968 at tt; 0.913,
0.968 at ff_hot). That, not the sections, is most of ss_hot's Q.

## Fix: the follower drives the gate through a resistor

`ap_lift` (compressor, conveyor A's X, conveyor B's X): the follower and its
sink now meet at S, and S drives the units' gate G through rhigh
w=0.5u l=200u (0.65 MOhm at 27 C, 0.49 bcs to 0.81 wcs). From about
100 kHz up G follows D through the drain-to-gate cap alone (the compressor
node's pole then tracks w0, as R2 asks), and the sink's conductance sits
behind 0.65 MOhm. At DC G = S, as
before. The VF2 lift (a DC node) keeps the plain follower (`ap_lift_dc`).
Commit 1060a12; C unchanged (93.6 um).

| corner | f0 MHz | Q | loop dB | run |
|---|---|---|---|---|
| tt | 1.1998 | 16.35 | -0.624 | r1s_tt |
| ss_hot | 0.9271 | 6.142 | -1.632 | r1s_ss_hot |
| ff_cold | 1.5175 | 23.45 | -0.441 | r1s_ff_cold |
| ff_hot | 1.4001 | 12.21 | -0.855 | r1s_ff_hot |

In situ after the fix (runs i2_tt, i2_ffh): tc 0.998 at -2.1 deg (tt), 0.983
at -2.9 (ff_hot); ea 1.005 / 0.999; eb 1.000 / 0.992.

## f0

State capacitor 93.6 -> 89.5 um: tt 1.2783 MHz, Q 21.43 (c895_tt); 88.4 um:
1.3006 MHz (c884_tt). Committed at 88.4 um.

| corner | f0 MHz | Q | gain dB | loop dB | run |
|---|---|---|---|---|---|
| tt | 1.3006 | 23.36 | 2.089 | -0.444 | c884_tt |
| ss_cold | op fails (servo) | | | | c884_ss_cold |
| ss_hot | 1.0061 | **7.016** | -7.823 | -1.446 | c884_ss_hot |
| ff_cold | 1.6437 | **38.84** | 6.371 | -0.272 | c884_ff_cold |
| ff_hot | 1.5149 | 15.99 | -2.927 | -0.659 | c884_ff_hot |

f0 holds 0.91 to 1.69 MHz at every corner and 1.235 to 1.365 at tt. Q does
not: K2 = 19/31 was set for the old sections, and the servos' residue moves
K by up to 12% between corners.

With the DC gains at one (both VQA set by hand, servos out) K over
corners (c884 decks, tied): tt 0.981, ss_hot 0.963 (-1.9%, of which the
adder's K2 -1.1%: FB to YIN 0.607 against 0.614), ff_hot 0.984, ff_cold
0.983; ss_cold at DC gains 1.010 and 1.004: loop -0.059 dB. The ac deck so
(servos out, VQA offsets by hand, the adder's K2 cut to 18/31 in a scratch
copy; tools/acrun, runs a18_C):

| corner | VQA1, VQA2 - VQ (mV) | f0 MHz | Q | gain dB |
|---|---|---|---|---|
| tt | 0.40, 0.29 | 1.3184 | 17.37 | -0.46 |
| ss_cold | 0.63, -0.12 | 1.0844 | 17.97 | 0.04 |
| ss_hot | 1.73, 1.10 | 1.0362 | 13.86 | -2.37 |
| ff_cold | 0.13, 0.31 | 1.6631 | 18.10 | -0.15 |
| ff_hot | 0.97, 0.85 | 1.5427 | 19.26 | -1.48 |

So with servos that null the DC gain, K2 = 18/31 puts Q in 8 to 30 and f0
in its limits at all five corners.

## Levers tried

| what | why | result | run |
|---|---|---|---|
| ideal lift sinks (all three) | find the cause | ff_hot loop -0.85 dB (tt -0.87) | e4_ffhot |
| ideal compressor sink alone | which lift | ff_hot 0.00 dB, f180 1.78 MHz | e6_ffhot |
| ideal X sinks alone | which lift | ff_hot -3.38 dB, f180 1.18 MHz | e7_ffhot |
| no XCc | cause | ff_hot -0.06 dB; oscillates (kick, tt) | e1_ffhot, k_nocc_tt |
| no XCc, XCx, XCe | cause | ff_hot +0.28, tt -0.35 dB | e5_C |
| ideal I_f sink | cause | +0.09 dB | e2_C |
| flipped-voltage-follower lifts (pMOS source I_f from a local bias, shunt nMOS 4u/1u on S) | an active sink | ff_hot -2.73, tt -1.86 dB: the shunt in triode has gm/gds 0.2, loop gain 2.6 | f1_C |
| the same, shunt 2u/2u | more loop gain | ff_hot -3.20 dB: shunt at V_GS 1.0 V, source in triode | f2_C |
| follower to gate through rhigh 200u | take the sink off the gate above 100 kHz | kept (above) | r1_C, r1s_C |
| units w=56u (IC at ss_cold 0.089 against 0.129; lift sinks and the adder's sense units w=56u too) | task 2 | ff_hot: VU 15 mV, IN 0.31 V, cascodes at V_DS 10 to 18 mV, servo 2's DC gain 1.146, loop +0.27 dB: costs the hot corners, not taken | v_w56_C |
| C 89.5 um, 88.4 um | f0 at tt | 1.2783, 1.3006 MHz | c895_tt, c884_tt |
| units (and lift sinks, the adder's sense units) l=0.7u, K2 17.53/31 | IC by W/L without lowering the gates: the kit's nMOS V_T rises at short L | IC 0.094; ff_hot gates -4 mV, least cascode (xs2.xke) -21 mV against -7; loop at -180 deg tt -0.279 dB, ss_hot -0.579, ff_cold -0.206, ff_hot -0.251 (base -0.308, -0.643, -0.217, -0.371); f0 +1.8%, ff_cold 1.6786 MHz; ss_cold op fails: no figure. Not kept | inv a1, a1b |
| units w=50u l=0.8u ng=5 (area as now), K2 17.53/31 | IC with the units' mismatch area kept | IC 0.083; ff_hot gates -13 mV, least cascode -43 mV; loop tt -0.262, ff_hot -0.250 dB; ss_cold op fails. Not kept | inv a2 |
| the same, followers l=4u | more lift at ff_hot (R22) | ff_hot least cascode +53 mV, loop -0.311 dB; ss_cold: YIN 0.840 -> 0.879 V, S1 0.790 -> 0.879 V, the adder's K2 cascode xck 29 mV of V_DS (-181 mV margin), K2 current 0.16 uA against 0.29, loop -0.718 dB (base -0.335): K -4.3%. Not kept | inv a3 |

Inversion coefficient (ic.sp in /tmp/h_section2/ic: gm/I of one unit at
V_DS 0.2 V, ss, -40 C, at I_f = 3.62 uA, n from 5 nA): w=40u 0.129, 56u
0.089, 64u 0.077. `scripts/inversion.py` does the same: w=40u l=1u ng=4
(as drawn) 0.132. Unmet: 0.132 at rest.

Runs "inv": `signoff sim` of the ac bench with `--samples 0`, on the
schematic (a scratch copy of signoff/aitpass.toml without ap_core's
`layout` key), from branch att_inv at 6838b3f with the change named; base
on the same schematic: tt 1.3091 MHz, loop -0.308 dB; ss_cold 1.074, -0.335;
ss_hot 1.0311, -0.643; ff_cold 1.6525, -0.217; ff_hot 1.532, -0.371. The
schematic's Q (tt 33) is not the drawn core's (14.9), so only the loop's
change counts. Gates and cascode margins: scripts/headroom.py at ff_hot;
at ss_cold headroom.py's three operating points fail (base too), so the
ss_cold figures are the ac bench's own operating point (`show`).

scripts/inversion.py (ss, -40 C, 3.617 uA; ff, 105 C, 7.2 uA):

| unit | IC, ss_cold | V_GS ss_cold | V_GS ff_hot |
|---|---|---|---|
| w=40u l=1u ng=4 | 0.132 | 277.0 mV | 91.9 mV |
| w=40u l=0.7u ng=4 | 0.094 | 284.6 | 88.3 |
| w=40u l=0.6u ng=4 | 0.082 | 289.2 | 88.2 |
| w=50u l=0.8u ng=5 | 0.083 | 275.4 | 79.0 |
| w=60u l=1u ng=6 | 0.084 | 266.1 | 73.1 |

Short units meet IC with the gates where they are (the kit's V_T rises as
L falls), at 30% less area (V_T mismatch +20%) and DIBL 5.3% per 50 mV
against 4.6% (ff_hot, V_DS 0.25 V). What stops them is the ss_cold
operating point: with the base cells it converges only by source stepping;
with l=0.7u or l=0.8u units it fails in signoff's runs. A hand rerun of
a1b's ss_cold deck with nodesets from a transient op reached all three ac
analyses, but in a dead state: the closed loop peaks at 0.106 at 0.933 MHz
(base 1.968 at 1.0715 MHz), and ac_post finds no resonance. A likely cause,
not shown: the gates' +8 mV at ss_cold raise every lifted drain. More lift
at ff_hot moves the cascodes' drains up at ss_cold by about as much,
where YIN and S1 already sit 0.23 and 0.28 V under VDDA and the adder's
output cascodes run in triode (base): a longer follower lifts both
corners alike, and the stack's room is spent at both ends. In the same
ss_cold operating point (base) the units' V_DS is 0.120 to 0.135 V, 6.0 to
6.7 V_T (xs1.xmc at 7.0 uA, the VF2 and X units at 3.6 uA): under R17's
8 V_T, which the c884 figures above (8.2) no longer show.

So with this stack at 1.08 V the item is out of reach: IC falls only with
W/L up (gates down at ff_hot, where the lifts' sinks and the expanders'
cascodes are already at their edge) or with L down (gates up at ss_cold,
where the op is lost), and the follower's lift moves alike at both ends.
Best figure: IC 0.094 (l=0.7u), with no ss_cold operating point; as kept,
0.132.

## Headroom (scripts/headroom.py, VQA at VQ and VQ +- 9 mV)

headroom.py now also prints each exponential unit's V_DS over V_T (the
sections' and the servos' sense units). Least section unit: tt 9.1, ss_cold
8.2 (xs1.xmu), ss_hot 8.8, ff_cold 9.4, ff_hot 9.3 V_T; the adder's sense
unit xsy 7.7 V_T at ss_cold (runs c884_C). At ss_cold the stack works with
VQA tied (the op fails only with the servos): least section margins the I_f
sink bottoms -58 mV (cascoded, as before), conveyor B's driver in section 2
-21 mV at VQA + 9 mV, conveyor mirrors +16 mV.

## Stability

Kick (tools/kick: 1 uA for 10 ns into YIN and S1 from the op, Gear 2, 2 us):
no ringing at tt, ss_hot, ff_cold, ff_hot (HF residue 4 to 20 uV after
0.5 us, the filter's own ring); the old cell without XCc: 50 mV sustained.
stab tt (st_tt): conveyor A fixtures a1r 28.7, a1h 47.9 deg (old lift 30.9,
57.1); conveyor B 98 deg and more; regulated input 66.1; the a1l and a2l
fixtures read a DC loop gain of 1e-10 with the old lift too (the bench
fails at tt on main as well).

## Mismatch

mc at c884 (`ac --corner tt --samples 16 -j 2`, run mc_c884, K2 19/31,
servos on): f0 1.2739 to 1.3158 MHz (sigma 0.0132), Q 10.24 to 58.02, 5 of
16 over 30, loop sigma 0.258 dB (about 3% of K, as before the change): the
nominal K is high (Q 23.4) until K2 is trimmed.

## Current

323 uA from VDD at tt (op of c884_tt), unchanged: the resistors carry none.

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
