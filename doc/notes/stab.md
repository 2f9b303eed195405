# Stab bench: every loop of the macro

Branch `stab2`. `benches/stab.sp` is written by `scripts/stab_bench.py`
(`python3 scripts/stab_bench.py` from the root; edit the generator, not the
deck); `benches/stab_post.py` turns its files into figures. Runs named here:

- `f_C`: `signoff sim signoff/aitpass.toml stab --corner C --samples 0
  --out /tmp/h_stab2/f_C -j 1` at commit 9734fad (the committed deck and
  post).
- `fx50_C`: scratch copies of the `f_C` decks (and of their `cells.spice`)
  carrying the proposed circuit fixes below, run by hand in
  `/tmp/h_stab2/scr/fx50_C` and read with the committed post.
- `ac_tt`: `signoff sim signoff/aitpass.toml ac --corner tt --samples 0
  --out /tmp/h_stab2/ac_tt -j 1`; `acad_tt`, `acrz_tt`, `acfx_tt`,
  `acfx50_tt`: that deck by hand with the fixes in its `cells.spice`.
  `ac_ffh`, `ac_ssc`: the same at ff_hot and ss_cold.
- `ci3`: the CI run of the last commit before this branch
  (`/tmp/ci3/build/signoff/aitpass/spec/stab/C`).

## Method

Each loop is broken at one node and measured by Middlebrook's double
injection (voltage, then current, two ac sweeps; `aitpass_post.loop_gain`).
The margin is 180 degrees plus the phase of T at each unity crossing, the
least one printed. Loops that pass through the macro's own wiring are broken
in the macro; loops local to one block are broken in fixtures: schematic
copies of that block's devices, fed the macro's DC node voltages by fixed
sources, so many fixtures share one pair of sweeps.

Fixtures (all copied device by device from `cells/` by the generator, each
net of the cell mapped to a fixture net or a tap of the macro):

| name | loop | break | loads as in the circuit |
|---|---|---|---|
| a1r a1l a1h, a2* | conveyor A's X loop, Y1 at VQA, -40 mV, +40 mV | XFB gate / XA | X load XMx XKx XFx XCx; Y2 VC, Y3 VU, Z into VC |
| b1r b1l b1h, b2* | conveyor B's X loop, Y1 at VC, -40 mV, +40 mV | XFB gate / XB | X load XMe1-2 XKe1-2 XFe XCe; Y2 VQ, Y3 VF2, Z into OUT |
| cl1, cl2 | compressor's lift (IN, follower, VU, XMc, XKc) | IN: cascode's drain and the currents into it / follower's gate and XCc | cl1: the adder's YOUT devices (K2 array, K3 copy, trim, cascodes); cl2: conveyor B1's Z (XMZ, XMZC) and section 1's u copy; VU: u copy, conveyor A with its X load on Y3, the servo's sense unit |
| fl1, fl2 | VF2 lift (IF2, ap_lift_dc, VF2, XMf1-2, XKf1-2) | IF2: cascodes' drain and the reference's two units / follower's gate and XCf | VF2: the compressor's and conveyor A's lift sinks, conveyor B with its X load (its lift sinks on VF2) |
| ad | the adder's regulated input | X / XG | input array, XIE, XMC, XIX, XCX, the K3 copies' gates through their RUN switches; IIN's 100k, 2 pF, 1 nF source |
| bu | VQ buffer, unloaded (0.1 pF) | OUT / INN | the worst case of a single-stage buffer |
| bc | VQ buffer clamping section 1's state capacitor | OUT / INN | XMsw and XC of the section |

Loops broken in the macro itself:

| name | loop | break |
|---|---|---|
| loop | the filter's loop (section 2's A to the adder's FB) | A / FB, as in the ac bench |
| sv1r, sv2r | servo 1, 2 in RUN | W (integrator) / the range pair's gate XGP |
| sv1c, sv2c | the same in CAL | the same |

The servos' break needs the adder's W node apart from its range pair's
gate, so the deck instantiates `adder_stab`, a copy of `adder` and
`adder_core` that the generator writes from `cells/adder.sp` with that one
gate on a port of its own. The macro is otherwise `aitpass_analog` with the
extracted core. signoff therefore no longer reports the adder among the
schematic blocks of this bench; should the adder be drawn, this copy must
come from its extraction instead.

Checks that fail the run (no figure): the reference current under half its
design value (RUN and CAL operating points); a tap at 0 V (a node name the
deck no longer finds); a fixture whose DC differs from the same node of the
macro by more than 1 mV on a gate or low-impedance node (3% of a
weak-inversion current) or 5 mV on a cascoded drain or a buffer output
(`dcf_*` against `dcm_*` in `stab_meta.txt`); an operating point reached by
a transient; an error line in the log; a loop that starts as positive
feedback; a loop without a unity crossing, unless listed with the circuit's
reason (the CAL servos, below). At f_tt every fixture sits within 0.3 mV of
the macro on its cascoded drains and within 34 uV on its gates (0.5 mV and
0.2 mV at f_ss_cold).

## Operating point: two passes and nodesets

Every `ac` in ngspice solves its own operating point from scratch, and this
macro's takes about 2000 Newton iterations of dynamic gmin stepping at every
corner (2117 iterations, 10.6 s for the ac deck's macro alone at ss_cold; a
plain Newton with itl1 = 1000, KLU, gminfactor 100 and source stepping all
failed or took longer). With the fixtures in the same solution (coupled by
the old `hold` followers) the cold corners stepped through gmin for 30
minutes and fell to a transient op (ci3 ss_cold, ff_cold), and tt took
7 minutes for its ten sweeps.

The deck now:

1. solves the macro alone, every fixture tap a parameter at 0 V (the
   fixtures unpowered);
2. sets the taps and a nodeset of every named node of the macro (188 nodes:
   the top, the adder, reference and power-down set, and the core's nets
   named from the schematic, `xcore.xs1_xda_xcore_g`) from that solution by
   `alterparam`, then `reset`;
3. solves macro and fixtures (the macro in 4 iterations from its nodesets),
   checks each fixture's DC, sets nodesets of the fixtures' 340 nodes and
   resets again; every ac's own operating point then takes a few iterations;
4. for CAL, sets `calg`, solves CAL's operating point, and takes nodesets
   from it before the two CAL sweeps.

A nodeset on a node that does not exist stops ngspice with an error, so a
redrawn core that loses a schematic net name (an extracted `xcore.xs1_*`)
fails the run loudly; the generator lists the names, and the extracted
nets the extractor names itself (`net_*`) take no nodeset.

Run time per corner (f_C, one thread, wall clock of `signoff sim`, two
corners at a time): 76 to 119 s (results table). The old deck: tt 7 min,
ss_cold and ff_cold over 30 minutes (ci3).

## Failures met

1. **Cold corners' operating point ran past signoff's 30 minutes** (ci3
   ss_cold, ff_cold; gmin and source stepping failed, then a transient op).
   Cause: the fixtures in one solution with the macro, each ac repeating it.
   Fix: the two passes and nodesets above.
2. **cl2 read a DC loop gain under one** (ci3 ss_hot 0.0077, ff_hot 0.042;
   dead at every corner). Cause: the fixtures' exponential units were one
   40 um finger where the cells have ng=4 (the kit's model takes one wide
   finger for another device, design notes 18 and 25): the u copy of
   section 1 sank more than conveyor B's Z copy gave, and the compressor
   starved. Fix: every fixture device copied from the cell by the
   generator. cl2 now 76 to 78 degrees, its VU within 2 uV of the macro's.
3. **b1h read no loop gain at tt** (ci3). Same cause in the X loads (one
   finger). Now 91 to 102 degrees at every corner.
4. **cl1's IN carried the wrong currents**: the fixture had K2 as 19 units,
   K3 as two units and the y trim at 2.3u where the adder has 18.53 units,
   2.48 units and 4.7u. Fix: the YOUT devices copied from the adder.
5. **fl1, fl2 had no XCf** (the 1.35 pF of design note 29 was added to the
   cell, not to the fixture): the scratch read of 41 degrees was the old
   lift. Now 104 to 116 degrees.
6. **Every servo loop read T = -2.04 from 10 Hz to 1 kHz** (positive
   feedback, flat) when broken between VQA and conveyor A's Y1. Cause: VQ
   moves with the range stage's current through the VQ buffer's output
   resistance (about 1/gm of its pair, near R = 30 kOhm), so the servo's
   loop runs through VQA and through VQ (conveyor B's Y2 and the
   cascodes); the break at Y1 leaves a loop through VQ closed that is
   positive and integrating, an open-loop pole in the right half-plane, and
   T tends to -(1 + R/R_buf). Fix: break at W, the one node every path of
   a servo's loop passes.
7. **The regulated-input fixture was a whole adder** (330 devices with its
   own servos held in reset). Fix: the devices on IIN, X and XG only.
8. **The VQ buffers' outputs sat 1.5 mV under VQ1 at ss_hot**: the macro's
   VQ carries the range stages' current through the buffer's 1/gm. The
   buffer's bias is checked at its pair's common source (1 mV), its output
   at 5 mV.

## Results (committed deck, f_C)

Phase margin in degrees per loop and corner; `none (T<1)`: the loop stays
under unity gain (finding 3).

| loop | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a1r | 66.33 | 80.52 | 90.1 | 49.84 | 85.64 |
| a1l | 68.68 | 102.7 | 80.81 | 65.93 | 73.65 |
| a1h | 110.2 | 107 | 111.3 | 104.6 | 104.8 |
| b1r | 109.5 | 114.5 | 110.6 | 105.9 | 101.2 |
| b1l | 98.13 | 106.3 | 105.3 | 89.41 | 95.93 |
| b1h | 97.26 | 91.4 | 101.8 | 92.67 | 101.4 |
| a2r | 66.29 | 80.08 | 90.12 | 49.77 | 85.78 |
| a2l | 68.06 | 102.1 | 80.32 | 65.21 | 73.24 |
| a2h | 110.2 | 106.9 | 111.3 | 104.5 | 104.8 |
| b2r | 109.4 | 114.7 | 110.5 | 105.8 | 101.3 |
| b2l | 98.18 | 106.5 | 105.2 | 89.43 | 95.95 |
| b2h | 97.44 | 91.51 | 102.2 | 92.7 | 101.4 |
| cl1 | 74.91 | 75.55 | 76.99 | 74.26 | 76.62 |
| cl2 | 76.38 | 76.18 | 77.64 | 75.85 | 78.04 |
| fl1 | 107 | 115.6 | 108.4 | 107.1 | 103.8 |
| fl2 | 107 | 115.6 | 108.4 | 107 | 103.8 |
| ad | 76.71 | 82.34 | 79.16 | 74.53 | 94.63 |
| bu | 78.11 | 79.97 | 79.42 | 76.76 | 76.27 |
| bc | 91.7 | 101.7 | 96.85 | 90.49 | 90.83 |
| sv1r | 57.63 | 53.51 | 65.73 | 49.35 | 63.64 |
| sv2r | 58.67 | 54.33 | 66.61 | 50.57 | 64.76 |
| sv1c | 46.8 | 117.2 | 55.87 | 35.62 | 47.73 |
| sv2c | 48.22 | none (T<1) | 56.86 | 37.66 | 51.42 |
| min | 46.8 | 53.51 | 55.87 | 35.62 | 47.73 |
| loop_f0_mhz | 1.25 | 1.027 | 0.9836 | 1.575 | 1.454 |
| gm_loop_db | 12.86 | 13.38 | 13.56 | 12.85 | 13.33 |
| fgm_loop_mhz | 28.65 | 27.79 | 22.73 | 33.26 | 25.53 |
| peak_loop_db | -2.327 | -2.761 | -2.56 | -2.392 | -3.069 |
| fpeak_loop_mhz | 5.012 | 4.467 | 3.981 | 6.31 | 6.31 |
| run time (s) | 90 | 107 | 76 | 119 | 77 |

`loop` is the filter's own loop: f0, the gain margin at the later phase
crossings (gm_loop_db, at fgm_loop_mhz) and the peak of |T| above 4 f0;
none enters pm_min_deg.

## Findings in the circuit

1. **The servos' margins are under 60 degrees** (sv1r, sv2r in RUN: 49 to
   67; sv1c, sv2c in CAL: 36 to 57). RUN crosses unity at 5.7 to 13.8 kHz
   (the architecture plans near 3 kHz), where the sense filters (1 MOhm,
   5 pF, 32 kHz, loaded by the RUN pair's 400 um2 gates) and the RUN
   mirror's pole take 23 to 41 degrees beyond the integrator's 90; CAL
   crosses at 125 to 312 kHz, where VQA's pole (R = 30 kOhm with the 10 pF
   across it, 530 kHz) and the range stage take 33 to 54.
2. **Conveyor A's X loop at rest keeps 49.8 degrees at ff_cold** (a1r, a2r;
   66 at tt). Its |T| flattens into a shelf from 6 to 40 MHz and crosses
   unity at 43 MHz, where the phase falls fast. The shelf is the Miller
   compensation's nulling resistor (RZ = 60u rppd, 31 kOhm): a larger CC
   (0.94 pF against 0.73) moved the margin to 50.5, a larger XCx (3.2 pF
   against 2.4) not at all (runs c25_ffc, cx46_ffc).
3. **At ss_cold in CAL the servos barely act**: their DC loop gain is
   3.0 dB (servo 1) and -2.9 dB (servo 2), no integrator. The CAL OTAs'
   outputs reach W through pMOS switches with their gates at VSS and W near
   0.52 V, about their threshold: 0.06 V across XWP1 and 0.41 V across
   XWN1 in the CAL operating point, the output mirror in triode. This is the
   3.5% CAL offset of the servo notes; the RUN servo corrects it after CAL.
   The post counts these loops as no crossing (a loop under unity gain
   cannot ring) and says so; it is a fault of the CAL state, for the lead.
   A lever, not a fix: XWR 6u/4u (was 1.5u/4u) raises WR and so W, and the
   CAL loops get 45 dB at DC and 87 degrees at ss_cold (run wr_ss_cold, on
   top of the fixes below); but at ff_hot the servos' DC loop gain falls
   from 44 to 29 dB (wr_ff_hot) and Q from 12.0 to 10.7 (ac, acwr_ffh
   against acad_ffh), so W then sits too near the RUN pair's sources.
   Closed since (design notes 38): the mirror's switch is an nMOS with its
   source on the mirror's side; sv1c and sv2c at ss_cold 76.7 and 77.9
   degrees, 51 dB at DC (sim stab ss_cold on 7619205, branch att_servo),
   and the post no longer lets a loop stay under unity gain.

## Proposed fixes (scratch only; cells/ untouched)

- **Servos**: each integrating cap 16 pF (XCI1, XCI2 w=l=103u, was 73u)
  with 25 kOhm (rhigh w=0.5u l=9.2u) in series, and the CAL tails doubled
  (XTC1, XTC2 w=3.2u, was 1.6u) so CAL keeps its speed. RUN halves its
  crossing; the series resistor's zero (400 kHz) gives CAL its phase.
  Cost: 2 x 5.3k um2 of MIM, 1.3 uA more per servo in CAL only. Tried
  first: 50 kOhm in series with the 8 pF alone (CAL 73 degrees, RUN 59 at
  tt, 55 at ss_cold: not enough); 50 kOhm and the sense filters' rhigh
  halved (ff_cold RUN 62, CAL 62, and a halved rejection of f0 at the
  servo's input: runs s1_tt, s1_ssc, s3_ffc).
- **Conveyors**: RZ 50u (rppd w=0.5u, 26 kOhm, was 60u) in `ddcc_plus`.
  40u also works (a1r 93 degrees at ff_cold) but costs more at f0.

With both (runs fx50_C, the same fixes in the fixtures' copies and in the
extracted core's 16 RZ segments, 12.5u each):

| loop | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a1r | 98.04 | 106.7 | 101.8 | 90.84 | 92.67 |
| a1l | 87.04 | 101.1 | 94.06 | 78.98 | 82.75 |
| a1h | 103.9 | 102 | 104.7 | 99.69 | 99.19 |
| b1r | 105.1 | 107.4 | 104.9 | 103.4 | 97.4 |
| b1l | 99.77 | 105.5 | 102.2 | 93.5 | 92.81 |
| b1h | 94.59 | 91.06 | 97.75 | 91.53 | 96.57 |
| a2r | 98.04 | 106.6 | 101.8 | 90.82 | 92.72 |
| a2l | 86.52 | 100.8 | 93.81 | 78.29 | 82.48 |
| a2h | 103.8 | 101.9 | 104.7 | 99.64 | 99.2 |
| b2r | 105.1 | 107.8 | 104.9 | 103.4 | 97.39 |
| b2l | 99.68 | 105.3 | 102.1 | 93.44 | 92.79 |
| b2h | 94.76 | 91.11 | 98.09 | 91.58 | 96.59 |
| cl1 | 76.45 | 77.81 | 78.28 | 75.68 | 77.71 |
| cl2 | 77.51 | 78.17 | 78.74 | 76.83 | 78.8 |
| fl1 | 108 | 116.1 | 109.2 | 107.8 | 104.8 |
| fl2 | 108 | 116.1 | 109.2 | 107.8 | 104.8 |
| ad | 76.71 | 82.34 | 79.16 | 74.53 | 94.63 |
| bu | 78.11 | 79.97 | 79.42 | 76.76 | 76.27 |
| bc | 91.7 | 101.7 | 96.85 | 90.49 | 90.83 |
| sv1r | 72.68 | 69.76 | 77.81 | 66.95 | 76.39 |
| sv2r | 73.39 | 70.41 | 78.34 | 67.89 | 77.08 |
| sv1c | 79.65 | none (T<1) | 81.77 | 73.45 | 73.15 |
| sv2c | 80.72 | none (T<1) | 82.43 | 75.17 | 75.19 |
| min | 72.68 | 69.76 | 77.81 | 66.95 | 73.15 |
| loop_f0_mhz | 1.253 | 1.03 | 0.9865 | 1.579 | 1.458 |
| gm_loop_db | 13 | 13.53 | 13.67 | 12.89 | 13.35 |
| fgm_loop_mhz | 27.69 | 27.19 | 22.17 | 31.9 | 24.7 |
| peak_loop_db | -2.369 | -2.291 | -2.047 | -2.41 | -2.512 |
| fpeak_loop_mhz | 5.623 | 4.467 | 3.981 | 7.079 | 6.31 |

Cost at f0 (ac at tt, by hand on ac_tt's deck):

| state | f0 MHz | Q | gain dB | loop dB | run |
|---|---|---|---|---|---|
| as committed | 1.2581 | 14.26 | -0.157 | -0.724 | ac_tt |
| servo fix alone | 1.2571 | 13.40 | -0.655 | -0.769 | acad_tt |
| RZ 40u alone | 1.2662 | 22.88 | 3.883 | -0.448 | acrz_tt |
| servo fix and RZ 40u | 1.2652 | 20.78 | 3.076 | -0.493 | acfx_tt |
| servo fix and RZ 50u | 1.2610 | 16.31 | 1.003 | -0.630 | acfx50_tt |
| as committed, ff_hot | 1.4653 | 12.60 | -3.045 | -0.844 | ac_ffh |
| servo fix alone, ff_hot | 1.4643 | 12.02 | -3.424 | -0.883 | acad_ffh |
| as committed, ss_cold | 1.0342 | 15.23 | 0.163 | -0.674 | ac_ssc |
| servo fix alone, ss_cold | 1.0335 | 14.21 | -0.405 | -0.721 | acad_ssc |

RZ moves the conveyors' lag at f0 and so K: with RZ 50u the loop at f0 rises
0.094 dB and Q goes from 14.3 to 16.3 at tt; K2 then wants trimming down
(about a tenth of a unit) before the q row's 16 samples are run again. The
servo fix lowers the loop at f0 by 0.045 dB (Q 13.4). Neither was drawn:
the lead owns `cells/` and the layout.

## Not done

- The X loads' own lifts inside the conveyors (XFx, XFe) are measured only
  inside the conveyors' X loops, not broken at their followers.
- The reference's beta multiplier (a positive loop under unity gain by
  design) has no fixture.
- bu is the unloaded bound of the VQ buffer; its real load (the sections'
  cascode gates, about 1 pF) only raises a single-stage buffer's margin.
