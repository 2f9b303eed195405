# Review table

The findings of `../shared/design-review.md` (R1 to R15, the plan's review)
and of the second review of the plan (issue 4, cases 1 to 4), each with the
run or test that shows it closed and its result in this first cut. "Not built
yet" marks what belongs to a later issue; such rows also stand in
`signoff/pending`. Runs are named as in `docs/design-notes.md`: `sim BENCH
CORNER` is `signoff sim signoff/aitpass.toml BENCH --corner CORNER
--samples 0`; `mc` adds the 16 fixed-seed samples at tt; `test` is
`make unit` (pytest).

| finding | shown by | result so far |
|---|---|---|
| R1 unequal current density in the translinear loop | ap_section: every 2 I_f device is two separate units of the I_f unit; sim ac tt; the section's DC gain in design-notes.md | closed at tt: DC gain x/u 1.031 per section; Q 15.5 at tt (CI run) |
| R2 excess phase in the loop | ac prints loop_db and loop_deg at f0; C and K2 set from the measured loop | at tt: loop -0.59 dB at 179.8 degrees, f0 1.286 MHz on the schematic (CI run); the lag's spread over corners is not yet held (pending: f0_corners, q_corners) |
| R3 pMOS exponential devices against pMOS pairs | nMOS units, pMOS conveyor pairs; headroom table at ss_cold (scripts/headroom.py on sim ac ss_cold) | closed at ss_cold: every conveyor device saturated (least +8 mV); ff_hot has units under 4 V_T (pending) |
| R4 areas four times the mismatch budget | the device table in design-notes.md; the q row's 16 samples | open: sigma(K) near 15% on paper; CI run: 5 of 16 samples unstable, the rest Q 1.6 to 42.9 (pending: q, f0) |
| R5 an oscillating loop can pass the Q row | extractor test `test_unstable_mirrored_phase_is_refused`; the ac post script | closed: the test passes, and the ac bench refused the first conveyors' unstable loop and 5 of 16 mismatch samples (CI run) |
| R6 large-signal gain change inside the loop | tone corrects its level up to three times to 0.5 I_f within 2% and prints out_peak_ua | at tt: out_peak 2.476 uA for I_f 4.98 uA, THD 1.54% (CI run) |
| R7 power-down needed clock edges | aitpass_seq.sv clears every flop on EN low or RST_N low; benches with the sequencer pulse RST_N at t = 0; pd at ff_hot | pd at ff_hot 0.63 uA with CLK held and running (CI run); the sequencer's self-checking bench is not built yet (third issue) |
| R8 a dead reference passes; a short power-down never restarts | static start-up in ptat_ref; every bench checks its reference current; startup covers a ramp, a long and a 2 us power-down and an EN pulse in the wait, against a forced-alive target | the reference's block bench settles in 6.7 to 8.1 us from a ramp and under 2 us from EN at every corner; the macro's startup bench: 6.6 us at tt, 7.6 us at ss_cold, 9.9 us at ss_hot over the ramp, long and short power-down and EN-pulse cases (CI run); it stops in ngspice at ff_cold (pending; design notes, failure 10); the planted open start-up branch is not built yet |
| R9 a figure whose event never happens | wake prints the run's length when READY never rises; startup counts a case that never settles as its window; test `test_wake_never_settling_reads_run_length` | closed in the benches and the test; the planted fault that shows it is not built yet |
| R10 IOUT back-powers the switched-off domain | IOUT's pin devices are nMOS only (adder); pd sums the VDD current and the inward IIN and IOUT currents at IOUT 0.3 V and VDD - 0.3 V | closed: pd at ff_hot 0.63 uA, both IOUT levels within 3 nA (CI run) |
| R11 wake-up timed from t = 0 | wake_post.py counts from EN's crossing of VDD/2; test `test_wake_time_counts_from_en`; the run lasts 5 tau past release | in the benches and the test; t_wake 8.4 us (ss_hot) and 10.7 us (ff_hot) in the CI run, release 8.75 us after EN; the wake bench stops in ngspice at tt, ss_cold and ff_cold (pending) |
| R12 the noise bench had no voltage to read | noise senses IOUT with a current-controlled voltage source | closed: snr 24.7 dB at tt (CI run; the stretch row wants 40 dB: pending, project row noise_stretch) |
| R13 the model would miss the loop's excess phase | not built yet (the model is the third issue) | not built yet |
| R14 the planted mirror slip might fail nothing | not built yet (faults come with the third issue); adder notes: the slip is the K2 array at the reference's 31 units | not built yet |
| R15 the areas that matching needs break bandwidth and current | device table (node capacitance and pole of each in-loop device); ac's loop phase; tone's THD; the q row | compressor node 0.23 pF, 92 MHz (71 f0); THD 1.54% at tt (CI run); matching open (R4) |
| case 1 the power-down figure cancels VDD leakage out through IOUT | pd adds only the inward parts of the IIN and IOUT currents to the VDD current | fixed in the bench; pd at ff_hot 0.63 uA (CI run) |
| case 2 power-down checked only with CLK stopped | CLK gated by EN ahead of every flop (aitpass_seq.sv); pd runs with CLK held and at 2 MHz and prints the larger | fixed: at ff_hot 0.630 uA held, 0.631 uA running (CI run) |
| case 3 nothing puts the extracted core into the typical f0 bench | signoff simulates the extracted netlist of a block once its layout key is set; until then the row is met on the schematic only, and the pending list says so | not built yet (the drawn core is the second issue); pending: f0_typical_extracted |
| case 4 unity passband gain held by no row | the project's row gain_f0 in signoff/aitpass.toml: ac.gain_db within 1 dB at tt | fixed: -0.27 dB at tt (CI run) |
