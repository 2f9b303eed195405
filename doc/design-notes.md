# Aitpass design notes

What the first cut is, why its sizes are what they are, and each design
failure met on the way: what failed, its cause, its fix. Figures name the run
that made them: `sim BENCH CORNER` is `signoff sim signoff/aitpass.toml BENCH
--corner CORNER --samples 0` on the committed netlists of this cut,
`mc` the same with the 16 fixed-seed samples; block benches are the decks in
`benches/blocks/`, run by hand. The blocks' first cuts came from three
helpers; their notes are kept whole in `doc/notes/` (ddcc_plus.md for the
first two DDCC+ cuts, which this cut replaced; adder.md; ptat_ref.md for the
reference and the power-down set).

## Second cut: servos, lifted drains, the drawn core

Detail and figures in `doc/notes/section.md` (sections, conveyors,
reference), `doc/notes/servo.md` (servos, CAL, sequencer) and
`doc/notes/layout.md` (the drawn core). Failures met, in short:

14. **Units' drains lifted by a follower alone** needed the follower's drain
    at 0.68 V at ss_cold and starved the VF2 units (Q 1.5). Cause: two
    CTAT V_GS stacked. Fix: a cascode on VQ over each unit sets V_DS; the
    follower only drives the gates.
15. **Follower sinks from NB ran in triode at ff_hot** and the loop went
    unstable. Fix: each sink is one unit on VF2.
16. **Reference at K = 16 gave 6.4 uA** once its pair was in weak inversion.
    Fix: K = 9 (5.10 uA at tt).
17. **Conveyor drivers' cascodes 65 mV short at ss_cold** with X at 0.75 V.
    Fix: wider VCP diode.
18. **A wide single pMOS finger carries far less current than the same
    width in fingers** (40u in one finger 0.97 uA, 48u in four 25.9 uA at one
    bias). Fix: pMOS fingers at most 10 um. The nMOS units stay one 40 um
    finger; the drawn core's 10 um fingers run 10% slower at ff_hot
    (core_f180 1.546 extracted against 1.727 MHz on the schematic).
19. **The servos' sense units sat on the compressors' cascode drains** once
    the drains were lifted (the adder took YIN and S1 as gates): the loop was
    dead at tt (IOUT flat at -24 dB, sim ac tt). Fix: ap_section brings its
    compressor gate out (VU), the sense units sit on VU1 and VU2 under
    cascodes on VQ.
20. **K2 = 25/31 made the loop oscillate** with the new sections and the
    servos (sim ac tt refused it, R5). Fix: K2 = 19/31 (Q 14.3; 18 gives
    8.7, 20 gives 36.9). One unit moves K by 4%: the array is too coarse to
    set the gain at f0 as well (gain_f0 -1.68 dB, open).
21. **The servo fixtures made the stab bench run past 30 minutes** (sim stab
    tt with the sweep from 10 mHz). Not fixed in this cut: the servo
    fixtures are kept in the helper's notes, and stab runs the conveyors,
    the regulated input and the VQ buffers.
22. **A dead reference passed the startup row.** With the start-up branch
    left open (the planted fault), the ramp case at ss_cold never settled and
    was counted as its 20 us window, exactly the row's limit, and the other
    cases as their 8 to 10 us windows (sim startup ss_cold on the patched
    copy). Cause: a never-settling case counted its window, not the run.
    Fix: it counts the run's length, 66 us (R9); the fault now fails the row.
23. **Coupled Metal5 trunks in the drawn core** (VC to XA 33 fF): trunks
    1 um apart (doc/notes/layout.md).
24. **Every transient of the macro oscillated near 50 MHz from t = 0**
    (the tone bench ran past 30 minutes at every corner; its output peak did
    not follow its input). Cause: the compressor's lift (cascode drain IN,
    follower to the gate VU, now loaded by the servo's sense unit as well)
    is a loop of three poles with no bypass; the macro's own loop gain, the
    ac bench's break swept to 1 GHz, peaked at |T| = 8 near 45 MHz (the ac
    rows sweep to 8 MHz and did not see it). Fix: 1.35 pF from IN to VU
    (XCc), as on the conveyors' loads: |T| at most 0.83 above 5 MHz (sim ac
    tt, swept by hand to 1 GHz); 0.15 pF left 1.47 at 28 MHz, 0.34 pF 0.92
    at 17 MHz. It costs 3 degrees at f0.
25. **The schematic's exponential units were one 40 um finger; the drawn
    ones are four of 10 um.** With the extracted core in the macro, servo 2
    settled at +21 mV and K rose to 1.68 (sim ac tt). Cause: the kit's model
    takes one 40 um finger for another device (failure 18's pMOS case,
    here on nMOS): the adder's sense unit on VU2 (one finger) no longer
    copied section 2's compressor (four), so servo 2 held a wrong ratio.
    The sections' schematic with ng=4 and the sense units still in one
    finger settled servo 2 at +21.2 mV, as the extracted core (+20.8 mV):
    the fingers alone make it. Fix: ng=4 on every 40 um unit and cascode of
    the sections and on the sense units (K 0.911 on that schematic, sim ac
    tt by hand).
26. **The servos walked with the signal.** At a tone of 2.4 uA at f0 (tt,
    output 0.63 I_f), VQA2 - VQ2 went from -0.27 to +3.4 mV in 70 us, K rose
    and the output grew (tone tt by hand). Cause: the pairs see the sensed
    diodes' voltages with the signal on them; the slow RUN mirror (W/L 0.01
    at nA) passes the mean of the log of its current, not the mean, so the
    signal rectifies into a DC error. Fix: each sensed voltage through 1 MOhm
    (rhigh) and 5 pF to the RUN pair, about 30 kHz (the CAL pair sees no
    signal: the loop is open in CAL).
27. **No operating point at ss_cold with the servos** (sim ac ss_cold): gmin
    and source stepping failed and the transient op left section 2 dead,
    VQA2 - VQ2 at -122 mV. Cause: nothing bounded VQA; a section with g
    under 0.5 gives no DC output, its servo's sense clips, and that state
    is a solution. Fix: the integrator on its own node W and a range stage
    that bounds VQA - VQ (+-14 to +-25 mV, PTAT); the servos' mirrors
    self-cascoded, the RUN OTA always on and a separate CAL OTA joined to W
    through pMOS switches (doc/notes/servo.md failures 7 to 13). Every
    corner's op is now found by a plain op.
28. **K fell 23% at ff_hot with the servos holding the DC gains at one.**
    Cause: the lifts' sinks run in triode at ff_hot (the units' gates near
    1 V_T) and took part of the drain-to-gate caps' current, so the units
    saw less than the cap delivered. Fix: the follower and its sink meet at
    a node of their own, joined to the gate through 0.65 MOhm (rhigh): above
    about 100 kHz the gate follows the drain through the cap alone
    (doc/notes/section.md). Q at ff_hot 3.1 -> 12.6 (sim ac ff_hot, this
    cut's extracted core).
29. **VF2's lift kept 15 to 27 degrees** (stab, new fixtures fl1 and fl2):
    it had no drain-to-gate cap. Fix: 1.35 pF, as on the others (101
    degrees in the fixture at tt). The stab bench had fed conveyor A's
    fixtures VU = 0 since VU became a port (a node name that no longer
    existed reads 0 V in ngspice): it now checks every copied node.
30. **The fractional K2 and the state capacitor were set on the schematic;
    the extracted core runs 2.5% lower in f0 and its K differs.** Fix: K2
    18.07/31 and C 88 um square set on the extracted core (sim ac at the
    five corners); C is bounded below by ap_core's own row, core_f180 at
    ff_cold (1.681 MHz at 88 um against 1.69; 87.6 um gave 1.693).
31. **The servos still walked with the tone, and the tone bench read THD
    before they had.** A tone at f0 held 120 us (tt, 2.4 uA in, scratch copy
    of the tone deck): VQA2 - VQ2 rose 1.0 mV and VQA1 - VQ1 0.25 mV, the
    output grew 14% and THD went from 2.3% at 20 us to 5.8% from 60 us on;
    the bench, reading 25 to 38 us, printed 4.1%. With the servos' integrators
    frozen (1 F on W) the same run held 1.9%. Cause: each sense diode (pMOS
    80/4, 1/gm 12 kOhm) carries the sensed current's whole swing, and its log
    passes the mean of the log, not the mean; failure 26's low-pass comes
    after the diode and cannot undo it. The three senses swing unequally
    (29, 35 and 48 mV for y, s1 and a: the sections gain more than one at
    f0), so their offsets differ, and servo 2 sees 1.9 mV.
    Fix: 26 pF of pMOS gate (short fingers) across each diode, a pole at
    0.5 MHz: the diode keeps 0.38 of the swing and the walk falls to about
    0.1 mV (THD 1.6% at 120 us, ideal caps; a linear sense, a resistor with
    an ideal level shift, gave 1.3%). K rose 0.8% with the caps (Q 14.26 to
    16.14, sim ac tt); K2 went from 18.07 to 17.94/31 (Q 14.69). THD with
    the caps (sim tone C): tt 2.0%, ff_cold 1.8%, ss_cold 3.02%, ss_hot
    3.14%, ff_hot level not reached (3.2 uA out for 11 uA in). What is left
    at the hot corners is not the servos': at ss_hot held 120 us, THD 3.6%
    (H2 3.2%) with the integrators frozen and 2.7% with them running. There
    the gain at f0 is 0.70, so 0.5 I_f out takes 4.4 uA in against the input
    array's rest current of I_f (5.6 uA), and at ff_hot more than I_f (7.2 uA).
32. **The servos' loops and conveyor A held under 60 degrees** once the
    stab bench measured them right (doc/notes/stab.md: the servo fixtures
    broken at VQA read a wrong loop, through VQ's buffer; they are now broken
    at W). RUN crossed at 5.7 to 13.8 kHz with 49 to 67 degrees, CAL at 125
    to 312 kHz with 36 to 57 (VQA's pole, 30 kOhm with 10 pF); failure 31's
    sense caps put a pole at 0.5 MHz in the CAL loop too (CAL 30 degrees at
    tt, 15 at ff_cold). Conveyor A's X loop kept 49.8 degrees at ff_cold, a
    shelf set by the nulling resistor. Fix: integrating caps 8 to 16 pF with
    45 kOhm (rhigh) in series, a zero near 0.22 MHz; CAL tails 1.6 to 2.4 um
    (25 kOhm with 3.2 um left 58 degrees at ff_cold, 35 kOhm with 3.2 um 57,
    VQA's caps halved 62, 35 kOhm with 2.4 um 63.5 until failure 34's
    bypass, then 59.1; 45 kOhm 61.5, 55 kOhm 60.0: scratch stab ff_cold); RZ
    60 to 50 um in ddcc_plus (the core redrawn, LVS match). Least margins
    (sim stab C, with failure 34's fix): tt 72.8, ss_cold 70.2, ss_hot 77.9,
    ff_cold 61.5, ff_hot 66.9. RZ raised Q to 16.9; K2
    went to 17.80/31 (Q 15.6, gain at f0 +0.64 dB, sim ac tt). In CAL at
    ss_cold the servos hardly act (DC loop gain 3 and -2.9 dB): W sits at
    0.52 V, its CAL switches near threshold; RUN acquires there instead.
33. **The RUN servos walk after the loop closes.** In the wake bench at tt
    (sim wake tt, this cut) VQA1 - VQ1 is +0.39 mV at the CAL to RUN edge
    and +3.1 mV 20 us later, still moving, where the loop-closed operating
    point holds +0.05 mV; it starts before the tone has built up (+0.5 mV by
    19 us at 10% of the settled amplitude), so it is not failure 31's
    rectification, which the tone bench, started from the operating point,
    shows at about 0.1 mV. Cause not found. It leaves the output still
    moving at the end of the run at ss_hot and ff_hot (no figure); tt
    reads 22.07 us (18.29 on the cut before, whose CAL was 3 us shorter). The
    wake bench's own failures (the running part's AC at ss_cold, an
    unsettled "settled" amplitude at ff_cold) are in doc/notes/wake.md;
    ss_cold still stalls at a clock edge (9.50 us, the header's gate,
    R18).
34. **The RUN OTAs entered RUN unsettled.** Failure 33's walk, traced in the
    wake transient at tt without a tone (80 us, scratch copy): at the CAL to
    RUN edge the unfiltered senses SS - SY stood at 0.07 mV but the RUN
    OTA's filtered inputs SSF - SYF at 25 mV, and its mirror gate M1 at 0.19
    V of its final 0.28: the 1 MOhm filters with 5 pF and the pairs' gates
    were still settling from power-up, the two sides at different rates.
    RUN then slewed W and VQA1 walked 3.1 mV by 35 us, back to 0.7 mV only
    at 80 us. Fix: nMOS switches across the filters' resistors, on in OFF,
    WAIT (CLAMP) and CAL, so the filtered nodes follow the senses until RUN.
    VQA - VQ then ends the wake run within 0.1 mV of the operating point at
    tt and wake is met at tt (23.65 us), ss_hot (23.98) and ff_hot (16.25),
    the last two without a figure before (sim wake C). At ss_cold the stab
    bench's second operating point failed once with this change (source
    stepping, then a failed transient op) and passed on the next run with
    the 45 kOhm zero: that operating point is fragile.
38. **In CAL at ss_cold the servos hardly acted** (CI run of 1fd08fb, stab
    ss_cold: sv1c -8.7 dB, sv2c -9.3 dB at DC, no crossing; RUN acquired
    instead). Cause: the CAL mirror reached W through a pMOS switch with its
    gate at VSS and W its source; W sits at 0.52 V there (WR), about that
    switch's threshold with its bulk at VDDA, so W and not the OTA set its
    drive, and the mirror's output fell out of saturation to pull its
    current through (0.41 V across the switch, stab notes, finding 3).
    Widening it (servo notes, failure 13) cannot make up the missing VSG.
    Fix: that
    switch an nMOS (gate CAL, its source on the mirror's side), the
    mirror's side held at VDDA in RUN so the switch sits at -0.5 V or less
    of VGS with W its source; the pair's pMOS switch 12u, ng=2, the width
    of off pMOS W had before: W's leak at the hot corners (75 pA into W at
    ff_hot from the old switch) sets the RUN servo's point there, and
    without it Q fell from 13.32 to 12.92 at ff_hot and 10.62 to 10.30 at
    ss_hot. CAL at ss_cold now 51.2 and 51.1 dB at DC, 76.7 and 77.9
    degrees at 179 kHz (sim stab ss_cold on 7619205); doc/notes/servo.md,
    failure 15.
39. **THD fails at 105 C with typical transistors too** (a crossing
    outside the five corners). The tone bench with tt models at 1.32 V,
    105 C reached only 0.938 of 0.5 I_f after its three level corrections,
    and the project's thd_pct on that last tone gives 7.01% with H2 at
    6.17% (sim tone tt --at vdd=1.32 --at temp=105 on b9059ea). A scratch
    deck on the same cells gave 6.0% with a 2 ns step and 6.6% with 1 ns
    at 0.93 to 0.95 of the level, and 9.7% at 0.86 of it at ff_hot. Cause:
    as at ss_hot and ff_hot, the gain at f0 is near -2.6 dB when hot, so
    the input runs near 0.75 I_f and the output compresses. Fix: none
    yet. The crossing is listed with the thd row in `signoff/pending`.
40. **Wake at ss_cold overshoots after READY.** The sequencer's cells stall
    at ss_cold (R18), so a scratch deck on the cells of b9059ea stepped
    PWR_ON, CLAMP and CAL at the sequencer's own timing (0.98, 8.98 and
    16.98 us after EN's crossing of VDD/2) with the wake bench's source,
    load and tone. Near 30 us the output reached 1.83 times (+5.2 dB) its
    settled amplitude and stayed outside 1 dB of it until about 87 us.
    The amplitude it settled to agreed within 0.41 dB with that of a
    160 us tone. Cause, as far as traced: the servos swing through CAL
    (servo 1 -8.3, then +11.6 mV, and +2.8 mV at the CAL to RUN edge) and
    leave CAL about 2.5 mV from the point that RUN later brings them to.
    Fix: none yet. The wake row stays open at ss_cold.

## The section as built

`cells/ap_section.sp` computes the all-pass in the log domain with the state
referred to VQ, a quiet DC level from pd_set:

- conveyor A: V_XA = VQ - VC + v_u, so I_XA = I_f u/x into the state node;
  an I_f sink takes I_f out: C dVC/dt = I_XA - I_f;
- conveyor B: V_XB = VC - VQ + VF2 on two units: I_XB = 2x, which Z sends
  out; the u copy takes u back: OUT = 2x - u.

VQ cancels between the conveyors, so its value is free. It is set near
0.31 V (VR = V_GS of one unit at I_f plus I_f R_Q) so that the state node
has room for a cascoded I_f sink (a leak there lowers the section's gain by
(n V_T/I_f)/R_out). Each conveyor's pairs then sit balanced at rest: (VQ,
VC) in one pair, (v_u or VF2, V_X) in the other. The clamp holds VC at VQ,
where x = I_f, until the counted wait ends.

Measured section DC gain (R1): the broken loop's gain at 100 kHz is 0.856 at
tt with K2 = 25/31 (0.806), so each section's DC gain x/u is 1.031 (sim ac
tt, this cut; the figure is the square root of T(100 kHz)/K2).

## Design failures met

### Section and loop (lead)

1. **A cascoded I_f sink did not fit under the state node.** With the state
   on the exponential units' gates directly, VC rests at one unit's V_GS
   (0.155 V at tt, 0.07 V at ff_hot), where an nMOS sink has no room for a
   cascode, and this kit's nMOS output resistance (180 to 500 kOhm at 5 uA,
   any length) leaks 2.7% of the section's gain. Fix: refer the state to VQ
   (above), so VC rests at VQ.
2. **The section lost 3.4% of its output at DC.** Cause: the u copy's output
   resistance (184 kOhm) against the next compressor's 1/gm (7 kOhm), and its
   V_DS differing from the compressor's: at l = 1u the unit's current rises
   5.6% per 50 mV of V_DS (into the adder's FB at 0.7 V the u copy carried
   54% too much). Fix: a cascode on the u copy whose gate is the same device,
   diode-connected at the same density, stacked on the VF2 diode and fed by
   IF2: the u copy's drain sits at VF2 (the compressor's rest voltage). Into
   section 1's load it works in triode, as intended.
3. **The first conveyors made the loop oscillate.** With the first DDCC+
   (doc/notes/ddcc_plus.md), the loop gain at the -180 degree point was
   1.38 (sim ac tt): each section's gain rose to 1.14 at f0 (section bench).
   Cause: a phase lag phi in the x path against the direct u path raises an
   all-pass's gain at f0 to about 1 + phi; the first conveyor's V_X/V_Y lagged
   0.116 rad at 1.3 MHz (its loop crossed unity near 14 MHz, with a low-gain
   second stage and a Miller cap from X into a fold node). The ac extractor
   refused the response (R5: its phase rose through the peak). Fix: a new
   conveyor (`cells/ddcc_plus.sp`, this cut): two gain stages (pairs into a
   low-voltage cascode nMOS mirror, then an nMOS common source), Miller
   compensation with a nulling resistor, unity gain near 40 MHz: 0.047 rad
   at 1.3 MHz, loop gain 59 dB, 80 degrees at rest (benches/blocks/
   ddcc_plus_tb.sp at tt).
4. **Systematic offset 1.1 mV in the new conveyor.** Cause: M5 at two mirror
   widths for twice the current put N above D, and the pair devices on N and
   D then differ in V_SD. Fix: M5 at 1.2 widths: 0.09 mV at rest, 0.31 mV
   over 0.3 to 3 times the rest current (ddcc_plus_tb, tt).
5. **The conveyor's mirror ran in triode.** The bottom devices had 0.075 V
   of V_DS at ss_cold against 0.107 V of V_DSsat (scripts/headroom.py on
   sim ac ss_cold). Cause: the cascode-gate diode VCN too wide. Fix: VCN
   diode w=0.4u (was 0.7u): margin +8 mV at ss_cold, +12 mV at tt. The VCP
   bias sink was 21 mV short of saturation at ss_cold: VCP diode l=4u (was
   6u): +61 mV.
6. **K2 = 29/31 gave K = 1.09.** The plan's K2 assumed sections of gain near
   1 at f0; the conveyors' remaining lag puts them near 1.04. Fix: K2 from
   the measured broken loop: 25/31 (sim ac tt: loop gain 0.937 at the -180
   degree point, Q 15.4 before the last bias changes, 15.1 after).
7. **C from the formula put f0 at 1.45 MHz.** 15 pF from w0 = I_f/(C n V_T)
   less the expected excess-phase shift; the measured f0 with 15 pF was
   1.45 MHz, so C went to 17.3 pF (cap_cmim 107.5 um square): 1.284 MHz
   (sim ac tt).
8. **pd_set's buffers were off while the filter ran.** The first pd_set cut
   turned them off with CLAMP = 0 and made VR one exponential unit's V_GS
   (0.2 V), as the brief then said. With the state referred to VQ the
   buffers are the sections' reference and must run, and VR must leave room
   for the sink: the buffers now run whenever VDDA is up, and VR has I_f R_Q
   (rppd w=1u l=110u) on top of the unit: 0.30 V at tt. CLAMP is no longer
   a pd_set port.

### Benches and tools (lead)

9. **Transients stopped with 'timestep too small' at node src.** Cause: the
   source's AC-coupling capacitor (10 uF, then 100 nF) against the source's
   2 pF. Fix: 10 nF (12 Ohm at f0, against 2.5 kOhm at IIN; the coupling
   corner falls near 9 kHz).
10. **Transients with the sequencer stopped with 'timestep too small' (R18).**
    The wake deck of the first cut, rerun with Gear of order 2 and a largest
    step of 1 ns, stopped every time at 7.50063 us (trouble at the header's gate
    HG), with the analog part quiet: HG held at 2 uV by its driver, VDDA and
    PWR_ON steady to the microvolt. Step by step (the last 100 points written
    before the stop): 1 ns steps up to CLK's falling edge at 7.5 us, then the
    breakpoint's 0.1, 0.2 and 0.33 ns, while the gated-clock AND (gclk = CLK &
    EN) switched; the next step's Newton iterations failed at every step size
    down to 1.25e-21 s. A failure that does not go away as the step shrinks is
    not a truncation error: the iterations met neither the 1 uV node test nor
    the 1 pA current test on the nodes held within microvolts of a rail by a
    switch at V_DS near zero (the stop named HG, VDDA, PWR_ON, READY, src or a
    gate's inner node in other runs, all of that kind). Each of three changes
    alone ran through the same deck: the current tolerance abstol at 10 pA (enough at tt, ss_cold and ff_cold; at ff_hot with 5 ns steps the run still stopped, at 7.75 us, node src, and ran through at 100 pA), the
    node tolerance vntol at 10 uV, or trapezoidal integration; the pivot
    tolerance (pivrel 1e-2), and the kit's MOS with gate tunnelling or GIDL
    switched off (swigate = 0, swgidl = 0 in a copy of the model card) did not.
    Fix: abstol = 100 pA in every run (`signoff/aitpass.toml`, [spice]), which is
    2e-5 of I_f and 2e-4 of the power-down figure; Gear of order 2 in every
    transient (no Backward Euler), largest step 5 ns. With 10 pA and 1 ns steps, wake ran at tt
    (11.66 us), ss_cold (9.40 us) and ff_cold (24.82 us), the three corners
    where it had stopped; with 100 pA and 5 ns steps ff_hot gives 10.72 us, as
    do trapezoidal integration and vntol = 10 uV on the same deck. Backward
    Euler is gone from every bench: its damping had taken the transient's Q
    from 15 to about 13. Not pinned to one device: the stop moves
    between nodes of the same kind, and ngspice reports the failing node, not
    the device. That was not the cause: with the second cut's circuit wake
    stopped again with abstol at 100 pA, at tt (17.5 us, a clock edge, node
    xref.enb) and ff_cold (11.25 us, VDDA) (CI run of af709a6), and at tt
    with trapezoidal integration (13.5 us, HG), vntol 10 uV (8.75 us, src)
    or abstol 1 nA (6.75 us, VDDA) (the wake deck of commit eb04c5c by
    hand). The sequencer alone, its kit netlist driven by the bench's CLK,
    RST_N and EN with no analog part, stops the same way (12.75 us at tt,
    node new_n22, the inverter on count_0; 6.0 us ff_cold, 9.25 us ss_cold
    models), so the analog part only names the node. Cause: the step taken
    at a clock edge, sized by the truncation-error test at its default
    (trtol 7, chgtol 10 fC), leaves a point from which Newton converges at
    no smaller step with reltol 1e-4; reltol 3e-4 or 5e-4 stop as well, and
    1e-3 stops later (26.75 us). With the macro a second node adds: the
    source node src sits near 0 V behind the 1 nF to IIN (0.75 V), so its
    Newton test is the absolute 1 uV while IIN's is the relative 75 uV, and
    IIN's own jitter fails src. Fix: trtol = 1 in the benches with the
    sequencer (wake, idd, pd: the truncation-error test seven times
    tighter), and the source's resistor returned to 0.6 V instead of
    ground in the macro's transients (the same source to AC). The sequencer
    alone then runs through 30 us with the tt, ff and ss models, hot and
    cold (chgtol 0.1 fC did as well at tt); the whole wake deck at tt runs
    through its 41 us, where trtol alone stopped at 17.25 us (src) and the
    0.6 V return alone at 8.75 us (iin) (by hand, deck of commit eb04c5c).
11. **The AC analyses' operating points failed at ss_cold** after a bias
    change (source stepping: singular matrix at a conveyor's compensation
    node); the first operating point of the same deck converged. A shunt
    from every node to ground fixed it (rshunt, now 1e10: failure 10).
12. **The start-up target read zero.** The target is an operating point with
    the reference forced alive by .nodeset, but at an operating point the
    sequencer's flops have no defined state and PWR_ON came out low. Fix: the
    target is the reference current of a second copy of the analog part,
    held running, in the same deck (no mismatch samples in that bench, so it
    is the same circuit).
13. ngspice control-language traps: vectors made by `let` after one analysis
    are not seen from the next analysis's plot (scalars now go through the
    `const` plot or variables); `>` in an expression is an output redirect
    (the pd bench uses `gt`); `m=` copies share one mismatch draw.
42. **The wake post's figure at ff_hot ends before READY.** sim wake ff_hot
    on b9059ea prints t_wake 16.25 us and t_release 16.75 us, as the CI
    runs did. IOUT carries no signal through CAL, because the input array's
    copies are held at rest, and the period that holds READY also holds
    IOUT's step in DC (its mean moves from -7.50 to -6.81 uA, and -5.96 uA
    in the next period). Cause: the post's envelope is half the
    peak-to-peak of each period with the DC left in, so that period reads
    1.87 uA, within 1 dB of the settled 2.04 uA, although its fundamental
    is 1.24 uA. t_wake then becomes the end of the period before it.
    Judged by each period's fundamental (a DFT at the tone over the same
    periods of that run's wake.txt), READY's period, which ends at
    16.93 us, is the last outside 1 dB and the next, which ends at 17.61
    us, is inside. The row is met at ff_hot, but 16.25 us is not a wake
    time. Fix: none in the bench yet. The documents give ff_hot as met
    with no figure.
43. **363 MOS devices of the schematic blocks (adder, pd_set, ptat_ref)
    carry no ad, as, pd or ps**, and `doc/notes/section.md` said that no
    drain leakage was simulated. Not so: the kit's wrapper
    (`sg13g2_moslv_mod.lib`) computes them when as is left at 0. A
    scratch deck at tt (w=4u, l=1u) read back as = ad = 1.36 um2 and
    pd = 8.68 um for one finger, and ad = 0.76 um2 (shared drain) for
    ng=2, the same as with the areas written out; the benches load that
    wrapper through cornerMOSlv.lib. Fix: the note corrected and the rule
    stated in the README (`cells/`).

### Sequencer (doc/notes/seq.md)

35. **The gated clock cut pulses short.** The gate was `CLK & EN` with EN
    asynchronous. When EN rose while CLK was high, the flops got a rising
    edge mid-period, and EN's synchroniser counted it. When EN fell while
    CLK was high, the high pulse was cut short. The seq bench on that RTL
    found PWR_ON one CLK edge after EN (expected 2) after the EN pulses in
    WAIT and in CAL, and 6 gated-clock edges apart from CLK's. Fix: the
    kit's latch-based gate sg13g2_lgcp_1, whose latch holds EN while CLK is
    high. The clear by EN or RST_N is unchanged. Cost: a CLK running in
    power-down now toggles the gate's inner clock inverters. In `sim pd
    ff_hot` on this change, the windows with CLK running read 0.8237 and
    0.8263 uA, against 0.7188 and 0.7213 uA with CLK held, so i_pd is
    0.8263 uA. The CI run of 7233a62 gave 0.6993 uA with the AND. On the same change `sim
    wake tt` still gives 24.44 us and `sim idd tt` still gives 346.5 uA.
36. Icarus 13 traps in the benches:
    - A clear held low from t = 0 by declared values gives no negedge, and
      the RTL's flops stay unknown: the bench's RST_N and EN start unknown
      and fall at 1 ns.
    - `$isunknown` returned 1 on known values: use `(^v) === 1'bx`.
    - A `case` on strings failed in vvp, and `inside` is not supported: use
      plain comparisons.
    - `sequence` is a keyword.
37. OpenROAD 26Q2 crashed (signal 11) in `sta::max_fanout_violation_count`
    after read_spef on the routed sequencer. The flow script counts the
    VIOLATED lines of `report_check_types -max_slew -max_capacitance
    -max_fanout -violators` instead.
41. **A power-up with EN and RST_N tied high ended in a dead RUN.** Scratch
    deck at tt on the cells of b9059ea: VDD ramped from 0 to 1.2 V in
    50 us with no initial condition, EN and RST_N following VDD, CLK at
    2 MHz with full swing from the start, the wake bench's source, load
    and tone. The sequencer counted WAIT and CAL while VDD was still under
    0.75 V (PWR_ON near 12 us, READY at 31 us), and the filter settled in
    RUN in a dead DC state. 60 us after the supply was up, the output at
    f0 was 0.088 of its level and not moving, and IOUT's mean was 7.7 uA
    against 4.82 uA. Such a power-up can also leave CAL and READY high
    together, or READY high with PWR_ON low, until EN falls. A 2 us ramp
    reached RUN in band. Cause: the nine flops have no
    power-on clear and count from the first clock edges, so WAIT and CAL
    pass while the analog part cannot yet work. Fix: the datasheet
    requires RST_N or EN held low from power-up until VDD is within 1.08
    to 1.32 V, as every wake run holds EN.

### Blocks (helpers' first cuts; each in its notes file in doc/notes/)

- DDCC+ first cut: fold sinks carried 9.3 uA, not 7.5 (long device's
  threshold against the NB unit's): own bias diode of the sinks' finger;
  1 mV systematic offset from a plain mirror: cascoded mirror; the loop-gain
  bench coupled its copies through shared bias nodes: buffered bias; phase
  figures wrapped by multiples of 360 degrees: unwrapped from DC.
- DDCC+ second cut (not taken): the nMOS output resistance capped the gain
  near 45 dB at any length: regulated cascodes gave 65 dB, but the light-load
  phase margin stayed near 28 degrees.
- adder: K2 3.6% low from uncascoded J sinks shunting the reference:
  cascoded; y_dc 7% high from channel-length modulation: cascodes and a
  replica bias; IOUT gain 0.966 from the D diode's low intrinsic gain:
  cascoded diode; 57 degrees on the regulated input: 0.94 pF on its node;
  K2 2.3% low at ss_cold (J cascode in triode): lower cascode gate and a PB
  trim of y_dc.
- ptat_ref: 0.21 uA of power-down leakage through M2: cascode gate pulled
  low; start-up node at 0.17 V while running: weaker pull-up, stronger
  sense; I_f moved +-8% with process from DIBL: nMOS cascodes (+-2.7% left);
  M2 near triode at ff_hot: upper cascode three times wider.
- pd_set: buffer at 50 degrees unloaded: 1 pF on its output; VQ offset
  +2.9 mV at ff_hot: mirror W/L 3.

### Model (third issue; doc/model.md)

- The model's first sections, H = (h0 w - hinf s)/(s + w) matched to gain
  and phase at f_ref, put f0 within 0.05% of the macro's AC at every corner
  but Q 10 to 13% low (13.78 against 15.59 at tt, 9.48 against 10.62 at
  ss_hot; sim model at each corner on a6eac1c):
  the sections' phase falls faster than that form near f0 (their own excess
  phase), and Q follows the loop's phase slope. An excess pole per section,
  fitted to the gain and phase and their slopes at f_ref, gives Q 15.81
  at tt and within 1.8% at every corner (sim model on 63385eb).
- A distortion term fitted to the harmonics' parts in phase with the
  fundamental compressed the fundamental by 4.7% at 0.5 I_f, where the
  chain's gain changes by -0.65% (and +5.7% at 0.85 I_f; a hand run of
  the model bench at tt on a6eac1c): the loop
  multiplies that by about 15. The third harmonic is nearly all memory
  (in phase with the fundamental's cube by -0.1% of its 9.8% at 0.85 I_f).
  The odd terms now carry the fundamental's gain change, the even terms the
  second harmonic; the model leaves the third, and reads THD at 0.5 I_f
  2% high to 44% low against the tone bench (doc/model.md).
- A tone of 1.5 I_f into YIN is beyond the sections: YIN's DC is 0.94 I_f
  at tt. The upper tone is 0.85 I_f.
- The ac post printed no figure for the K2 fault (its closed loop is no
  resonance: fit off by 8%), so the q row failed by a crash. A refused
  response whose loop gain passes one at -180 degrees now prints
  q = (1 + K)/(2 (1 - K)), negative.
- The model's impulse response under the K2 fault grew until its distortion
  polynomial overflowed and the record held NaN: the run now ends once the
  output passes 0.05 I_f, and the poles are fitted before that.

## In-loop devices (R4, R15)

Per section at tt (operating point of sim ac tt; capacitances from the
models' Cgg; sigma from 3.9 mV um for nMOS, 2.2 mV um for pMOS, and a gain
slope of gm/I = 28/V for the exponential units, 2.8% per mV). Share of
sigma(K) is that device's share of the section's gain error at f0, where a
section's gain moves 1:1 with its DC gain error.

| device | size | area um2 | I at rest | node, its C and pole | sigma(V_T) | share of sigma(K) |
|---|---|---|---|---|---|---|
| compressor | n 40/1 | 40 | 4.75 uA | IN: 0.23 pF (two units, Y3 gate 40 fF), 1/gm 7.5 kOhm: 92 MHz (71 f0) | 0.62 mV | 1.7% |
| u copy | n 40/1 | 40 | 4.62 uA | IN (above) | 0.62 mV | about 0 at f0 (moves phase only) |
| X device | n 40/1 | 40 | 5.0 uA | XA: about 0.15 pF, 7.1 kOhm, 150 MHz (inside conveyor A's loop) | 0.62 mV | 1.7% |
| expander | 2 x n 40/1 | 80 | 2 x 4.7 uA | XB: about 0.23 pF, 3.8 kOhm, 180 MHz (inside B's loop) | 0.44 mV | 1.2% |
| VF2 diode | 2 x n 40/1 | 80 | 2 x 5.0 uA | DC node | 0.44 mV | 1.2% |
| conveyor pairs | p 20/0.5, 4 per conveyor | 10 each | 2.6 uA | Y3 gate 40 fF on IN | 0.70 mV each | with the mirror: 7% per conveyor (below) |
| conveyor mirror | n 4/1, cascoded | 4 each | 5.0 uA | inside the conveyor | 1.95 mV each | (offset 2.5 mV sigma per conveyor, 7%) |
| I_f sink | n 20/8, cascoded | 160 each | 5.0 uA | VC (joins C) | 0.31 mV | 0.65% |
| IF2/(2 IF) | ptat_ref outputs | 88 per unit | | DC | | 0.15% (helper's 12 draws) |
| K2 array | p 0.15/1.5, 25 of 31 | 0.225 each | 0.16 uA | FB: 51 MHz (adder bench) | 4.6 mV each | 1.2% (adder) |

On paper the section sums to about 10% (sigma), the conveyors' offsets
(pairs and mirror, 2.5 mV each) carrying most of it, and sigma(K) is near
15% against the 1.2% budget; the 16 samples agree (mc at tt: 3 of 16
unstable, the other Q from 0.84 to 33.5). The levers, in order of cost:
larger conveyor mirror and pairs where no node limits them (the (VQ, VC)
pair sits on the state node and a DC node; the mirror is inside the
conveyor, where its pole sets the limit), larger exponential units with
L over 1 um (also for DIBL), the adder's K2 array at larger units with a
follower on FB (adder notes). This is the principal risk of the plan, and
the next issue's work.

## sigma(K) by block, before and after the servos (R16, R19)

K is the broken loop's gain at its -180 degree point over the ac bench's 16
fixed-seed samples at tt, with mismatch left in one group at a time
(`mm_ok=0` on every other instance; doc/notes/mismatch.md, runs r_NAME
there). After the servos: the cut of commit a9583da on its extracted core;
before: the first cut on the schematic. A device at `mm_ok=0` draws no random
number, so each group's run is 16 fresh draws: each sigma is good to about
+-18%.

| mismatch in | before | after | Q after |
|---|---|---|---|
| all | 22% | 3.96% | 9.13 to 248 |
| the four DDCC+ | 24% | 2.89% | 8.52 to 22.7 |
| the sections' other devices | 4.0% | 1.57% | 10.9 to 20.1 |
| the adder | 1.0% | 1.61% | 10.5 to 20.8 |
| reference and power-down set | 0.2% | 0.35% | 13.0 to 15.4 |

Within the DDCC+, the input pairs' tails carry 2.53% and the drivers with
their Z copies 1.29%: both scale the conveyor's small-signal gain and leave
every quiescent current where it was, so the servos, which hold the DC
gains, cannot see them (a 1% wider tail moves K 0.9%). In the adder the
K2 array against the reference array moves K 1:1 (1.36%). Each share halves
with four times the area at the same W/L; all the levers together reach
about 1.5%, still over the 1.2% budget: what closes it is a servo on the
incremental gain (a pilot tone in CAL), not sizing (doc/notes/mismatch.md).
Each section's DC ratio and VQA - VQ per sample are in that file.

## Headroom at ss_cold, 1.08 V, -40 C (R3)

`python3 scripts/headroom.py RUN 40` on sim ac ss_cold (an operating point
of the whole analog part; V_DS and V_DSsat in magnitude, as the models give
them). Smallest margins, switches and logic left out:

| device | V_DS | V_DSsat | margin | note |
|---|---|---|---|---|
| u copy cascode (xs1.xmuc) | 0.021 | 0.091 | -69 mV | into the next compressor: triode by design |
| sink input cascode (xs1/xs2.xmci) | 0.062 | 0.089 | -27 mV | diode side of the sink mirror: copies the output side's V_DS only roughly |
| adder IOUT diode cascode (xadd.xdc) | 0.085 | 0.099 | -14 mV | gm only (adder notes) |
| conveyor mirror (xmd, xmn) | 0.114 | 0.105 | +8 mV | after failure 5 |
| adder J and I_X cascodes | 0.130 | 0.108 | +22 mV | |
| sink output cascode (xmco) | 0.113 | 0.089 | +24 mV | |
| conveyor VCP bias sink (xmb2) | 0.253 | 0.192 | +61 mV | after failure 5 |
| VQ buffers' tails | 0.281 | 0.189 | +92 mV | |

The tightest planned stack, a conveyor pMOS pair whose gates sit at VQ
(0.36 V at ss_cold), keeps its tail over 0.1 V: every conveyor device has a
positive margin there. At ff_hot the exponential units' V_GS is only 0.07 V,
under 4 V_T, and several sink and cascode devices leave saturation
(headroom.py on sim ac ff_hot): the unit's W/L of 40 is too wide for the
hot fast corner, a lever for the corners issue.

## What is weak (and stands in signoff/pending)

Figures from the CI run of commit 6ae2a97 unless named otherwise (the
analog figures of 7233a62 and 1fd08fb but for the mismatch draws and the
CAL switch).

- Mismatch: sigma(K) 3.96% against 1.2% (above); the 16 samples' f0 are
  met (1.2569 to 1.2903 MHz), their Q 9.214 to 64.59 with two over 30
  (in the CI run of 7233a62 sample 5's loop passed one; the draws move
  with every added device). The conveyors'
  tail ratios and Z copies scale the gain at f0 and the servos, which
  hold DC gains, cannot see them; sizing alone reaches about 1.5%.
- The gain at f0 at the hot corners: -2.6 dB at ss_hot and ff_hot (Q 10.6
  and 13.3), so 0.5 I_f out asks 0.67 to 0.8 I_f in: THD 3.293% at ss_hot,
  and at ff_hot the output compresses before the level is reached, with
  THD already over 3%. Typical transistors at 1.32 V, 105 C fail as well
  (failure 39).
- Wake at the cold corners: ff_cold ends 0.66 dB under its settled
  amplitude, still moving; at ss_cold the output overshoots after READY
  and is within 1 dB of its settled amplitude only from about 87 us
  (failure 40). The sequencer's transient stalled once more at ss_cold at
  a clock edge (R18): in the CI run of 6ae2a97 at 3.75 us, node src, in
  WAIT, so CI prints no figure there.
- CI time: 28.0 minutes for the CI run of 773368a, but 42.7 for that of
  6ae2a97 (46.0 for 1fd08fb) on a machine which ran ngspice about 1.9 times as long as that of 7233a62 (ac at tt 57 s
  against about 30 s, same cells). wake takes 23 to 27 minutes a corner
  (at ss_cold in 1fd08fb past its 30); tone at ff_hot and idd take 15. In a
  scratch deck of the sequencer alone (tt, 40 us, CLK at 2 MHz, outputs
  unloaded) the kit cells take 6 minutes with the AND gate of 7233a62, and
  with the latch-based gate they stall at 19.25 us ('timestep too small',
  node clamp); the clock's edges add about 300 time points a microsecond to
  the 100 that the tone needs, and each point carries the whole macro.
- core_f180 at ff_cold: 1.6888 MHz against 1.69 (ap_core's row), after RZ
  went to 50 um.
- The RUN servos' point at the hot corners rests on W's leak: 75 pA into W
  at ff_hot from off pMOS switches moves K by 0.3% (Q 12.92 to 13.31, sim
  ac ff_hot on 467554c and 7619205; design notes 38).
- Noise: snr 28.7 dB at tt (stretch row, 40 dB). By device
  (scripts/noise_contrib.py, doc/notes/noise.md) the four conveyors give
  nearly half, pd_set's VQ path a third; with VR and WR filtered (best
  30.72 dB) the conveyors lead, and 40 dB would ask their first stages at
  ten times their current (attempts below).

### Attempts on open items

Runs: `sim BENCH C` on the commit or branch named; the servo lines' base
is the CI run of 1fd08fb, whose cells and benches are those of 6838b3f.

- noise_stretch 1: 20 pF on pd_set's VR, a pole near 0.13 MHz ahead of the
  VQ buffers (the replica led the ranking): 28.7 to 30.56 dB at Q 14.37
  (sim noise tt, branch att_noise at 6838b3f plus the cap). Best lever;
  not committed, the row stays open (doc/notes/noise.md).
- noise_stretch 2: 30 pF on each VQ buffer's output, with 1: 33.58 dB but
  Q 8.26, VQ's impedance being in the loop; with K2 18.80/31, 31.10 dB at Q
  13.57, 0.3 dB over 1 at equal Q. Not kept.
- noise_stretch 3: 10 pF on the adder's WR, with 1: 30.72 dB at Q 14.43
  (+0.17 dB at equal Q; kept with 1, not committed); XGC1, XGC2 at 20 pF
  as well lowered Q to 12.78 for 0.1 dB more. Not kept.
- noise_stretch 4: RC (500 kOhm, 5 pF) on both conveyors' VQ and VQA inputs
  in the section, with 1, schematic core in scratch: +0.7 dB at equal Q,
  Q 28.4 to 10.0; a redrawn core and a retrim. Not kept. The core holds 77%
  of the noise after 1 and 3, nine tenths of it in the conveyors; 40 dB
  asks their stage 1 at ten times its current (over 400 uA): out of reach
  at 350 uA.
- inversion_ss_cold 1: units, lift sinks and the adder's sense units
  l=0.7u (IC 0.094, gates +8 mV at ss_cold, -4 mV at ff_hot), K2 17.53/31
  for K +1.7%: ff_hot's least cascode margin -21 mV (base -7), f0 +1.8%; the
  ss_cold operating point fails, and by hand with nodesets it is a dead
  state, no resonance (ac, schematic scratch runs inv a1, a1b,
  doc/notes/section.md). Not kept.
- inversion_ss_cold 2: units w=50u l=0.8u ng=5, the area as now (IC
  0.083): ff_hot gates -13 mV, least cascode margin -43 mV; ss_cold
  operating point fails (inv a2). Not kept.
- inversion_ss_cold 3: 2 with the followers l=4u for lift at ff_hot:
  cascodes +53 mV there, but at ss_cold YIN rises 39 mV, S1 89 mV, the
  adder's K2 cascode leaves 29 mV of V_DS and K falls 4.3% (inv a3). Not
  kept: a longer follower lifts the drains at ss_cold about as much as
  at ff_hot (R22).
- servo_cal_ss_cold, 1: the CAL mirror's switch on W an nMOS (gate CAL,
  source on the mirror's side), that side held at WR in RUN. CAL at ss_cold
  52.5 and 52.3 dB at DC, 76.7 and 77.9 degrees (base: -8.7 and -9.3 dB, no
  crossing); but the off mirror's leak into WR moved it 5 mV at ff_hot, Q
  13.32 to 12.84 there and 15.59 to 15.35 at tt (sim stab ss_cold, ff_hot,
  sim ac tt, ff_hot on 7ab72a6). Not kept.
- servo_cal_ss_cold, 2: the same, that side held at VDDA. tt as base (Q
  15.59); CAL at ss_cold as in 1; ff_hot Q 12.92, gain at f0 -2.80 dB
  (base -2.55), ss_hot 10.30, -2.88 dB (base 10.62, -2.63): the old pMOS
  switch's 75 pA into W had held the RUN servo's point at the hot corners
  (sim stab ss_cold, sim ac tt, ff_hot, ss_hot on 467554c; scratch op and
  ac decks). Not kept.
- servo_cal_ss_cold, 3: as 2, the pair's pMOS switch 10u, ng=2. ff_hot Q
  13.23, -2.61 dB; ss_hot 10.55, -2.68 dB; CAL at ss_cold 51.4 and 51.3
  dB, 76.7 and 77.9 degrees (sim stab ss_cold, ff_hot, sim ac tt, ff_hot,
  ss_hot on 278d85c). Not kept.
- servo_cal_ss_cold, 4: as 2, the pair's switch 12u, ng=2 (the off pMOS
  W had before). Closes the item: CAL at ss_cold 51.2 and 51.1 dB, 76.7
  and 77.9 degrees at 179 kHz; least margins ss_cold 70.23, tt 72.79,
  ff_hot 66.92, ff_cold 61.51 (base 70.23, 72.78, 66.92, 61.53); ac tt 1.2686 MHz, Q 15.59, +0.627 dB, ff_hot
  1.4767 MHz, 13.31, -2.557 dB, ss_hot 1.0011 MHz, 10.62, -2.634 dB (base
  the same within 0.01 of Q); i_pd at ff_hot 0.8262 uA, base 0.8263 (sim stab
  ss_cold, tt, ff_hot, ff_cold, sim ac tt, ff_hot, ss_hot, sim pd ff_hot
  on 7619205). Kept. Not run: wake, tone, idd.
- wake at ss_cold (R18), 1: the CI run of 6ae2a97's wake deck at ss_cold
  rerun by hand with ngspice's KLU solver (`.options klu` beside trtol=1):
  past the stall at 3.75 us (node src) to a new one at 14.25 us (node
  xpd.hg, the header's gate), 16 minutes. The same deck at tt with KLU ran
  through in 20 minutes with t_wake 24.44 us, as without it (CI run of
  1fd08fb's deck); the sequencer alone, 40 us at tt, took 293 s with KLU.
  Not kept: one stall traded for another.
- CI time, 1: the sequencer's clock gate closed in RUN as well (GATE = EN
  and not RUN), so its flops stop once READY rises; scratch deck of the
  sequencer alone at tt (CLK 2 MHz, outputs unloaded): it stalled at
  15.75 us, before RUN, node xseq.new_n21, as the kept netlist stalls
  alone at 19.25 us; not measured in the macro. Not kept.
