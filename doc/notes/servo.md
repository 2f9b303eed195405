# Gain servos, loop opening in CAL, sequencer CAL state

Branch `servo`. Runs are `signoff sim signoff/aitpass.toml BENCH --corner C
--samples N --out /tmp/h_servo/RUN -j 2`; "mc" is `ac --corner tt --samples 16`.
Scratch tools (not committed): `/tmp/h_servo/tools/mc.py` reruns the 16 sample
decks of an mc run with mismatch kept in one group (mm_ok=0 elsewhere) and
reads K as |T| at the -180 degree point of the double injection;
`/tmp/h_servo/tr/mk.py` writes the wake transient.

## Ports

- `adder IIN FB YOUT IOUT VQA1 VQA2 VDDA VSS NB PB CAL CLAMP S1 VQ1 VQ2 IF2A IF2B`
  (`adder_core` adds `X XG`)
- `aitpass_analog VDD VSS IIN IOUT PWR_ON CLAMP CAL`
- `aitpass_seq CLK RST_N EN PWR_ON CLAMP CAL READY` (N = 16, M = 10; 9 flops,
  36 cells; Icarus check by hand: PWR_ON 0.75 us after EN, CAL 16 CLK later,
  READY 10 CLK after that)
- `scripts/synth_seq.ys` is now a Tcl script: `yosys -c scripts/synth_seq.ys`,
  kit from `$PDK_ROOT`.

## The servo as built

- Sense: a unit on section 1's compressor gate (y), a unit on section 2's
  (s1), each cascoded on its section's IF2 so its drain sits at VF2; a as
  J' - I_R' (two J units and a copy of the 31-unit reference array on FB).
  Each current into its own pMOS diode (80u/4u). The s1 sense is shared by
  both servos, so its error cancels in K.
- Servo i: a pMOS pair (40u/10u) compares two sense diodes into a nMOS mirror
  (2u/200u); its output is the integrating node VQA_i, 20 pF cap_cmim to
  VQ_i. Tails from PB: RUN 0.15u/70u (switch on CLAMP low), CAL 0.8u/4u (switch
  on CAL), so the speed is switched ahead of the node. Reset: a second pair
  (follower VQA -> VQ) with its own tail, on while CLAMP is high.
- Loop opening in CAL: the K2 arrays' gates (FBK) switch from FB to FBR, a
  31-unit replica at I_f; the K3 copies' gates (K3G) from XG to XGR, a 31-unit
  replica of the input array at I_f (transmission gates on CAL, CALB).
- J units (XJ, XAJ) 8u/32u for matching: they carry 4.36 uA, not 5 uA, at tt.

## Figures (commit 27b5ae6 unless named)

Acceptance, mc (run mc6): all 16 samples stable, Q 8.09 to 26.63 (sigma
5.49), f0 1.219 to 1.290 MHz. Before the servos (commit 0cd333e, run
base_mc): 5 of 16 unstable.

Nominal corners, ac (runs c6_CORNER; before: the design notes' CI figures):

| corner | f0 MHz | Q | loop dB | gain dB | before: f0, Q |
|---|---|---|---|---|---|
| tt | 1.2555 | 11.9 | -0.78 | -2.66 | 1.286, 15.5 |
| ss_cold | 1.0296 | 10.71 | -0.86 | -3.40 | 1.066, - |
| ss_hot | 1.0417 | **5.75** | -1.61 | -8.62 | -, 7.8 |
| ff_cold | 1.562 | 14.44 | -0.63 | -0.93 | -, 25.6 |
| ff_hot | **2.176** | 8.13 | -1.19 | -8.58 | 2.24, 6.1 |

K's mean fell: nominal K 0.935 -> 0.914 at tt (loop -0.59 -> -0.78 dB), Q
15.5 -> 11.9, gain_f0 row missed (-2.66 dB). The sections' DC gain was 1.031
before; the servos hold it near one, and the servo's own systematic offset
(below) adds. One K2 unit is 4% of K (Q by 60%), too coarse: K2 left at
25/31. Lever: remove the systematic offset, then trim K2.

sigma(K) by group, mismatch in that group only, servos on (run s3_mc, the
previous tail sizes; `mc.py ... GROUP servo`), against the first cut (R16):

| group | before (R16) | after |
|---|---|---|
| all | 22% (5 unstable); 20.0% on this design with VQA tied to VQ (mc6, `mc.py ... all noservo`, K 0.618 to 1.199) | 2.89% (2.90% at 27b5ae6) |
| four conveyors | 24% | 2.91% |
| sections' other devices | 4.0% | 1.81% |
| adder, servo part (sense, OTAs) | - | 0.73% |
| adder, rest (arrays, J) | 1.0% | 1.46% |
| reference and power-down set | 0.2% | 0.24% |

Per-sample DC gains at commit 27b5ae6 (s1/y and a/s1 from the compressors'
currents and i(Vx), operating point of the ac deck; run mc6 through
`mc.py ... all servo`): sigma(K) 2.90%, K 0.877 to 0.965, mean 0.925.
The servo holds its sensed ratio; the true DC gain spreads about 3% by the
sense errors (compressor 1 against its copy unit, J' against J, XR against
its copy).

| sample | g1 = s1/y | g2 = a/s1 | VQA1-VQ1 mV | VQA2-VQ2 mV | K |
|---|---|---|---|---|---|
| 1 | 0.9223 | 1.0204 | -0.21 | 1.80 | 0.8809 |
| 2 | 1.0112 | 1.0014 | 3.45 | 7.93 | 0.9555 |
| 3 | 1.0348 | 0.9831 | -1.17 | 4.09 | 0.9538 |
| 4 | 0.9850 | 1.0079 | 3.77 | 4.67 | 0.9374 |
| 5 | 1.0599 | 0.9450 | 1.16 | 3.72 | 0.9167 |
| 6 | 0.9862 | 0.9686 | -3.21 | 0.10 | 0.8943 |
| 7 | 0.9631 | 0.9748 | 3.62 | 8.34 | 0.8766 |
| 8 | 1.0182 | 0.9891 | 6.00 | 3.17 | 0.9268 |
| 9 | 1.0012 | 0.9810 | -7.67 | -1.40 | 0.9260 |
| 10 | 0.9748 | 1.0271 | 3.46 | -2.91 | 0.9156 |
| 11 | 0.9748 | 1.0258 | -1.87 | 3.04 | 0.9516 |
| 12 | 1.0487 | 0.9886 | -2.14 | -6.29 | 0.9652 |
| 13 | 1.0035 | 1.0016 | -11.61 | 10.09 | 0.9032 |
| 14 | 0.9651 | 1.0131 | 0.05 | -0.55 | 0.9141 |
| 15 | 1.0216 | 0.9837 | 4.39 | 10.94 | 0.9412 |
| 16 | 0.9605 | 1.0204 | 0.28 | -0.22 | 0.9434 |

Speeds and stability, stab tt (run st2_tt): servo 1 CAL 67.6 deg at 113
kHz (tau 1.4 us), servo 2 CAL 69.8 deg at 128 kHz, RUN 74.0 and 73.5 deg at
3.15 and 3.29 kHz; regulated input 66.0 deg; least of all loops 62.1 deg
(conveyor a2l, unchanged). Names written: va_/vb_/iy_ sv1c sv1r sv2c sv2r.
The sweep now starts at 10 mHz (the RUN loop crosses at 3 kHz).

Leak at VQA1, ac tt operating point (run s3_tt, cap then the other way
round): the OTA's net output 113 pA (XQB1 8.07 nA in, XMO1 7.96 nA out),
of which rshunt 2 x 30 pA (node and the cap model's inner node; the cap is
now turned so the inner node is on VQ), conveyor A's Y1 gate 5.3 pA. At
tau 53 us and 20 pF, 113 pA is 0.3 mV at VQA, 0.8% of g: over the 0.1%.
Not measured at ff_hot.

Transient (Gear 2, 1 ns step; run /tmp/h_servo/tr/tt_a, seed 13; with 5 ns
steps it stalled at 8.5 us, node src): CAL 10.75 to 15.75 us; VQA - VQ at
the CAL to RUN edge -12.4 and +10.5 mV (operating-point equilibria -11.5 and
+10.2 mV). ss_hot seed 13 (tr/ss_hot_s13): servo 2 at +108 mV at the edge,
not acquired.

Current: 282 uA from VDD at tt (ac operating point, run s2_tt; was 269 uA). idd and pd not run.

## Design failures

1. Device names clashed (XPB1 bias and pair): renamed the pairs XQ*.
2. The first mirror (20u/20u) ran at VGS 23 mV at 5 nA, under 4 V_T: the
   diode in triode, a 2:1 mirror, 25 mV of systematic offset, y at 10 uA.
   A stacked cascode left a 4 mV VDS difference (7%). Fix: W/L 0.01
   (2u/200u), VGS 0.195 V; 2% ratio error remains from its VDS (0.195 vs
   0.295 V): 0.7 mV of offset, 1.3% of g1 (g1 0.987 at tt).
3. J at 8u/16u carried 8 uA per unit (long-L threshold): the fold ran at 2x
   density. Fix: 8u/32u, 4.36 uA.
4. Open: with the conveyors' mismatch alone the servos hold both DC gains
   within 0.2%, yet K spreads 2.9% (0.875 to 0.988): the conveyors move the
   gain at f0 apart from the DC gain (sample 8: section 1's gain at f0 1.11
   at DC gain 0.985; sample 7: 1.025 at 0.988; AC ratio v(s1)/v(yin), decks
   mc_ddcc_servo/s7, s8). A DC servo cannot take that out; not explained.
5. Open: at ss_hot in CAL the W/L 0.01 mirror needs about 0.45 V of VDS at
   the CAL current (VGS 0.67 V), above VQ: servo 2 stays at VQ + 122 mV, a
   above J, the a sense clipped (stab ss_hot: sv2c DC loop gain -0.0017; the
   transient agrees). The reset pair shares the mirror and fails the same
   way: VQA 50 mV over VQ in WAIT at tt. Tried: a W/L 1/15 mirror (tt Q 8.9,
   ss_hot 2.6: the diode at 0.104 V); a level-shifted diode with separate
   CAL and reset mirrors (dead: lv nMOS carry nA at VGS = 0, the off CAL
   mirror leaked 0.5 nA into VQA). Both reverted. Lever: separate RUN and
   CAL/reset output stages with pMOS-switched sources, or more RUN current
   with a larger C.
6. Open: after RUN at tt the filter rang up (3.7 uA pk-pk) and then latched
   (y 8.9 uA, a over J), VQA running away to -97 and -75 mV. J at 8.7 uA
   leaves little range for a: J units back to 5 uA each.

## Unmet

sigma(K) 2.9% against 1.2%; K's mean down 2.2%; ss_hot Q and ff_hot f0
(sections); CAL and reset at ss_hot; RUN latch in the transient; leak at
ff_hot unmeasured; CAL tau 1.4 us at tt (M = 10 CLK is 3.6 tau).
