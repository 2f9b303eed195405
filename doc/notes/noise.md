# Noise (stretch row, noise_stretch)

The stretch row asks for the in-band output noise, from `.noise` at tt over
f0 +- f0/(2Q), at least 40 dB under an output of 0.5 I_f peak
(`benches/noise.sp`, `benches/noise_post.py`). The second cut gives 28.7 dB.
This note ranks the contributors, estimates what the architecture allows at
its current, and records four levers. None closes the row; the best figure
is 30.72 dB at Q 14.43 (30.4 dB at the cut's Q of 15.59).

## Runs

All on branch `att_noise` at 6838b3f, the cells edited as each run says
(scratch edits, not committed). `sim noise NAME`: `signoff sim
signoff/aitpass.toml noise --corner tt --samples 0 --out build/n/NAME -j 2`,
extracted core, schematic pd_set, ptat_ref and adder.

- `base`: the cut as committed. 66.29 nA, 28.7 dB, f0 1.269 MHz, Q 15.59
  (the CI run of 7233a62 gives the same 28.7 dB).
- `a1vr`, `a1`, `a2`, `a3wr`, `a3gc`: the attempts below, `sim noise`.
- `k_ac_C`, `k_stab_C`: `signoff sim signoff/aitpass.toml ac` (and `stab`)
  `--corner C --samples 0 -j 2` with the cells of `a3wr`; `b_ac_C` the same
  ac in an unmodified copy of the branch.
- Contributions: `python3 scripts/noise_contrib.py build/n/NAME` reruns a
  `sim noise` deck with one `.noise` at three points around f0 and prints
  the output density by device and block. The extracted core's devices have
  no schematic names, so the core's split comes from scratch decks, below.
- Scratch, schematic core (`build/n/schNAME`): a `sim noise` deck rerun by hand
  (`SPICE_USERINIT_DIR=build/n/base/spice PDK=ihp-sg13g2 ngspice -b run.sp`,
  read with `noise_post.py`) with `cells.spice`'s extracted ap_core replaced
  by `cells/ap_core.sp`, `ap_section.sp` and `ddcc_plus.sp`. K2 is trimmed
  on the extracted core, so the schematic core runs at a higher Q
  (`schbase`: 25.34 dB at Q 32.99).

Noise inside the loop rises with Q at f0 (density as Q, band as 1/Q), so
runs of different Q are compared at Q 15.59: snr15 = snr + 10 log10(Q /
15.59). The rule holds between `base` and `schbase` (28.70 and 28.60 dB).

## Contributors

Output density at f0 by block, in power shares (`noise_contrib.py` at
1.2685 MHz):

| block | base | a3wr |
|---|---|---|
| ap_core | 51.6% | 76.8% |
| pd_set | 31.3% | 13.0% |
| adder | 9.8% | 8.8% |
| ptat_ref | 7.4% | 1.4% |
| total | 263.4 pA/rtHz | 200.6 pA/rtHz |

The core's split, from the `schbase` deck with the same three-point
`.noise` at its own f0 (1.309 MHz; total 561.4 pA/rtHz at Q 32.99, the
blocks' shares within 1% of `base`'s):

| core's part | share of the total |
|---|---|
| conveyors (DDCC+), four | 47.7% |
| exponential units | 2.6% |
| I_f sinks | 0.6% |
| cascodes, lifts | 0.1% |

- pd_set (base): the replica's PB unit XRP 17.4%, R_Q 4.4%, the VQ buffers'
  pairs and mirrors 9.1%. VQ enters conveyor B at Y2 and conveyor A through
  VQA at Y1; the state cancels it only at DC: at f0 (each section at its
  w0) 0.71 of it reaches the units' gates.
- ptat_ref: mostly through PB into XRP (2.7% XMP2, 2.1% R1); after the cap
  on VR (below) 1.4%.
- adder: the range stages and WR (XWR 2.1%, XGO1, XGD1, XWRJ about 1% each),
  which move VQA; the signal path (arrays, IOUT mirror) 0.5%.
- ap_core: each conveyor's six stage-1 devices (two pairs at I_f/2 a device,
  the mirror) give 76 to 81 pA/rtHz each in section 1 (`schbase`), its
  driver and Z copy 53 to 54, an exponential unit 22 to 40.

## What the architecture allows

A unit at I_f carries shot noise 2 q I_f. Referred to the loop and raised by
Q at f0, k such sources over f0/Q give SNR = I_f / (4 pi q Q f0 k) against
0.5 I_f peak: 51.1 dB - 10 log10 k at 5.1 uA, Q 15.59, 1.27 MHz.

Measured, the exponential units, I_f sinks, cascodes and the adder's signal
path alone (109 of 561 pA/rtHz in `schbase`) would give 25.34 + 14.2 =
39.5 dB at Q 32.99, 42.8 dB at Q 15.59: k about 7, two sections of a few
units each. That is the floor at this I_f, 2.8 dB over the row.

The conveyors hold the rest. Each has four input devices at I_f/2 and a
mirror in weak inversion: its input noise is about 2 x 4 x 2 q (n V_T)^2 /
I_f plus the mirror's, ten or more units' worth, and it adds to the unit's
gate directly. For 40 dB at Q 14.43 the total of `a3wr` (200.6 pA/rtHz)
must fall to 68.9. The core's devices other than the conveyors give 44.8
(6.5% of the core's power in `schbase`), which leaves 52.3 (in power) for
the conveyors against their 170: a tenth of their noise power, and that
with pd_set, adder and ptat_ref made silent (after attempts 1 and 3 they
still give 96 pA/rtHz together, over the 68.9 on their own). Pair noise goes as 1/I, so stage 1 would run at ten times its
8 I_f (41 uA) in all, over 400 uA, against a macro budget of 350 uA of
which 3.5 uA is free (idd, CI run of 7233a62: 346.5 uA).

## Attempts

| # | lever | change | snr | Q | snr15 | run | kept |
|---|---|---|---|---|---|---|---|
| 1 | RC on the replica | 20 pF on pd_set's VR (XCVR) | 30.56 dB | 14.37 | 30.21 | a1vr | best (not committed) |
| 2 | quieter VQ | 1: plus VQ buffers' output caps 1 to 30 pF | 33.58 | 8.26 | 30.82 | a1 | no |
| 2 | | the same, K2 17.80 to 18.80/31 | 31.10 | 13.57 | 30.50 | a2 | no |
| 3 | filtering at VQA | 1: plus 10 pF on WR (XCWR) | 30.72 | 14.43 | 30.38 | a3wr | best (not committed) |
| 3 | | the same, XGC1, XGC2 10 to 20 pF | 31.34 | 12.78 | 30.48 | a3gc | no |
| 4 | RC on VQ in the section | 1 (schematic): 500 kOhm, 5 pF into both conveyors' Y inputs (VQA at A's Y1, VQ at B's Y2) | 32.76 | 10.00 | 30.83 | schrc | no |
| - | (scaling check) | 1 (schematic): conveyors at twice the current, K2 16.80/31 | 29.55 | 26.73 | 31.89 | schx16 | no |
| - | | the same, K2 15.80/31 | 33.52 | 11.54 | 32.21 | schx15 | no |

Against `schfull` (schematic core with attempt 1: 27.50 dB at Q 28.36, snr15
30.10) for the scratch rows.

1. VR sits on about 60 kOhm (R_Q and the diode's 1/gm); 20 pF there puts a
   pole near 0.13 MHz ahead of both buffers, so the replica's and PB's noise
   at f0 falls about tenfold (pd_set 31.3 to 13.0%). It adds no current and
   no loop: VR is only the buffers' input. Q moved 15.59 to 14.37, which
   says VR's impedance reaches the loop through the buffers. Costs: 20 pF of
   MIM, about 1.2 us more to reach VQ after power-up (wake not run).
2. The buffers are single-stage; their load sets their bandwidth, so 30 pF
   on VQ1, VQ2 filters their pairs' noise at f0. Q fell to 8.26: VQ carries
   signal and its impedance at f0 is part of the filter's loop gain (likely
   through the conveyors' pairs on VQ, whose common source moves with the
   state, by C_gs; not traced). With K2 retrimmed (one more unit) Q came back to 13.57 and the gain
   over attempt 1 was 0.3 dB at equal Q, for 60 pF, a retrim and a slower
   clamp level (2.55 uA into 31 pF). Not kept.
3. WR, the range stages' reference, is a diode outside every loop; 10 pF
   takes its share (XWR, XWRJ) out, +0.17 dB at equal Q. Doubling the caps
   across R (XGC) lowered Q to 12.78 (VQA's impedance is in the loop too)
   and moves the CAL loop's VQA pole; +0.1 dB at equal Q. Not kept.
4. The lever the first cut proposed. Filtering only B's VQ would not help:
   the noise would then reach X_B through the state (|w0/(s + w0)| = 0.71 at
   f0) instead of directly (|s/(s + w0)| = 0.71), so both Y inputs are
   filtered. +0.7 dB at equal Q over attempt 1, for a redrawn core and a
   retrim (Q 28.4 to 10.0 on the schematic). Not kept.

The scaling check doubles each conveyor's tails, mirror, stage 2 and CC (RZ
halved): +1.8 to 2.1 dB at equal Q, as halving the conveyors' share
predicts, for 4 I_f more a conveyor (about 80 uA in all). A mirror in strong
inversion (w=4u l=8u, less noise current for its gm) left no resonance to
fit (`schm`): the mirror's headroom fixes it.

## The best cells and their costs

Attempts 1 and 3 together (`a3wr`): 30.72 dB at Q 14.43. Not committed, as
they do not close the row:

```
pd_set:  XCVR VR  VSS cap_cmim w=115u l=115u       (after XRN)
adder:   XCWR  WR VDDA cap_cmim w=81.6u l=81.6u    (after XWRJ)
```

| corner | f0 | Q | gain at f0 | the cut's f0, Q, gain |
|---|---|---|---|---|
| tt | 1.2672 MHz | 14.42 | 0.057 dB | 1.2686, 15.59, 0.627 |
| ss_cold | 1.0452 | 16.55 | 0.986 | 1.0467, 16.9 |
| ss_hot | 0.9992 | 10.83 | -2.407 | 1.0011, 10.62, -2.634 |
| ff_cold | 1.5957 | 14.92 | 0.368 | 1.597, 16.97 |
| ff_hot | 1.4753 | 12.24 | -3.251 | 1.4767, 13.32, -2.552 |

Runs `k_ac_C`; the cut's figures from the CI run of 7233a62, its gains at
ss_hot and ff_hot from `b_ac_C`. Q falls 1.2 at tt and 2.1 at ff_cold (a K2
retrim would restore it), and the gain at f0 at ff_hot falls 0.7 dB, where
THD already misses. Stability (`k_stab_tt`, `k_stab_ss_cold`): 72.78 and
70.23 degrees, the cut's own; the servo fixtures of the committed
`benches/stab.sp` lack XCWR, and with the deck regenerated
(`scripts/stab_bench.py`, run `k_stab2_tt`) the least margin stays 72.78
(CAL loop 1: 74.02 to 74.06). Not run: wake (VR now charges 20 pF, about
1.2 us), tone, idd (no current added), mismatch.
