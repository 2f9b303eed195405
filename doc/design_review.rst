Design review table
===================

Every finding of the design review of the plan (R1 to R15), of the review of
the first cut (R16 to R18), of the review of the servo change (R19 to R24),
the four cases of the second review of the plan, and a power-up case
found in a scratch run. Runs: ``sim BENCH C``
is ``signoff sim signoff/aitpass.toml BENCH --corner C --samples 0`` on the
cells of commit 7233a62 (the macro on the extracted core), ``mc`` the ac bench's 16 fixed-seed samples at tt,
``CI`` the CI run of that commit,
``core run`` is ``signoff run signoff/ap_core.toml``, ``test`` is pytest in
``tests/``. What is still open also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 22 26

   * - case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - R1 unequal current density in the translinear loop
     - major
     - every 2 I_f device is two separate units of the I_f unit
     - sim ac tt
     - closed: Q 15.59 at tt on the extracted core (CI)
   * - R2 excess phase in the loop
     - major
     - C set from the measured f0; the ac bench prints the broken loop
     - sim ac C (loop_db, loop_deg)
     - closed: f0 1.0011 to 1.597 MHz and Q 10.62 to 16.97 over the five
       corners (CI, extracted core)
   * - R3 pMOS exponential devices against pMOS pairs
     - major
     - nMOS units, pMOS conveyor pairs
     - scripts/headroom.py on sim ac ss_cold
     - open at ss_cold: I_f sink bottoms -58 mV and VQ buffer tails -10 mV
       by the model's V_DSsat; the units' inversion coefficient 0.132 as drawn
       (doc/notes/section.md)
   * - R4 areas four times the mismatch budget
     - major
     - per-section gain servos (R16); pairs and mirror sized up
     - mc
     - open: the 16 samples give f0 1.2569 to 1.2903 MHz (met) and Q 9.214
       to 64.59 (2 over 30) (CI run of 6ae2a97, extracted core); sigma(K)
       3.96% by block in doc/design-notes.md
   * - R5 an oscillating loop can pass the Q row
     - major
     - the extractor refuses a rising phase and a fitted pole pair in the
       right half-plane
     - test (unstable cases on the ac grid and at 400 points a decade)
     - closed: tests pass; the stab bench also judges the macro's own loop
       to 1 GHz (gm_loop_db), after the 45 MHz ringing the ac rows missed
       (design notes 24)
   * - R6 large-signal gain change inside the loop
     - major
     - tone corrects its level to 0.5 I_f within 2%
     - tone at every corner
     - open: tt 2.299, ss_cold 2.673, ff_cold 1.93% met, ss_hot 3.293%,
       ff_hot level not reached (CI); the servos had walked with the tone
       and the bench read before they settled (design notes 31, fixed); what
       is left is the hot corners' low gain at f0 against the input's class-A
       range (pending)
   * - R7 power-down needed clock edges
     - major
     - EN or RST_N low clears every flop; benches pulse RST_N
     - pd at ff_hot
     - closed: 0.8262 uA at ff_hot with the latch-based clock gate (CI run
       of 6ae2a97); the sequencer bench's cases EN falling as CLK stops and
       RST_N mid-run pass (seq, 46 checks, 0 failures, same run)
   * - R8 a dead reference passes; a short power-down never restarts
     - major
     - static start-up; every bench checks I_f; startup covers ramp, long
       and 2 us power-down and a pulse in the wait
     - startup at every corner; the planted open start-up branch
     - t_ref 5.37 to 8.96 us (CI run of af709a6); the fault is caught (same
       run; 66 us at tt and ss_cold, the run's length)
   * - R9 a figure whose event never happens
     - minor
     - the run's length is printed; startup counts a case that never settles
       as the run's length (66 us), wake runs over 35 us past EN
     - test ``test_wake_never_settling_reads_run_length``; the startup fault
     - closed
   * - R10 IOUT back-powers the switched-off domain
     - major
     - pin devices nMOS only; pd sums inward pin currents at two IOUT levels
     - pd at ff_hot
     - 0.631 uA (pd ff_hot, first cut's analog part)
   * - R11 wake-up timed from t = 0
     - minor
     - t_wake from EN's crossing of VDD/2
     - test ``test_wake_time_counts_from_en``; wake
     - closed in the test; wake figures in the README's table
   * - R12 the noise bench had no voltage to read
     - minor
     - a current-controlled source senses IOUT
     - noise tt
     - closed; the stretch row is unmet: 29.07 dB (sim noise tt)
   * - R13 the model would miss the excess phase
     - major
     - the model takes each block's gain and phase at f0
     - model_f0 at every corner (model bench)
     - closed: 0.011 to 0.055% over the five corners (CI run of 6ae2a97);
       the sections carry an excess-phase pole fitted to their gain,
       phase and slopes at f0 (doc/model.md)
   * - R14 the planted mirror slip might fail nothing
     - minor
     - the slip is the K2 array at 31 units
     - faults k2_array_q (q row) and k2_array_model_q (model_q row)
     - model_q caught: the model's Q -2.46 to -2.83 at every corner (CI runs
       of 1fd08fb and 6ae2a97); the q row's check cannot judge while the q row fails
       without the fault (pending); under the fault its 16 samples give q
       -1.96 to -2.39
   * - R15 matching areas break bandwidth and current
     - major
     - compressor node capped; servos take the offsets
     - sim ac, tone, mc
     - see R4 and the README's table
   * - R16 the mismatch budget left out the conveyors' offsets
     - critical
     - one gain servo per section in the adder, acquired in CAL
     - mc; sigma(K) by block in doc/notes/servo.md
     - open: f0 met over the 16 samples, q 2 over 30 (CI run of 6ae2a97;
       in that of 7233a62 sample 5 was unstable); the tails and Z copies of the DDCC+ carry most of sigma(K) and
       the servos cannot see them (doc/notes/mismatch.md)
   * - R17 the exponential devices leave saturation when hot
     - critical
     - drains lifted by cascodes on VQ; reference pair in weak inversion
     - V_DS/V_T table in doc/notes/section.md; sim ac C
     - V_DS 8.6 to 10.4 V_T at every corner on the cut of the table in
       doc/notes/section.md; 6.0 to 6.7 V_T at ss_cold in the ac bench's
       operating point on this cut (schematic core, inversion attempts'
       runs, doc/notes/section.md): open at ss_cold (pending
       vds_ss_cold); with the servos the corners
       met: f0 1.0011 to 1.597 MHz, Q 10.62 to 16.97 (CI, extracted)
   * - R18 the sequencer's transients stall; Backward Euler damps
     - critical
     - cause at the step level found (doc/design-notes.md, failure 10);
       abstol 100 pA; Gear 2 everywhere
     - wake at every corner
     - closed at tt: the cause is the step taken at a clock edge (the
       sequencer alone stalls too) and the source node's absolute Newton
       test; trtol 1 with the sequencer and the source returned to 0.6 V
       (design notes 10); no stall in the CI run: wake 24.44 us tt, 25.98
       ss_hot, met at ff_hot (the post's figure there ends before READY,
       design notes 42); at ff_cold the output still moves at the end and
       at ss_cold it overshoots after READY (open, wake row in pending);
       a run of the cut before stalled at ss_cold (9.50 us); in
       the CI run of 1fd08fb (latch-based clock gate) wake at ss_cold had not
       finished after its 30 minutes, with no stall reported; in that of
       6ae2a97 (the CAL switch changed) it stalled at 3.75 us, a CLK edge in
       WAIT, node src; and a scratch
       deck of the sequencer alone, outputs unloaded, stalled at 19.25 us
       (node clamp): open
   * - R19 one servo for the loop leaves a second-order K error
     - major
     - one servo per section
     - mc
     - open: 14 of 16 samples in 8 to 30 on the extracted core, none
       unstable (CI run of 6ae2a97)
   * - R20 the servo had no starting point
     - major
     - correction reset to zero in OFF and WAIT
     - the servo helper's transient (doc/notes/servo.md)
     - closed in part: W held at a reference in OFF and WAIT (VQA - VQ
       -0.37 mV at tt, -1.8 mV at ss_cold in WAIT; servo helper's
       transients, doc/notes/servo.md); the RUN OTAs' filters bypassed
       until RUN, so RUN starts settled (design notes 34; wake at tt ends
       within 0.1 mV of the operating point); the CAL mirror's switch on W
       an nMOS, so the CAL loops act at ss_cold: sv1c 51.21 dB at DC and 76.73 degrees, sv2c 51.09 dB (stab
       ss_cold, CI run of 6ae2a97)
   * - R21 a servo on quiescent currents fails where devices are not
       exponential
     - major
     - V_DS over 8 V_T at every corner
     - sim ac ff_hot
     - closed at four corners, open at ss_cold (6.0 to 6.7 V_T, R17); the lifts' triode sinks cost 23% of K at ff_hot,
       fixed by the lift resistors (design notes 28): ff_hot Q 12.6
   * - R22 a smaller W/L breaks the cold stack
     - major
     - drains lifted, gates kept
     - scripts/headroom.py on sim ac ss_cold (servo range +-9 mV)
     - conveyor stacks positive; see R3
   * - R23 a slow servo integrates leakage
     - major
     - the integrator on its own node W; RUN OTA always on, CAL OTA joined
       through pMOS switches (gate at VDDA in RUN, W their source)
     - operating points (doc/notes/servo.md)
     - open in part: three switches on W (reset and two CAL joins), off
       leak under 0.2 pA at ff_hot against a 46 nA RUN tail; the benches'
       rshunt adds 65 to 80 pA
   * - R24 the extractor reads Q low on the bench's grid
     - major
     - a second-order resonance fitted around the coarse peak
     - test ``test_q_within_one_percent_on_the_bench_grid``
     - closed: Q within 1e-5 relative for Q 5 to 100 on the ac grid
   * - case 1 the power-down figure cancels leakage out through IOUT
     - major
     - pd adds only inward pin currents
     - pd at ff_hot
     - closed in the bench
   * - case 2 power-down checked only with CLK held
     - major
     - CLK gated by EN; pd with CLK held and running
     - pd at ff_hot
     - 0.628 held, 0.631 uA running (pd ff_hot, first cut's analog part)
   * - case 3 the typical f0 row could pass without the extracted core
     - major
     - core drawn and extracted; ap_core's own row on the extracted core
     - core run
     - closed: every macro bench takes the extracted core (aitpass.toml
       gives ap_core its layout); f0_typical 1.2686 MHz on it (CI);
       core_f180 1.0389 to 1.6888 MHz (CI's core run)
   * - case 4 unity passband gain held by no row
     - major
     - project row gain_f0
     - sim ac tt
     - closed: +0.63 dB at tt (CI, K3 2.48/31 and K2 17.80/31 in fractional
       units)
   * - power-up with EN and RST_N high, flops without power-on clear
     - major
     - RST_N or EN low until VDD is in range (datasheet)
     - scratch ramp, tt
     - documented; a 50 us ramp ends in a dead RUN (design notes 41)
