# Layout: ap_core

`make layout` runs `scripts/draw_core.py`, which writes
`build/layout/ap_core.gds` in about a second; `make drc lvs pex` run signoff's
checks on it (`signoff/ap_core.toml`), and `make drc` also the project's own
rule check, `scripts/rule_check.py --clean`. The picture `doc/ap_core.png` is
made by `python3 scripts/layout_png.py build/layout/ap_core.gds doc/ap_core.png`.

## What is drawn

Top cell `ap_core` (ports as `cells/ap_core.sp`, each labelled on Metal4 pin,
50/2, on its track in the top channel): section 1 and section 2, the second
mirrored about the core's vertical axis, so the two state capacitors are
mirror images.

Section (`ap_section`, one cell placed twice), rows from the bottom:

| row | what |
|---|---|
| 0 | state capacitor XC: 2 x 2 cap_cmim of 53.75 um in parallel, 1.8 um apart (11556 um2, as one 107.5 um square; MIM.g allows 5625 um2 a device), bottom plates one Metal5 piece, top plates joined on TopMetal1 |
| 1 | exponential units, each device as two units w=20u l=1u (4 fingers of 5 um), mirror order Mf1 Me1 Mx Mf2 Me2 Mu Mc, Mc Mu Me2 Mf2 Mx Me1 Mf1, a dummy at each end |
| 2 | I_f sink (Mbi, Mci, Mco, Mbo), u-copy cascode and its gate diodes (Muc, Mcd1, Mcd2), clamp Msw |
| 3 | conveyors A and B: one `ddcc_plus` cell, placed four times in the core |

DDCC+ (`ddcc_plus`), rows from the bottom: CC (12 um cmim) and RZ (rppd
w=0.5u, four serial segments of 15 um, 60 um in all); the nMOS bias, mirror
and M5; the pMOS on VDDA; the two input pairs, each in its own n-well tied to
its common source (CA, CB), in the order A1 A2 A2 A1 with a dummy at each end.

Wiring, by the script alone: each pin rises on Metal3 to a Metal4 track of its
net in the channel above its row (tracks 1 um apart, against coupling, see
failure 5); nets in several channels, and ports, are joined by Metal5 trunks
at the cell's right side; a cell's ports end on
Metal3 columns beside the trunks, which the level above reaches. Each row
group sits on a tap strip: p+ to the substrate under every nMOS group (LU.b
holds everywhere, with room to spare), n+ to the well net under every pMOS
group. Device sizes are one table at the top of the script (one line a device,
with its nets); finger counts follow from a 5 um finger.

Area 259.2 x 268.9 um, 69,697 um2 (`ap_core.area_um2`); wiring 1933 fF
(`ap_core.wiring_fF`); run `signoff run -j 2 signoff/ap_core.toml`. The space
between the two capacitors is empty: the sections are as wide as their two
conveyors.

## Checks (run `signoff run -j 2 signoff/ap_core.toml`)

- drc: no violation (the kit's deck, one thread). Own rule check: LU.b 0 and
  every wide-line spacing 0 (`python3 scripts/rule_check.py build/layout/ap_core.gds`).
- lvs: 128 devices and 15 ports match (the four capacitor squares merge into
  one cap_cmim of 11556 um2, the four RZ segments into one resistor).
- pex: 1933 fF of wiring, capacitance only.
- fault `layout_narrow` (A1 drawn 2 um narrower in every DDCC+): caught by
  lvs, "xs1/XDA/Xcore/XA1 is sg13_lv_pmos W=20 L=0.5 in the schematic and
  W=18 L=0.5 in the layout" and the same for the other three.
- spec `core_f180`: fails at ff_hot, see below.

## f180 on the extracted core

`benches/core.sp`, the core alone with ideal biases at the corner's design
values (I_f = 5 uA (T/300.15 K)(R_tt/R), ptat_ref's equation; VQ 0.31 V).
Extracted: `signoff run -j 2 signoff/ap_core.toml` (values.csv). Schematic:
`signoff sim signoff/ap_core.toml core --corner C --schematic`.

| corner | I_f uA | extracted MHz | schematic MHz |
|---|---|---|---|
| tt | 5.000 | 1.3096 | 1.3253 |
| ss_cold | 3.565 | 1.1026 | |
| ss_hot | 5.644 | 1.0718 | 1.1247 |
| ff_cold | 4.352 | 1.6055 | 1.6276 |
| ff_hot | 6.891 | 1.7490 (max 1.69) | 2.3627 |

ff_hot misses the row by 3.5%. In a copy of the ff_hot run folder (tracks
0.56 um apart, 1.7379 MHz): without junction areas 1.7375 MHz, without wiring
capacitors 1.7742; the schematic deck with `ng=8` on the w=40u units alone
gives 1.7533. So the gap between schematic and layout there is the units'
finger width (5 um drawn, one 40 um finger in the schematic), at the corner
where the diode-connected units sit at V_DS = V_GS near 0.07 V. The units'
drains are being lifted by another change; ff_hot is to be measured again
after it.

The macro with the extracted core, in a scratch copy of this branch
(aitpass.toml listing ap_core with its layout in place of ddcc_plus,
aitpass_analog.sp and benches/ac.sp instantiating ap_core; `signoff sim
signoff/aitpass.toml ac --corner C --samples 0`):

| corner | f0 MHz | Q | gain at f0 dB |
|---|---|---|---|
| tt | 1.2532 | 16.03 | -0.1495 |
| ss_cold | 1.0432 | 16.56 | 0.2323 |
| ss_hot | 1.0114 | 10.15 | -4.009 |
| ff_cold | 1.5632 | 22.93 | 3.559 |
| ff_hot | 1.6739 | 6.965 | -8.761 |

At tt with `--schematic`: 1.2863 MHz, 15.51, -0.2697 dB. With the tracks
0.56 um apart: 1.236 MHz, 14.28, -1.188 dB at tt; with every wiring capacitor
of that core removed, 1.286 MHz: the drop in f0 is wiring (S1 and YIN +1.3%,
VC +0.9%, A +1.8% when each is freed alone).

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

LVS matched at its first run.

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

## With the section branch

A scratch merge of this branch with `section` (commit 1ca6041: cascoded
units, `ap_lift` followers and sinks, ddcc_plus with XFB, C 101.5 um), with
the draw script's tables changed to its cells (one line a device; cascodes
and lift sinks in a row above the units, followers beside the I_f sink) and
the bench's VQ at 0.45 V (pd_set's new level at tt): drc, lvs, pex, spec and
the fault pass, `signoff run -j 2 signoff/ap_core.toml`, SIGNOFF PASS. Area
81,071 um2. f180 on the extracted core: tt 1.2705, ss_cold 1.0803, ss_hot
1.0206, ff_cold 1.5918, ff_hot 1.5035 MHz. At tt with VQ 0.31 V: 1.2449 MHz.
