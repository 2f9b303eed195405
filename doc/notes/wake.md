# Wake bench

Branch `wake`. Figures name their runs:

- `g_C` is `signoff sim signoff/aitpass.toml wake --corner C --samples 0
  --out /tmp/h_wake/C -j 1` from the worktree's root at commit 95e743c, the
  committed bench (d621dd2 differs in comments only), on the cells of
  a9583da (g_ff_hot: `--out /tmp/h_wake/g_ff_hot` at d621dd2); its post
  log is the source of the figures in the table below.
- `f_C` is the same command at commit e7349c0 (trapezoidal integration,
  since reverted; `--out /tmp/h_wake/f_C`).
- `ci3` is the CI run of the last commit before this branch
  (`/tmp/ci3/build/signoff/aitpass/spec/wake/C/`).
- `a_ssc` is the same command at ss_cold at the bench's first state on this
  branch (one macro a circuit, settled amplitude still from the run's own
  last periods), `--out /tmp/h_wake/a_ssc`.
- `x_v1`, `x_v2` are g_ss_cold's deck by hand with `chgtol=1e-16` added
  (Gear 2), and with `method=trap` (`/tmp/h_wake/x_v*`).
- `ssc80` is f_ss_cold's deck by hand with the running part's transient
  100 us long and the wake transient 80 us (`/tmp/h_wake/ssc80`).
- `ffc80` is the deck of 2ef04d5 by hand at ff_cold with the wake
  transient 80 us long and VQA1, VQ1, VQA2, VQ2, CAL and CLAMP saved
  (`/tmp/h_wake/d/ffc`, not committed).
- `sp/*` are 10 us of the wake transient alone at tt by hand, with
  `rusage` (`/tmp/h_wake/sp`).

Every log named here was checked for "timestep too small" (g_ss_cold and
f_tt have it, failure 5) and "Transient op started" (only the power-down
operating point at ss_cold, failure 1).

## The bench as built

One ngspice run, two circuits, each analysis on one macro:

1. The analog part held running (CAL 0, CLAMP 0, PWR_ON at VDD), wired as
   the ac bench's: plain `op`, then `ac dec 400` (written to wake_ac.txt
   for the post's fit), then `ac lin 301` across the -3 dB band, whose peak
   sets the tone (within f0/(600 Q) of it). The tone is sized for 2.5 uA
   (0.5 of the design I_f) at the output. A transient of that tone from the
   operating point, 6 tau long (0.25% from its end for a second-order
   ring-up), gives the settled amplitude: the mean envelope of its last four
   periods.
2. The deck read again with `wake_tr = 1` (`wake_tr.cir`, written by the
   deck, includes `run.sp`): the macro with the sequencer as kit
   transistors, RST_N pulsed, CLK 2 MHz, EN at 1 us, the same tone from
   t = 0. The first circuit is removed (`remcirc`) before it is read.

The post fits f0, Q and gain (aitpass_post.bandpass), checks the tone
against the fit, takes the envelope of each period of the tone from EN's
crossing, and prints t_wake against the first circuit's settled amplitude;
VQA - VQ at the operating point, at the CAL to RUN edge (READY's rise) and
at the end; the macro's own last four periods against the settled
amplitude.

Integration: Gear 2, trtol 1 (failure 5). Largest step 10 ns. Gear 2 on
jw gives s_eff = jw (1 + e_i) + e_r w; at h = 10 ns e_r = 2.4e-4 at
1.58 MHz (ff_cold), 1.2e-4 at 1.26 MHz (tt), 0.6e-4 at 0.99 MHz (ss_hot).
Each all-pass section's gain at f0 falls by e_r, K by 2 e_r, Q by
15 x 2 e_r: 0.73% at ff_cold, 0.37% at tt; the resonance moves by e_i,
0.33% at ff_cold, against a half-bandwidth of 3.3% at Q 15. At 20 ns Q
would fall 5.8% at ff_cold, at 15 ns 2.5%. (The trapezoidal rule does not
damp; it reads the resonance low by (wh)^2/12, 0.08% at ff_cold.) The
envelope is read from 63 points a period or more: a peak read between
samples is at most 1 - cos(pi/63) = 0.12% low. The 1 dB window is +12% / -11%; both circuits carry the same
step.

## Failures met

1. **ss_cold gave no figure** (ci3): the two-macro circuit's operating point
   failed (dynamic gmin, true gmin and source stepping), ngspice fell back
   to a transient op, and the reference instance came out of it dead (peak
   0.073 at 200 kHz, the sweep's edge); `meas flo` failed and TSTOP was
   invalid. Cause: the macro in power-down with the sequencer, in the same
   matrix. The analog part alone in power-down converges by source stepping,
   the sequencer alone directly; together they do not (itl1 1000,
   gminsteps and srcsteps 100, a nodeset on VDDA: each still fell back, by
   hand at ss_cold). Fix: the running part is a circuit of its own; at
   ss_cold its `op` converges by dynamic gmin stepping as the ac bench's:
   f0 1.0338 MHz (grid), I_f 3.617 uA (a_ssc, ss_cold).
   What remains: the transient circuit's own operating point (the macro in
   power-down, RST_N and EN low) still falls back to a transient op at
   ss_cold, about 3 minutes of the run. Every flop is cleared through its
   reset by RST_N and EN, so the state is defined: VDDA 25 mV, PWR_ON,
   CAL, READY under 20 nV, CLAMP at VDD.
2. **ff_cold: the settled amplitude was 0.77 of the AC prediction** (ci3).
   Not the tone: it sat 0.08% under the fitted f0 (2Q(f/f0 - 1) = -0.025),
   and the running part driven by that tone settles at 2.475 uA, 0.99 of
   the prediction (ffc80). Its phase there is -70.9 degrees against the
   AC's -44.9 at that frequency (tt: -61.9 against -42.9): at 0.5 I_f the
   running part's resonance sits near 1.5% (tt 1.2%) under the AC's, and
   its peak gain is higher; the amplitude comes out within 1% (ff_cold) and
   5% (tt) of the prediction. Not I_f: 4.567 uA at the operating point and
   at the end of the run. Cause: the macro was not settled at the end of
   its 37 us. At the CAL to RUN edge (14.75 us) VQA - VQ was +0.42 / +0.60
   mV (servo 1 / servo 2; the running part's operating point -0.08 /
   +0.24 mV); in RUN the servos then swing to +5.7 / -2.0 mV at 25 us,
   +5.4 / -2.1 at 30 us, +3.1 / -1.2 at 37 us, back through -1.0 / +1.4 at
   55 us to +0.01 / +0.46 at 80 us (ffc80). The output's envelope follows:
   2.09 uA at 20.6 us, down to 1.88 at 31.9 us, 2.11 from 47 to 55 us,
   2.25 at 79 us, still rising; the running part's settled amplitude is
   2.43 uA. The bench took its settled amplitude from its own last four
   periods, inside that swing, so its refusal was right and its other
   corners' figures were read against an amplitude that may not be the
   settled one. Fix (bench): the settled amplitude comes from the running
   part under the same tone (above). The circuit: at ff_cold the output
   enters 1 dB of 2.43 uA for good 60.6 us after EN (ffc80); the run of
   37 us prints 36 us, its length (R9). The servos' swing after the loop
   closes is the cells' (reported to the lead); it shows at tt as well
   (+5.6 / -2.0 mV at 37 us, the output 0.91 dB under its settled
   amplitude there, turning back up).
3. **Each corner took 17 to 21 minutes** (ci3). Causes: two macros in the
   matrix (the reference instance only switched off), and the clock's
   edges: 12592 of 18000 time points lie within 5 ns after a CLK edge
   (a_ssc), 190 to 370 points a clock period once EN is high against 48 at
   the 10 ns step; device evaluation is 91% of the time (sp: 170 of 187 s
   loading the matrix). Fix: one macro in each circuit. What did not help
   (sp, 10 us at tt): KLU 187 s, trapezoidal 186 s, trtol 2 197 s (fewer
   points, as many Newton iterations); trtol stays at 1 (R18).
4. **The post could report a figure while the output still drifted.** A
   settled amplitude from the run's own tail hides an output still moving
   at the end. Fix: the settled amplitude from the running part, and a
   refusal when the output's last four periods lie over 0.5 dB from it and
   further than 2 us before.
5. **R18's stall is not gone at trtol 1.** With one macro in the transient,
   Gear 2 stopped at ss_cold (g_ss_cold: timestep too small at 8.50092 us,
   CLK's falling edge in WAIT, node xdut.xana.vdda); the two-macro deck
   (ci3 at four corners) and a_ssc (the same circuit at ss_cold, the tone
   0.04% apart) ran through. Trapezoidal integration with trtol 1 ran
   through at ss_cold (x_v2, f_ss_cold, 41 us, 14283 points against 18000
   with Gear 2 in a_ssc) and ff_hot (f_ff_hot) but stopped at tt (f_tt:
   8.75083 us, CLK's falling edge, node src), where Gear 2 runs through.
   Gear 2 with chgtol 0.1 fC added (x_v1) was past 8.5 us at ss_cold when
   stopped for lack of time. The stall moves with the step sequence, so a
   corner that runs through is no proof for the next deck. The bench stays
   on Gear 2; trtol is not loosened. Open: a fix at the step and device
   level (chgtol 0.1 fC with trtol 1 is the candidate to run at all five
   corners).
6. **At ss_cold the running part does not settle in 6 tau** (x_v2 and
   g_ss_cold, whose reference circuit ran before the stall): its envelope
   over its last periods reads 2.85, 2.89, 2.93 uA (Gear 2) and 2.87, 2.91,
   2.95 uA (trapezoidal), 1.4% a period, 1.17 of the prediction 2.5 uA and
   rising; the tone bench at ss_cold also read 1.12 of it (ci3). The post
   refuses it (moves over 1% across its periods). The macro's own output
   there (x_v2): 2.88 uA at 21.3 us, 2.25 uA at 36.8 us, 2.64 uA at
   40.6 us, the servos ringing: at 36.8 us it lies 2.3 dB under the
   running part's last envelope, so the wake-up at ss_cold is over 35 us
   whatever the settled amplitude above 2.95 uA turns out to be. Run 100
   us long (ssc80), the running part settles at 3.12 uA (within 0.1% from
   82 us on), 1.25 of the prediction, while servo 2 walks from -0.1 to
   +2.0 mV and servo 1 from +0.47 to +1.17 mV under the tone: at ss_cold
   the tone itself moves the servos and raises the loop's gain. A longer
   reference would therefore still be refused (over 20% from the
   prediction); that refusal is the cells', not the bench's. The macro
   itself (ssc80, 80 us, trapezoidal) never comes within 1 dB of 3.12 uA:
   its envelope swings between 2.30 and 2.94 uA with a period near 8 us
   from 30 us to the end (2.75 uA at 77.4 us, -1.12 dB over the last four
   periods), servo 1 at +7 to +11 mV and servo 2 at -4.2 to -0.1 mV; by
   the post's rule t_wake there is the run's length, 79 us from EN.
## Figures

Nominal corners, the committed bench (Gear 2). VQA - VQ is servo 1 /
servo 2 in mV, at the running part's operating point, at the CAL to RUN
edge (READY's rise) and at the end of the run. Run time from run.log.cmd
to the post (one thread; another helper's runs shared the machine).

| corner | run | t_wake us | settled uA (of 2.5 predicted) | macro's last periods | VQA - VQ op / edge / end | f0 MHz, Q, gain dB (fit) | I_f uA | minutes |
|---|---|---|---|---|---|---|---|---|
| tt | g_tt | 18.28 | 2.58 (1.032) | -0.91 dB | +0.14/+0.20, +0.45/-0.53, +5.62/-1.98 | 1.2581, 14.25, -0.16 | 5.103 | 10.4 |
| ss_cold | g_ss_cold | none: stalled at 8.50 us (failure 5) | | | +0.44/-0.11 at the op | 1.0343, 15.23, +0.16 | 3.617 | stopped at 12 |
| ss_hot | g_ss_hot | 19.15 | 2.48 (0.992) | +0.11 dB | +1.51/+1.03, +1.57/+0.70, +6.35/+1.17 | 0.9923, 10.59, -2.73 | 5.612 | 10.6 |
| ff_cold | g_ff_cold | 36 (the run's length, R9) | 2.42 (0.968) | -1.99 dB | -0.08/+0.24, +0.41/+0.60, +3.06/-1.26 | 1.5850, 15.06, +0.32 | 4.567 | 11.5 |
| ff_hot | g_ff_hot | 17.06 | 2.087 (0.835) | +0.36 dB | +0.14/+1.11, +0.39/+0.82, +1.50/+2.44 | 1.4653, 12.60, -3.04 | 7.200 | 12.3 |

With trapezoidal integration (e7349c0): ff_hot (f_ff_hot) 17.06 us, settled
2.095 uA (0.838), last periods +0.34 dB, VQA - VQ +0.14/+1.11,
+0.39/+0.82, +1.50/+2.44 mV, 1.4653 MHz, Q 12.60, -3.04 dB, I_f 7.200 uA,
11.6 minutes; ss_cold (f_ss_cold) refused by the post (failure 6), edge
+1.25/+0.72 mV, end +10.67/-3.49 mV, 13.3 minutes.

ff_cold beyond the run (ffc80, Gear 2, 80 us): the output enters 1 dB of
the running part's 2.43 uA for good 60.6 us after EN.

## Unmet and open

- ff_cold misses the row: 60.6 us (ffc80); the bench prints 36 us, its
  run's length. Cause in the cells: after the loop closes the RUN servos
  swing VQA - VQ by several mV (+5.7 / -2.0 mV at ff_cold, +5.6 / -2.0 at
  tt, +6.4 / +1.2 at ss_hot, +10.7 / -3.5 at ss_cold) and ring for tens of
  microseconds, where the architecture expects under 0.05 mV in RUN. At tt
  the output bottoms out 0.91 dB under its settled amplitude at 34 us, 0.09
  dB inside the window.
- ss_cold has no figure: Gear 2 stalls (failure 5); with trapezoidal
  integration the running part is not settled in 6 tau (failure 6), and the
  macro's output at 36.8 us lies 2.3 dB under it, so the wake-up there is
  over 35 us. The running part settles at 1.25 of its own AC's prediction,
  the servos moved 0.7 and 2.1 mV by the tone, and the macro's output still
  swings +-1.2 dB at 79 us after EN, servo 1 near +10 mV (ssc80).
- Run time: 10.4 to 12.3 minutes a corner where the run goes through, 13.3
  at ss_cold (about 3.5 of them the power-down operating point's fallback,
  failure 1); well under 15 at ss_cold is not met.
- The power-down operating point at ss_cold falls back to a transient op
  (failure 1).
