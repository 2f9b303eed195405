# Layout: ap_core

`make layout` runs `scripts/draw_core.py`, which writes
`build/layout/ap_core.gds` in about a second; `make drc lvs pex` run signoff's
checks on it (`signoff/ap_core.toml`), and `make drc` also the project's own
rule check, `scripts/rule_check.py --clean`. The picture `doc/ap_core.png` is
made by `python3 scripts/layout_png.py build/layout/ap_core.gds doc/ap_core.png`.

## What is drawn

Top cell `ap_core` (ports as `cells/ap_core.sp`, each labelled on Metal4 pin,
50/2, at the end of its track in the top channel): section 1 and section 2,
the second mirrored about the core's vertical axis, so the two state
capacitors are mirror images.

Section (`ap_section`, one cell placed twice), rows from the bottom:

| row | what |
|---|---|
| 0 | state capacitor XC: 2 x 2 cap_cmim of 46.8 um in parallel, 1.8 um apart on one Metal5 plate (8761 um2, as one 93.6 um square; MIM.g allows 5625 um2 a device); beside it the bootstrap caps XCx (40 um) under XCe (30 um), XCe centred so XCx's pins rise beside it |
| 1 | exponential units Mc Mu Mx Me1 Me2 Mf1 Mf2, each as two units w=20u l=1u (2 fingers of 10 um), mirror order Mf1 Me1 Mx Mf2 Me2 Mu Mc, Mc Mu Me2 Mf2 Mx Me1 Mf1, a dummy at each end |
| 2 | cascodes on VQ (Kf1 Ke1 Kx Kc Ku Ke2 Kf2, 4 fingers of 10 um), follower sinks (Sc Sx Se Sf), I_f sink (Mbi, Mci, Mco, Mbo), followers (Fc Fx Fe Ff), clamp Msw |
| 3 | conveyors A and B: one `ddcc_plus` cell, placed four times in the core |

DDCC+ (`ddcc_plus`), rows from the bottom: CC (22 um cmim) and RZ (rppd
w=0.5u, four serial segments of 15 um, 60 um in all); the nMOS bias, mirror
and M5; the pMOS on VDDA; the two input pairs (w=40u l=1u, each as two units
of 2 fingers of 10 um), each in its own n-well tied to its common source (CA,
CB), in the order A1 A2 A2 A1 with a dummy at each end.

Fingers are as the cells give them (`ng`: the pairs, MB1, TA, TB, MD, MN,
M5, L5, Mci, Mco); a device with none is drawn in fingers of at most 10 um.
The extracted netlist has one device a finger, so the drawn finger width is
what the extracted core simulates.

Wiring, by the script alone: each pin rises on Metal3 to a Metal4 track of its
net in the channel above its row; nets in several channels are joined by
Metal5 trunks at the cell's right side; tracks and trunks are 1 um apart
(against coupling, failures 5 and 8). A cell's port is the right end of its
track in the top channel, which the level above reaches. Each row group sits
on a tap strip: p+ to the substrate under every nMOS group, n+ to the well net
under every pMOS group. Device sizes are one table at the top of the script
(one line a device, with its nets).

Area 348.0 x 311.2 um, 108,289 um2 (`ap_core.area_um2`); wiring 3098 fF
(`ap_core.wiring_fF`); run R2 below. Of the wiring, 1286 fF is on VSS and
315 fF on VDDA; the largest signal nets are VC 139, XA 136, VF2 126, XB
119 fF, NB 118 and S1 110 fF; the largest couplings between signals are
IF2A-VQ1 and IF2B-VQ2 24 fF, XA-XAD 22 fF, XB-XBD 17 fF and VC-XA 17 fF.
The section is as wide as its two conveyors and its trunks.

## Runs

- R1: `signoff run -j 2 signoff/ap_core.toml`, trunks 0.56 um apart (log
  /tmp/h_layout2/run1.log, outputs copied to /tmp/h_layout2/run1_out).
- R2: the same with trunks 1 um apart, the committed script
  (/tmp/h_layout2/run.log, /tmp/h_layout2/run_out).
- S: `signoff sim -j 2 --out /tmp/h_layout2/s_sch signoff/ap_core.toml core
  --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`, the committed bench.
- V: hand-run deck of ptat_ref and pd_set alone, `op` at each corner
  (/tmp/h_layout2/vq).

## Checks (run R2, SIGNOFF PASS)

- drc: no violation (the kit's deck, one thread). Own rule check: every count
  0 (`python3 scripts/rule_check.py build/layout/ap_core.gds`).
- lvs: 156 devices and 15 ports match (the four capacitor squares merge into
  one cap_cmim of 8761 um2, the four RZ segments into one resistor).
- pex: 3098 fF of wiring, capacitance only.
- fault `layout_narrow` (A1 drawn 2 um narrower in every DDCC+): caught by
  lvs, "xs1/XDA/Xcore/XA1 is sg13_lv_pmos W=40 L=1 in the schematic and W=38
  L=1 in the layout" and the same for the other three.
- spec `core_f180`: 0.98931 to 1.6029 MHz, within 0.91 to 1.69.

## f180 on the extracted core

`benches/core.sp`: the core alone, biased by the macro's own ptat_ref and
pd_set as aitpass_analog wires them (VQA tied to VQ), YIN fed I_f through an
ideal copy, A into 0.7 V. I_f and VQ are the deck's operating point
(`if_ua`, `vq_v`).

| corner | I_f uA | VQ V | extracted R2 MHz | extracted R1 MHz | schematic S MHz |
|---|---|---|---|---|---|
| tt | 5.115 | 0.4217 | 1.2657 | 1.2608 | 1.2927 |
| ss_cold | 3.620 | 0.4436 | 1.0588 | 1.0549 | 1.0785 |
| ss_hot | 5.609 | 0.4559 | 0.98931 | 0.98573 | 1.0146 |
| ff_cold | 4.594 | 0.3834 | 1.6029 | 1.5959 | 1.6401 |
| ff_hot | 7.226 | 0.4158 | 1.5455 | 1.5395 | 1.7266 (max 1.69) |

The schematic misses the row at ff_hot by 2.2%; the extracted core, which the
row holds, is 10.5% below it there (2.1 to 2.5% at the other corners). The
gap is the finger width: at ff_hot, R2's deck with every wiring capacitor
removed gives 1.571 MHz, and with the junction areas removed too 1.5694
(hand reruns in copies of R2's ff_hot folder, /tmp/h_layout2/nowire and
nojunc), while the schematic with `ng=4` on the fifteen w=40u devices of
ap_section (10 um fingers, as drawn) gives 1.5735 MHz, and 1.2862 at tt
(`signoff sim ... --schematic` on a scratch copy, /tmp/h_layout2/s_sch_ng4).
The model's one 40 um finger is 10% faster at ff_hot than the same width in
four fingers.

## Earlier drawings

Cells of the first cut (uncascoded units, 107.5 um capacitor, ddcc_plus
without XFB): area 69,697 um2, wiring 1933 fF, f180 extracted tt 1.3096,
ss_cold 1.1026, ss_hot 1.0718, ff_cold 1.6055, ff_hot 1.7490 MHz (over 1.69:
the diode-connected units at V_DS = V_GS near 0.07 V, in 5 um fingers);
VQ 0.31 V and I_f 5 uA (T/300.15 K)(R_tt/R) as ideal sources. The macro with
that extracted core (scratch copy, `signoff sim signoff/aitpass.toml ac`): f0
1.2532 MHz, Q 16.03, gain at f0 -0.150 dB at tt; the drop in f0 from the
schematic was wiring (S1 and YIN +1.3%, VC +0.9%, A +1.8% when each is freed
alone). A scratch merge with the section branch at commit 1ca6041 (cascoded
units, `ap_lift` followers, C 101.5 um, VQ 0.45 V ideal): SIGNOFF PASS, area
81,071 um2, f180 1.0206 to 1.5918 MHz.

## Failures met

1. First DRC: Cnt.j 404, Cnt.f 376, Gat.f 164, pSD.i 88, M2.b 88, Act.c 8.
   Cause: the script read the PCell's active area from an unmerged region,
   whose last shape was a 0.3 um square the PCell draws at each contact row,
   so the gate bars were drawn across the contacts. Fix: merge the PCell's
   shapes before reading them.
2. MIM.g (2): one 107.5 um cap_cmim is 11556 um2, over the 5625 um2 a MIM
   device may have. Fix: 2 x 2 squares in parallel; LVS merges them.
3. M1.d (4): the drain's via pad on MB5's 0.4 um finger, 0.078 um2. Fix: a
   0.5 um tall pad.
4. M4.b (172): stacked-via pads on Metal4 drawn upright, across the
   neighbouring tracks 0.56 um apart. Fix: Metal4 pads lie along the tracks.
5. The macro with the first extracted core (tracks 0.56 um apart) missed its
   gain at f0: -1.188 dB at tt against 1 dB (scratch run above). Cause:
   coupling between neighbouring Metal4 tracks of signal nets (S1 to YIN
   27 fF, XB to VF2 43 fF and to XA 34 fF, A to IFB and NB 22 to 24 fF); the
   loop's Q of 15 magnifies it. Fix: tracks 1 um apart: wiring 2877 to
   2248 fF, gain -0.385 dB, Q 15.53; 1.5 um took no more off (2253 fF).
   Then the top cell's ports labelled on their tracks rather than carried
   to columns at its side: 1927 fF, f0 1.2532 MHz, gain -0.150 dB.
6. TM1.b (16) with 50.75 um capacitor squares (the section branch's 101.5 um
   capacitor): the PCell insets TopMetal1 0.175 um at that size (0.33 um at
   53.75), so plates 1.2 um apart left a 1.55 um gap. Fix: squares 1.8 um
   apart on one Metal5 plate drawn under the array.
7. The bench's biases were not the cells' (found on updating it to the
   reworked cells): the merge's bench held VQ at 0.45 V, the section notes'
   figure, while pd_set makes 0.4219 V at tt (run V; its own comment says
   0.42 V) and 0.3835 to 0.4564 V over corners; and its I_f equation gave
   5.000 uA at tt where ptat_ref (K = 9, weak inversion) gives 5.109, and
   4.352 against 4.586 uA at ff_cold. Cause: ideal sources copying figures
   of an earlier cut. Fix: the bench biases the core from ptat_ref and
   pd_set themselves and prints both levels.
8. Wiring 3508 fF with the reworked cells (run R1): Metal5 trunks 0.56 um
   apart, 0.3 um gap, run the section's height side by side: VC-XA 33 fF,
   XAD-XB 31 fF. Fix: trunks 1 um apart like the tracks: 3098 fF, VC-XA
   17 fF, f180 up 0.4% at every corner (R2); area 96,514 to 108,289 um2.
9. A first arrangement with the three capacitors in row 0 and the cascodes
   and the I_f sink in rows of their own made the core 371.1 x 336.6 um
   (drawn only; the section 184 um wide against 140 um of conveyors). Fix:
   XCe stacked over XCx beside XC, and one device row 2: 310.2 x 311.2 um
   with trunks 0.56 um apart.
10. The port-column code of `block` never ran: the row loop's `top`
    overwrote the flag of that name, so every cell's ports were already the
    ends of their tracks. Fix: the dead code removed, the docstrings say what
    is drawn; the drawing is unchanged by it.

LVS matched at its first run. In the update to the reworked cells DRC and
LVS passed at their first run (R1).

## PCell traps met

- nmos and pmos draw no gate contact and leave the fingers' sources, drains
  and gates unconnected: the script draws a poly bar over the fingers with a
  contact beyond the active area, a Metal1 source bar below and a Metal2
  drain bar across.
- Their shapes come in pieces (a 0.3 um active square at each contact row;
  pmos draws Metal1 and poly twice and a stray Substrate square): merge before
  measuring.
- rppd: with NumberOfSegments, `l` is each segment's; `b` (bends) keeps each
  leg `l` long, so a bent 60 um resistor has twice the length. RZ uses serial
  segments, which LVS merges.
- ptap1 and ntap1 take `w` along x and `l` across; ntap1 is drawn 1 um across
  (NBL.a).
- One cap_cmim may not pass 5625 um2 (MIM.g).
- Magic extracts each finger as a device of its own, so a finger width the
  cell's `ng` does not give changes the extracted netlist's simulation.

## Own rule check

`scripts/rule_check.py` reads layer numbers from the kit's `sg13g2.lyp` and
rule values from the DRC deck's `sg13g2_tech_default.json`, and follows the
deck's derivations; LU.b counts an N+ area with any part out of reach (the
deck flags only areas wholly out of reach). Tests: `tests/test_rule_check.py`
draws its cases at test time (`tests/gen_rule_cases.py`): one violation each
of LU.b, M1.e, M3.e, M2.f and TM2.bR beside near misses, a clean case, a
missing and an unreadable GDS. The kit's deck run on the same dirty case
(`klayout -b -r ihp-sg13g2.drc`, flat, one thread) reported LU.b 1, M1.e 1,
M3.e 1, and neither M2.f nor TM2.bR (both rules ran, RECOMMENDED on). The
same separation through klayout.db, shielded as by default, also finds none
on those two pairs and two edge pairs unshielded: the wide part lies on its
own line's edges and shields it. The own check runs unshielded.

## This cut's additions

The section's caps row now also holds the compressor's and VF2's
drain-to-gate caps (30 um square each) and the three lifts' rhigh resistors
(w 0.5 um, l 200 um, four serial segments); each lift's follower and sink
meet at a net of their own (LC, LX, LE) that the resistor joins to the
units' gate. The state capacitor is 88 um square. VU1 and VU2 are ports of
the core (the adder's sense units sit on them). Core 492 x 315 um (`make
layout`); DRC 0, LVS match, core_f180 1.041 to 1.681 MHz over the corners
(core run of commit c900062).
