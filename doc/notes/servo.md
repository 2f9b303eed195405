# Gain servos, loop opening in CAL

Second cut, branch `servo2`; the first cut (branch `servo`) is summarised at
the end. Figures name their runs:

- `RUN` is `signoff sim signoff/aitpass.toml ac --corner C --samples 0
  --out /tmp/h_servo2/RUN -j 1` from the worktree's root; `mc3` is the same
  with `--corner tt --samples 16 -j 2`.
- Scratch decks (not committed, `/tmp/h_servo2/s`) are the ac deck's circuit
  with its control block replaced: "op" decks print the operating point in
  RUN and then in CAL (`alter vcal`); "rail" decks force W1 and W2 to VSS or
  VDDA by sources; "tr" decks run a transient from power-up: PWR_ON at
  0.5 us, CLAMP high to 9 us, CAL 9 to 14 us, RUN to 60 us, Gear of order 2,
  5 ns largest step.
- Every run named here was checked for "Transient op started" in its log:
  none has it.

## Ports

Unchanged: `adder IIN FB YOUT IOUT VQA1 VQA2 VDDA VSS NB PB CAL CLAMP VU1 VU2
VQ1 VQ2`; `adder_core` adds `X XG`.

## The servo as built

- Sense (unchanged): a unit on each compressor's gate (VU1: y, VU2: s1),
  cascoded on VQ; a as J' - I_R'. Each into its own pMOS diode 80u/4u (SY,
  SS, SA).
- Integrator, one per section, on node W_i: 8 pF cap_cmim from W to VSS.
  - RUN OTA: pMOS pair 40u/10u on two sense diodes, bulk on VDDA; tail
    0.9u/70u from PB (46 nA at tt), on whenever VDDA is up; self-cascoded
    nMOS mirror, bottoms 1u/100u, tops 2u/2u.
  - CAL OTA: pMOS pair 40u/8u ng=4, bulk at its source; tail 1.6u/4u
    switched by CAL; self-cascoded mirror, bottoms 4u/8u, tops 16u/1u; the
    pair's output reaches W through a pMOS switch (gate CALB, 12u ng=2),
    the mirror's through an nMOS switch (gate CAL, 2u/0.13u) whose other
    side a pMOS (gate CAL) holds at VDDA in RUN; in RUN its pair's sources
    are pulled to VSS. (Was: two pMOS switches, 2u and 10u; failure 15.)
  - Reset: an nMOS switch (0.3u/1u, gate CLAMP) holds W at WR in OFF and
    WAIT. WR: a pMOS diode 1.5u/4u on one NB unit, within 80 mV of the
    sense diodes at every corner.
- Range stage, one per section: nMOS pair 2u/0.5u (gates W and WR), tail
  two NB units 0.3u/6u, both drains into pMOS diodes 2u/4u, one mirrored
  into VQA (I1); one NB unit sinks I_b/2 out of VQA; R = rppd 1u/115u
  (30 kOhm) from VQA to VQ, 10 pF across it. VQA - VQ = R (I1 - I_b/2) is
  bounded whatever W does, and PTAT like n V_T (I_b from I_f, R rppd):
  +-19 mV at tt, wider than the architecture's +-9 mV since the first cut's
  16 samples needed up to 11.6 mV.
  Gain dVQA/dW near 0.2, so 8 pF at W acts as 40 pF at VQA.
- Loop opening in CAL (unchanged): FBK from FB to FBR, K3G from XG to XGR.
- K2 = 18.53/31: 18 units and a fractional unit of the same width, l=3u
  (0.53 of a unit); l=6u (0.27), l=12u (0.14) and l=24u (0.07) are the
  finer steps (0.07 of a unit is 0.4% of K). Each its own instance; the
  same in the IOUT copy (XC2_*). Fractions measured on a unit at FB's bias at each corner, within 4% of
  their value over corners (0.53, 0.27, 0.14, 0.07 at tt).
- K3 = 2.48/31: two units and three of l=16u, 32u and 64u (0.27, 0.14,
  0.07 of a unit) in each copy.
- y trim XYT and XDT 4.5u/8u (were 2.3u/8u): y_dc 4.78 uA at tt, was 4.31.

Current from VDDA into the adder, servos included: 60.7 uA at tt, 75.9 uA
at ff_hot; the macro 333.6 uA at tt, 435 uA at ff_hot (op decks at commit
70e68d4). Budget 60 + 20 uA; limit 350 uA at tt.

## Figures

Final state (commit of this note; K2 18.53/31, K3 2.48/31), nominal corners,
ac; before: the lead's commit 5f3adc8 (runs b_tt, b_ssc and the lead's own);
and the state with Q 15.6 at tt (commit 70e68d4, K2 18.80/31, K3 2.14/31):

| corner | run | f0 MHz | Q | gain dB | loop dB | at 70e68d4: Q, gain, loop (runs r15_tt, f_*) | before: f0, Q, gain, loop |
|---|---|---|---|---|---|---|---|
| tt | h_tt | 1.2153 | 13.20 | -0.25 | -0.744 | 15.58, -0.02, -0.632 | 1.2224, 13.49, -2.32, -0.75 |
| ss_cold | h_ss_cold | 0.9895 | 18.07 | 2.02 | -0.544 | 22.56, 3.16, -0.437 | no figure (op failed) |
| ss_hot | h_ss_hot | 0.9547 | 8.28 | -4.15 | -1.173 | 9.16, -4.45, -1.065 | 0.946, 4.89 |
| ff_cold | h_ff_cold | 1.5432 | 17.82 | 2.24 | -0.558 | 22.49, 3.00, -0.444 | 1.547, 22.6 |
| ff_hot | h_ff_hot | 1.4877 | 3.70 | -12.13 | -2.714 | 3.86, -12.93, -2.608 | 1.474, 3.14, -, -3.25 |

Mismatch, 16 samples at tt:

- mc_alt (K2 18.53/31; K3 was 2.41/31 in that run, and K3 sits outside the
  loop: Q at tt 13.18 there, 13.20 with the final K3): q row met, Q 10.42
  to 28.3 (sigma 6.1): 19.51, 11.56, 27.79, 11.78, 12.46, 11.6, 11.4, 28.3,
  11.62, 12.83, 11.68, 10.42, 15.59, 14.7, 10.63, 23.85; f0 1.1986 to
  1.2317 MHz (sigma 0.0084); loop -0.94 to -0.35 dB.
- mc3 (commit 70e68d4, Q 15.58 nominal): Q 12.1 to 47.9 (sigma 10.6), 3 of
  16 over 30; f0 1.1958 to 1.2288 MHz. The samples' K ran from -1.9% to
  +4.4% of the nominal, so the nominal went to Q 13.2.
- Earlier states: mc (commit f4d2d5a, Q 14.6 nominal) Q 7.84 to 29.14, one
  under 8; mc2 (commit d571d8f, Q 15.4) Q 7.15 to 32.3, two outside.

The servo figures below (ratios, rails, transients, leaks) were taken at
commit 70e68d4 or 1a879cb, whose servos are those of the final state; K2
and K3 do not enter them.

Operating point: a plain `op` (no nodeset) converges without the transient
fallback at all five corners (runs h_*, and f_*, r15_tt at 70e68d4) and on
all 16 samples (mc_alt, mc3); at ss_cold the lead's run fell back to a
transient op.

Range of each correction (rail decks at commit 0983431, W forced to VSS
and VDDA): VQA - VQ from -18.7 to +19.7 mV at tt, -13.9 to +14.0 mV at
ss_cold, -24.0 to +25.5 mV at ff_hot. At every one of the four rail
combinations at these three corners each servo calls for W back inside:
with W low its sense reads s1 < y (servo 1) or a < s1 (servo 2) and its
OTA pushes 30 to 70 nA into the forcing source; with W high the senses read
s1 > y and a > s1. At ff_hot with both W low section 2's output reverses
(a -2.8 uA into FB), the a-sense reads 27 nA, and servo 2 still pushes W2
up. No DC state holds a servo at a rail or a section off.

Sense ratios held (op decks, sense units' currents y : s1 : a), RUN and CAL:

| corner | RUN s1/y, a/s1 | CAL s1/y, a/s1 |
|---|---|---|
| tt | 0.991, 0.991 | 0.982, 0.982 |
| ss_cold | 0.989, 0.990 | 1.021, 1.035 |
| ss_hot | 0.990, 0.990 | 0.984, 0.984 |
| ff_cold | 0.990, 0.990 | 0.978, 0.978 |
| ff_hot | 0.985, 0.984 | 0.975, 0.975 |

Wake-up path (tr decks, nominal): VQA - VQ at the end of WAIT, of CAL and
at 60 us, servo 1 / servo 2, and the loop's ringing (a, peak to peak):

| corner | WAIT mV | CAL end mV | 60 us mV | ringing |
|---|---|---|---|---|
| tt | -0.37 / -0.37 | -0.07 / -0.53 | +0.14 / +0.24 | 0.64 uA at 15 us, 0 by 40 us |
| ss_cold | -1.66 / -1.80 | +0.76 / +0.58 | +0.43 / +0.04 | 4.5 uA at 20 us, 0.5 uA at 59 us |
| ss_hot | -1.25 / -1.27 | +1.35 / +0.81 | +1.57 / +1.29 | 1.4 uA at 15 us, 0 by 40 us |
| ff_hot | +0.56 / +0.61 | +0.02 / +0.28 | +0.16 / +1.21 | 1.2 uA at 15 us, 0 by 20 us |

From the clamp release to 60 us VQA - VQ stays between -2.7 and +2.2 mV
at tt, -5.3 and +2.8 mV at ss_cold, -1.3 and +3.3 mV at ss_hot, -12.9 and
+8.0 mV at ff_hot (the extremes within 1 us of the release). a dips to
-3.4 uA at ss_cold 0.6 us after the release (a transient, not a state) and
is 4.6 to 5.7 uA from 40 us on at all four: the dead state of the lead's
ss_cold run is not reached from reset. At ss_cold the CAL OTA's offset
(CAL a/s1 1.035) leaves K high at the release; the loop rings to 4.5 uA and
the RUN servo takes it down over about 40 us.

Off switches on W (op, ff_hot, RUN): 0.04 pA (pair side), 0.17 pA (mirror
side), reset switch under 1 fA.

Block bench `benches/blocks/adder_tb.sp` at tt (its adder instances given
the current ports, VQ 0.42 V, margins read inside xcore; run by hand in
benches/blocks), final state: k2 0.5978 (18.53/31 = 0.5977), FB at 177.6
degrees at f0, FB's pole 32.5 MHz, k3 0.0764 (2.48/31 = 0.0800), Zin 2.13
kOhm, IOUT/YOUT 0.9988, regulated input 73.5 degrees, 60.2 uA from VDDA
(servos in reset), y_dc 4.48 uA, IOUT in power-down 0.31 nA; margins under
zero: XDC -27 mV, XCR -8 mV. At commit 70e68d4: k2 0.6061 (18.80/31 =
0.6065), k3 0.0665 (2.14/31), Zin 1.87 kOhm, 68.4 degrees.

### The hot corners' K: the adder's and the servo's share

- Servo offset in RUN from leakage: with the lead's RUN tail (0.15u/70u,
  9 nA) and the 40u pair drain on the integrating node, the pair's drain
  junctions (AD from w) leak 0.46 and 0.86 nA at ss_hot, unequal because
  their drains sit at W and at the mirror diode; against 9 nA that held the
  DC ratios 8% low at ss_hot (op decks, commit f4d2d5a). The same circuit
  with the RUN tail ten times larger (scratch x_ssh, x_ffh): ss_hot loop
  -1.655 to -1.321 dB, Q 5.97 to 7.21; ff_hot -3.11 to -2.85 dB. That part,
  0.33 dB at ss_hot and 0.26 dB at ff_hot, came from the servo; this cut
  removes most of it (RUN ratios within 1.6% at every corner, above).
- What is left (commit 70e68d4, scratch y_* and yx_*: RUN tail ten times
  larger in a copy): VQA rises 0.30 and 0.31 mV at ss_hot (K +1.4%, loop
  +0.12 dB), 0.46 and 0.47 mV at ff_hot (K +2.1%). The ten-times tail moves
  the servo's loop into the ac band (the extractor refused both responses),
  so these are read from the operating points.
- Sense units' error (sense currents against the compressors' and i(Vx)):
  ss_hot y -0.67%, s1 -0.68%, a -0.34%: a/s1 held 0.34% low (K -0.2%);
  ff_hot y +1.5%, s1 +1.5%, a -0.65%: a/s1 held 2.2% high (K +1.1%).
- Leak at W from the simulator's rshunt (1e10 from every node): 65 pA at
  tt, 80 pA at ff_hot, against 46 nA.
- So of ff_hot's loop loss against tt (-2.61 against -0.63 dB) the adder and
  servos hold about 0.1 dB net; of ss_hot's (-1.07 against -0.63 dB) about
  0.15 dB. The rest is the sections' gain at f0 against their DC gain.

## Design failures, this cut

7. **No operating point at ss_cold** (lead's run of commit 5f3adc8, and
   rerun b_ssc): dynamic gmin, true gmin and source stepping failed; the
   transient op left VQA1 - VQ1 at -38 mV, VQA2 - VQ2 at -122 mV, section 2
   dead. Cause: VQA was the integrating node with nothing bounding it; a
   section whose g falls under 0.5 gives no DC output (2g - 1 < 0), its
   servo's sense then clips, and that state is a solution. Fix: the
   integrator on its own node W and a range stage that bounds VQA - VQ,
   PTAT (above).
8. **The W/L 0.01 mirror's output current rose 7% from V_DS 0.2 to 0.6 V**
   (2u/200u, tt, bench of the pair and mirror alone): with W above the diode
   that is a systematic offset of the servo (sense ratios 5.7% low at tt,
   op decks at an intermediate commit). Fix: self-cascoded mirrors.
9. **A self-cascode with tops only four times the bottoms' W/L** (CAL mirror
   4u/8u under 4u/2u) left the bottoms at 60 mV, in triode, 7 mV apart: CAL
   ratios 4 to 8% off. Fix: tops 16u/1u (CAL ratios within 2.5%), RUN tops
   2u/2u.
10. **Leak at W against a few nA** (above, failure of the lead's tail):
    junctions of the 40u pair drains, 0.4 nA apart at 105 C. Fix: RUN tail
    six times (46 nA), the cap 8 pF to keep the speed; the junction leaks
    still differ, now 1% of the tail.
11. **CAL ran the wrong way in the transient** (tr decks at commit 882698f:
    VQA at +19 mV, the range's top, through CAL with s1 over y by 57 mV of
    sense; then -15 mV in RUN, not settled at 60 us). Cause: one OTA with
    its tail switched from 9 nA to 0.67 uA; its 2u/200u mirror (about 6 pF
    of gate) charged for microseconds while the pair's other half drove W
    up, and at the RUN edge it would have discharged 2 pC into W. Fix: the
    RUN OTA runs always, so its mirror's gate never swings; a separate CAL
    OTA with a small mirror joins W through switches. The RUN mirror went
    to 1u/100u: at 400 um2 its gate was still charging 25 us after
    power-up (M1 0.07 to 0.16 V, tr trace at tt) and W drifted with it.
12. **nMOS switches on W leaked at ff_hot**: 9 nA through a 1u/0.5u switch
    stacked on the off CAL mirror; a mirror switched at its source with a
    transmission gate on W held the RUN ratios 11 to 15% off at ff_hot.
    Fix: pMOS switches only, gate at VDDA in RUN with W their source: under
    0.2 pA at ff_hot.
13. **A 2u pMOS switch could not pass the CAL current at ss_cold** (W at
    0.53 V, near its threshold): CAL ratios 43% off there. Fix: 10u, ng=2.
14. **The gain at f0 was -2.32 dB and K2 moved K by 4% a unit** (lead's run).
    Cause: K2 = 19/31 and K3 = 2/31 in whole units; y_dc 15% low (trim sized
    for K2 = 25/31). Fix: fractional units (above), K2 and K3 set from ac
    at tt; trim resized.
15. **The 10u switch still starved the CAL mirror at ss_cold** (CI run of
    1fd08fb, stab ss_cold: sv1c -8.7 dB, sv2c -9.3 dB at DC, no unity
    crossing). Cause: failure 13's pMOS has W as its source and its gate at
    VSS, so W (0.52 V, WR's level at ss_cold) sets its drive, not the OTA;
    the mirror's output fell into triode to pull its current (0.41 V across
    the switch), while the pair's switch, whose source QC rises as it must,
    needed 0.06 V. Fix: the mirror's switch an nMOS (below).

## Levers tried

| lever | result | run |
|---|---|---|
| range stage, pair 10u/2u, integrator 4 pF, WR on a 40u/4u diode | op at all corners; the OTA's pair in triode at ff_hot (W 0.13 V over SY) | op decks, commit before f4d2d5a |
| WR on 16u/4u, then 1.5u/4u (single wide pMOS fingers carry little) | WR within 80 mV of SY | op decks |
| pair bulk on VDDA | pair V_SD 0.21 V at ff_hot (was 0.03) | op decks |
| range pair 2u/0.5u | no change in the ratios (the gate current read at first was the probe node's rshunt) | op decks |
| RUN tail three times (0.45u/70u) | RUN ratios 2.6% to 1.5% at tt, 8.5% to 3% hot; tt Q 14.6 to 13.2 before the K2 retrim | c2_* |
| CAL pair 40u/8u for 20u/2u | no change: the CAL offset was the mirror (failure 9) | op decks |
| K2 fractional steps 18.41, 18.48, 18.53, 18.60, 18.67, 18.74, 18.80 | Q 14.4 to 16 at the earlier states; at the final servos 18.53: 13.2, 18.74: 14.3, 18.80: 15.6 | r8 to r15, alt_tt, h_tt |
| K3 2.14, 2.41, 2.48 units with K2 18.53 | gain at f0 -0.50 (alt_tt, 2.41), -0.25 dB (h_tt, 2.48) | alt_tt, h_tt |
| XWR 6u/4u (stab helper: W higher at every corner) | CAL at ss_cold 45 dB, 87 degrees; at ff_hot the RUN servos' DC loop gain 44 to 29 dB, Q 12.0 to 10.7 (W near the RUN pair's sources) | wr_ss_cold, wr_ff_hot, acwr_ffh (doc/notes/stab.md) |
| CAL mirror's switch an nMOS, its side at WR in RUN | CAL at ss_cold 52.5 dB, 76.7 degrees; WR 5 mV low at ff_hot, Q 13.32 to 12.84 | a1_*, 7ab72a6 |
| the same, its side at VDDA | tt as before; Q 12.92 at ff_hot, 10.30 at ss_hot (the old switch's leak into W gone) | a2_*, 467554c |
| and the pair's switch 10u, then 12u, ng=2 | ff_hot Q 13.23, then 13.31; ss_hot 10.55, then 10.62; kept at 12u | a3_*, 278d85c; a4_*, 7619205 |

## CAL at ss_cold (branch att_servo)

Runs: `RUN` is `signoff sim signoff/aitpass.toml BENCH --corner C --samples
0 --out /tmp/h_att_servo/RUN -j 1` at the commit named; base is the CI run
of 1fd08fb (cells and benches as 6838b3f). Scratch decks (`jx`, `op`, not
committed) are those runs' decks by hand with one device changed in their
`cells.spice`, or stopped after the operating point with a print.

The mirror's side now passes through an nMOS (2u/0.13u, gate CAL): its
source is the mirror's output, which settles where the current needs, with
1.2 V on the gate at every corner. In RUN a pMOS (0.3u/1u, gate CAL) holds
that side at VDDA, so the switch has W as its source and VGS of -W. Held
at WR instead, the off mirror's leak pulled WR 5 mV down at ff_hot (op
decks: 801.0 to 795.9 mV), and W with it. W's own leak matters at the hot
corners: the old 10u pMOS, gate at VDDA, passed 75 pA into W at ff_hot in
RUN (op lk_base, a 0 V source in series); with it gone the RUN servo held
K 0.3% lower there (Q 13.32 to 12.92) and at ss_hot (10.62 to 10.30); with
the mirror's switch not connected at all, 12.93 (jx v2), so the nMOS costs
nothing, and the junction areas of the old switch made no difference (jx
base_ffh, ad near zero: 13.32). The pair's pMOS switch therefore carries
the 12 um of off pMOS W had (2u and 10u): ff_hot 13.31 (10u: 13.23).

| state | commit | CAL ss_cold dB / deg | stab min ss_cold, tt, ff_hot | ac tt f0, Q, dB | ff_hot Q, dB | ss_hot Q, dB | runs |
|---|---|---|---|---|---|---|---|
| base | 1fd08fb | -8.7 / none, -9.3 / none | 70.23, 72.78, 66.92 | 1.2686, 15.59, 0.627 | 13.32, -2.552 | 10.62, -2.634 | CI |
| 1: nMOS, held at WR | 7ab72a6 | 52.5 / 76.7, 52.3 / 77.9 | 70.23, 72.78, 66.91 | 1.2684, 15.35, 0.510 | 12.84, -2.841 | - | a1_* |
| 2: held at VDDA | 467554c | 52.5 / 76.7, 52.3 / 77.9 | 70.23, -, - | 1.2686, 15.59, 0.626 | 12.92, -2.802 | 10.30, -2.875 | a2_* |
| 3: pair's switch 10u ng=2 | 278d85c | 51.4 / 76.7, 51.3 / 77.9 | 70.23, -, 66.92 | 1.2686, 15.59, 0.627 | 13.23, -2.608 | 10.55, -2.683 | a3_* |
| 4: pair's switch 12u ng=2 | 7619205 | 51.2 / 76.7, 51.1 / 77.9 | 70.23, 72.79, 66.92 | 1.2686, 15.59, 0.627 | 13.31, -2.557 | 10.62, -2.634 | a4_* |

CAL crosses unity at 179 kHz at ss_cold (tt 162 kHz, ff_hot 153 kHz, as base);
the RUN loops are unchanged (sv1r 70.23 degrees at ss_cold). i_pd at
ff_hot: 0.8262 uA (a4pd_ffh; base 0.8263). At ff_cold, where CAL has its
least margin, sv1c 61.51 degrees (a4_ffc; base 61.53). Not run: wake, tone,
idd, and stab at ss_hot; the CAL offsets at ss_cold (3.5% of a DC ratio
before, the stab helper's op) were not measured again.

## Unmet and open

- Q at tt is 13.2, not near 15 as the brief asked: at Q 15.6 three of the
  16 samples went over 30 (mc3). The spread is the sections' (first cut:
  sigma(K) 1.8% in the sections' other devices, 2.9% in the conveyors with
  the servos holding DC to 0.2%). For Q 15.6 at tt take K2 18.80/31 and K3
  2.14/31 (commit 70e68d4).
- f0_typical 1.215 MHz at tt against 1.235 (the sections' C).
- Hot corners' Q (3.7 at ff_hot, 8.3 at ss_hot): the sections (above).
- CAL offsets up to 3.5% of a DC ratio (ss_cold), so K is 2 to 3% off at the
  release there; the RUN servo corrects it over about 40 us. Measured
  before failure 15's fix, with the CAL loop under one; not measured since.
- The RUN servos' point at the hot corners rests on about 75 pA of leak
  into W (above).
- Speeds not measured: RUN estimated near 7 kHz (tail 4.9 times the first
  cut's, 40 pF at VQA against 20; the architecture asks 3 kHz), CAL near
  1.4 us (tail and capacitance both doubled against the first cut). The
  stab bench does not run the servos' loops.
- The range stage's offset leaves VQA 0.4 mV (tt) to 1.8 mV (ss_cold) from
  VQ in WAIT.
- Noise of R (30 kOhm) at VQA: 22 nV/rtHz, down by 2.6 at f0 by the 10 pF;
  not yet in a noise run.

## First cut (branch `servo`), in short

One servo per section, VQA the integrating node (20 pF to VQ), one pMOS
pair into a W/L 0.01 mirror, tails RUN (switched by CLAMP), CAL and reset (a
second pair, follower VQA to VQ). Its failures: device names clashed (pairs
renamed XQ*); a 20u/20u mirror ran at V_GS 23 mV, a 2:1 mirror (W/L 0.01);
J at 8u/16u carried 8 uA (8u/32u); the conveyors move the gain at f0 apart
from the DC gain (open, sigma(K) 2.9% with the servos); at ss_hot the CAL
mirror needed 0.45 V of V_DS above VQ and servo 2 stayed at +122 mV (now:
W has its own level, failure 11); after RUN at tt the loop rang up and
latched with VQA at -97 mV (the tail switch's mirror charge, failure 11).
Its acceptance run (mc6, commit 27b5ae6): Q 8.09 to 26.63 over 16 samples.
