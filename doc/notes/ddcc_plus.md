> Note (lead): this file keeps a helper's notes on the first DDCC+ cut and on
> a second cut that was not taken. Neither is the conveyor in
> `cells/ddcc_plus.sp` now: the third cut (two gain stages, Miller
> compensation with a nulling resistor) is described in the cell's comments
> and in `doc/design-notes.md` (failures 3 to 5); its bench is
> `benches/blocks/ddcc_plus_tb.sp`. The device names and figures below are
> the first and second cuts'.

# DDCC+ (cells/ddcc_plus.sp): notes, first cut

Ports: `ddcc_plus Y1 Y2 Y3 X Z VDDA VSS NB`. V_X = V_Y1 - V_Y2 + V_Y3; X and Z
source current (class A), I_Z = I_X. `ddcc_plus_core` (same file) has the X
feedback gate as an extra pin XFB, used only by the bench to break the loop.
Bench: benches/blocks/ddcc_plus_tb.sp (corner set by its first five lines).

## Topology

Two pMOS pairs (Y1/Y2, Y3/XFB), bulks at their own common sources, folded into
nMOS cascodes (F1, F2) over one low-voltage cascoded pMOS mirror (diode on the
Y2/X side, output N1 on the Y1/Y3 side). N1 drives the pMOS X driver and its
matched Z copy; both cascoded on the same VCP. Miller compensation through
the cascode: cap_cmim 384 fF from X into fold node F1. Bias from NB inside:
PBI (tails), NS (fold sinks), VCN, VCP.

## Sizing (reason beside each device in the cell)

| device | size | I (tt) | reason |
|---|---|---|---|
| tails MTA/MTB | p 12/2 | 5 uA | wide: VSD >= 0.2 V at ss_cold, 1.06 V |
| pairs MA1..MB4 | p 20/2 | 2.6 uA | weak inv. (gm/I 18/V), 40 um2, bulk=source |
| sinks MS1/MS2 | n 8/4 ng=4 | 7.8 uA | 4 fingers of the NS diode (same finger, same L), 32 um2 |
| cascodes MC1/2 | n 8/0.5 | 2.5 uA | fold pole over 100 MHz |
| mirror MP1/2 | p 4/2 | 2.5 uA | 8 um2, keeps the D2 pole high |
| mirror casc. MPC1/2 | p 4/0.5 | 2.5 uA | X cascode's density on the same VCP |
| drivers MX/MZ | p 4/1 | I_X | separate matched instances |
| cascodes MXC/MZC | p 16/0.5 | I_X | equal driver VSD (I_Z/I_X), Z rout |
| Cc | cmim 16x16 um | | 150 fF left 14 deg PM at rest |

## Measured (bench, one- and two-unit loads, I_X 1.25 to 20 uA)

| figure | tt | ss_cold 1.06V | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vx_err_mv (rest) | 0.008 | -0.040 | 0.016 | 0.008 | 0.88 |
| vx_err_max_mv (range) | 0.78 | 0.68 | 2.9 | 0.44 | 10.3 |
| loop DC gain, dB (rest) | 42 | 41 | 38 | 45 | 19 |
| iz_ix_err_pct | 0.081 | 0.28 | 0.063 | 0.086 | 0.070 |
| rout_z_mohm | 166 | 100 | 158 | 142 | 215 |
| pm_deg (first crossing) | 91 | 89 | 77 | 36 (k=2) | 96 |
| bw_rest_mhz (Y1 to X) | 34 | 38 | 77 | 34 | 24 |
| bw_mhz (least, 20 uA) | 10.6 | 12.3 | 8.5 | 11.7 | 10.1 |
| idd_ua (rest, 5 uA load) | 36.4 | 34.2 | 35.4 | 37.7 | 38.2 |
| least margin, mV | 50 (MP1) | 42 (MS1) | 9 (MB4) | 42 | -81 (pairs) |

idd at 10 uA rest (two units) is about 46 uA: over the 40 uA budget.

## Random offset (Pelgrom, pMOS 2.2, nMOS 3.9 mV um; not yet simulated by MC)

pairs (40 um2 each): 2 pairs x sqrt2 x 0.35 mV = 0.69 mV; sinks (32 um2,
sqrt2 x 0.69 mV referred by gm_s/gm1 = 88/47): 1.8 mV; mirror (8 um2, x0.55):
0.60 mV. Total about 2.0 mV sigma, the sinks dominant: far over the section's
budget. Y1 gate load not yet measured (40 um2 pMOS, expected about 0.1 pF).

## Design failures met

1. Fold sinks from NB unit geometry (6/8) carried 9.3 uA, not 7.5, and sat in
   triode (Vth 0.18 V at l=8u against the unit's). Cause: L and width effects
   break a W/L ratio to the 1/2 unit. Fix: own diode NS of the sinks' finger.
2. Systematic offset 1 mV at rest. Cause: plain mirror load (ro ~1.4 MOhm at
   l=2u) with N1 64 mV off D2. Fix: low-voltage cascoded mirror: 0.008 mV.
3. Loop gain looked unstable everywhere (T -> -1, Y-to-X gain 500 at 100 MHz).
   Cause: the bench, not the cell: the 1 A current injection of one copy
   reached the others through the shared Y diode nodes. Fix: each copy sees
   the Y voltages through its own ideal buffer (bench only).
4. Phase-margin figures of 172 to 384 deg. Cause: cph starts at a multiple of
   360. Fix: subtract the DC phase's wrap (still see weakness 2).
5. Longer cascodes (l=1u) and 8/1 drivers raised the DC gain only 5 dB and
   cut PM to 35 deg at rest: reverted.

## Weak (lead must know)

1. Loop DC gain only 31 to 45 dB at tt (A1 x A2, A2 = gm_drv/gm_load ~0.5):
   offset over the load range 0.78 mV at tt (limit 0.3). Levers: longer L
   in mirror and sinks with more margin, larger driver.
2. |T| stays near 1 over a band above its first crossing (the Cc path); at
   ff_cold k=2 a second crossing at 21 MHz has 36 deg. pm_deg takes the
   first crossing only: the stability figure is not yet trustworthy.
3. Closed-loop BW falls to 10.6 MHz at 20 uA (limit 26 MHz).
4. ff_hot: inputs at 0.14 V put the pairs in triode (fold nodes too high):
   offset 10 mV. VCN must track the input level.
5. Random offset about 2 mV sigma (sinks: gm/I 11/V at 7.8 uA); no Monte
   Carlo run yet. Lever: sinks at lower gm/I (longer L, needs headroom).

## Second cut (in progress; the cell in cells/ is still the first cut)

Bench used: the sections' real load (sg13_lv_nmos w=40u l=1u units: one for A,
two for B), Y1/Y2 at VQ (0.35 V tt, 0.40 V ss, 0.30 V ff), Y3 at a unit's
gate at I_f (0.12 V forced at ff_hot), I_X 1.7 to 15 uA (A) and 3.4 to 30 uA
(B), phase margin at every crossing of |T| = 1. Files: /tmp/h_ddcc2/mk.sh,
tb_body.sp, tb_ctl.sp; candidate cell /tmp/h_ddcc2/candidate_ddcc_plus.sp.

First cut on this bench (tt): unstable at 1.7 uA (PM -28 deg, three crossings,
16.7 dB peaking); loop gain 14 dB at 30 uA (B); vx error 1.7 mV; idd_b 46 uA.

Candidate at tt: loop gain 64.7 to 69 dB, vx error 0.18 mV over the range,
I_Z/I_X 0.026%, Rout_Z 113 MOhm, idd_b 38 uA, Y3 load 1.4 fF (closed loop),
one crossing everywhere, but PM 28 deg at 1.7 uA (64 at rest) and closed-loop
bandwidth only 5.6 to 9.5 MHz; at ss_cold (1.06 V) and ff_hot it loses
saturation at 30 uA. Not copied over.

### Design failures met (what failed / cause / fix)

1. Loop gain stuck near 45 dB with longer devices. Cause: sg13_lv nMOS in
   weak and moderate inversion has ro of only 0.2 to 0.5 MOhm at 6 uA for
   any L from 0.5 to 8 um (V_A about 1.5 to 3 V): the fold sinks and
   nMOS cascodes set R_N1 (about 10 MOhm). pMOS ro grows with L as expected.
   Fix: regulated nMOS cascodes (one nMOS boost device per fold node, gate
   on F, 1 uA pMOS load); F then sits at one nMOS VGS and tracks the
   inputs' level over temperature. Result: 65 to 69 dB.
2. Boosted cascodes with Cc from X into F1: five crossings of |T| = 1.
   Cause: Cc loads F1 and slows the boost loop under its unity gain.
   Fix: compensation moved to N1 (Cc to VDDA).
3. One VCP for mirror and X/Z cascodes put either the mirror or the driver
   into triode. Cause: the mirror cascode needs VDDA - 0.65 V, the X cascode
   VDDA - 0.75 V at 30 uA. Fix: separate VCPM branch (1 uA).
4. Light-load phase margin (1.7 uA) fell short with every Cc tried (8 to
   12 um square) : the crossing moves only from 19 to 17 MHz. Cause: a
   load-proportional non-dominant pole near 15 to 20 MHz at 1.7 uA (X and
   driver-drain nodes; the wide 48u driver's gate dominates C_N1, so Cc
   hardly moves the crossing). Open: smaller driver with a separate
   headroom fix, or cascode (Ahuja) compensation once F1 has a fast
   boost loop.
