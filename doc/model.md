# Aitpass real-number model

`model/aitpass_model.sv`, SystemVerilog for Icarus Verilog 13
(`iverilog -g2012`; real ports work there).

## Equations

    YIN  = -K3(s) IIN - K2(s) A          adder
    S1   = H1(d(YIN)),   A = H2(S1)      sections
    IOUT = kout YIN
    T(s) = IOUT/IIN = -kout K3(s) / (1 + K2(s) H1(s) H2(s))

| term | form | from the blocks |
|---|---|---|
| section i | H(s) = (h0 w - hinf s)/(s + w) * we/(s + we); ideal -(s - w)/(s + w) | gain and phase at f_ref and their slopes in ln f (a cubic over +-10%): four equations for h0, hinf, w, we |
| K2, K3 | K0/(1 + s/p) | gain and phase at f_ref |
| kout | a real gain | IOUT/YIN at f_ref, its sign |
| d | y + I_f (c2 u^2 + c3 u^3 + c4 u^4 + c5 u^5), u = y/I_f | two tones through both sections (below) |

f_ref is the frequency where the measured loop -K2 H1 H2 has zero phase,
the blocks' own f0. Each block's transfer at f_ref therefore carries its
excess phase (R13): the adder's K2 lags 2.1 degrees at tt, the sections
about 10 degrees each beyond the ideal all-pass.

The model integrates on a fixed 1 ns step (bilinear, 770 steps a period at
1.3 MHz) and solves YIN each step by Newton, with no delay in the loop.
States: OFF (`pwr_on` low) holds IOUT and every state at zero; CLAMP holds
the sections' low-pass states at rest (a section is then -hinf); CAL opens
the loop (K2 and K3 held at rest, YIN zero). The servos are not modelled:
the parameters are taken with them settled.

Parameters are `name = value` lines in the file named by `+params=FILE`
(`#` lines are comments); a missing file, a missing or unknown name, or an
unparsed line ends the run with `$fatal`. A pole frequency of 0 is no pole.
`model/nominal.params` holds the design's targets (f0 1.3 MHz, K = 29/31,
Q 15, unity gain at f0, no excess phase, no distortion).

## The model bench

`signoff sim signoff/aitpass.toml model --corner C --samples 0` runs
`benches/model.py`. One ngspice run of `benches/model_blocks.sp`, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (extracted core, the other blocks'
transistors), in RUN with the servos settled at the operating point:

- AC run A drives IIN through the Norton source, as `benches/ac.sp`: the
  macro's own closed-loop response, and y, a, the current into IIN and
  v(S1). Run B injects 1 A at S1. From the two: K2 and K3
  (y = -K3 i_in - K2 a), the S1 node's impedance, H1 (a Norton source into
  S1) and H2, at every frequency.
- Two tones into YIN with the loop opened for AC (Lb 1 H in series, Cb
  1 uF to ground; 1 pH and 1e-21 F in the AC runs), 0.5 and 0.85 I_f peak
  at the closed loop's peak:
  the harmonics of a, referred to YIN through the chain's own AC at each
  harmonic. c3 and c5 give the fundamental's gain change at both levels,
  c2 and c4 the second harmonic (its size, signed by its part in phase with
  the fundamental's square).

It writes `model.params` in the run folder, runs the model's impulse response
in Icarus (one step of 1e-6 I_f), fits the dominant pole pair from 2 us on
(Prony; Q negative for a growing pair) and prints `f0_err_pct` =
|f0 model / f0 ac - 1| (the macro's f0 from the same extractor as the ac
bench), the model's `f0_mhz` and `q`, the macro's `ac_f0_mhz` and `ac_q`, and
the parameters. One run takes 86 to 116 s of one core (the runs below):
ngspice most of it (model load 14 s, operating point 13 s, two AC sweeps of
131 points, two transients of five periods), Icarus 2 s.

The upper tone is 0.85 I_f, not the issue's 1.5 I_f: YIN's DC is 0.94 I_f
at tt (the adder's y at the operating point), and a deeper tone cuts
section 1's compressor off.

## Figures by corner

`signoff sim signoff/aitpass.toml model --corner C --samples 0 -j 2` on
commit 63385eb, each corner; model_f0 (at most 3%) and model_q (8 to 30)
are met at all five.

| corner | I_f uA | f_ref MHz | loop at f_ref dB | K2 | K2 deg | K3 deg | model f0 MHz | ac f0 MHz | f0_err_pct | model Q | ac Q |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.103 | 1.2607 | -0.650 | 0.5746 | -2.12 | -30.3 | 1.2681 | 1.2686 | 0.035 | 15.81 | 15.59 |
| ss_cold | 3.617 | 1.0411 | -0.594 | 0.5653 | -2.54 | -40.6 | 1.0466 | 1.0467 | 0.011 | 16.98 | 16.90 |
| ss_hot | 5.612 | 0.9927 | -0.950 | 0.5625 | -2.59 | -29.1 | 1.0015 | 1.0011 | 0.040 | 10.73 | 10.62 |
| ff_cold | 4.567 | 1.5877 | -0.605 | 0.5770 | -2.29 | -33.3 | 1.5961 | 1.5970 | 0.055 | 17.27 | 16.97 |
| ff_hot | 7.200 | 1.4665 | -0.784 | 0.5711 | -3.22 | -33.1 | 1.4774 | 1.4767 | 0.046 | 13.41 | 13.32 |

The two sections' distortion from the same runs (a against y, referred to
YIN; gain change of the fundamental against the small-signal AC):

| corner | 0.5 I_f: gain change % | HD2 % | HD3 % | 0.85 I_f: gain change % | HD2 % | HD3 % |
|---|---|---|---|---|---|---|
| tt | -0.65 | 2.85 | 1.57 | +5.74 | 12.4 | 9.8 |
| ss_cold | -0.79 | 2.07 | 1.03 | +1.34 | 3.3 | 3.6 |
| ss_hot | +0.28 | 3.03 | 1.69 | +8.55 | 15.0 | 10.9 |
| ff_cold | -0.93 | 2.84 | 1.59 | +4.49 | 11.0 | 9.2 |
| ff_hot | +0.31 | 6.06 | 2.87 | +7.66 | 25.9 | 13.5 |

The chain's gain at f0 rises by 1.3 to 8.5% at 0.85 I_f: with K at 0.93
(tt), the loop reaches one at a 7.6% rise.

Before the sections had their excess pole (commit a6eac1c, `sim model` at
each corner) f0_err_pct was 0.020 to 0.074% but the model's Q 10 to 13% low
(13.78 at tt, 9.48 at ss_hot): see the design notes.

## Fault

`tests/faults/k2_array.patch` draws the adder's K2 array (to YOUT and its
IOUT copy) with the input array's 31 units: K near 1.6, the loop unstable
(R14). Two `[[fault]]` entries: `spec:q` and `spec:model_q`. Both were run
with `signoff run CONFIG --only faults -j 2`, CONFIG a scratch copy of
`signoff/aitpass.toml` holding only the ac and model benches and those
faults (the whole configuration's clean run takes every bench first):

- k2_array_model_q (commit 63385eb): PASS, 494 s. The model's Q with the
  fault: tt -2.58, ss_cold -2.46, ss_hot -2.80, ff_cold -2.60, ff_hot
  -2.83 (its f0 1.19, 0.954, 0.943, 1.50, 1.40 MHz); the macro's AC is
  refused at every corner, so no f0_err_pct.
- k2_array_q (commit 38009c8): the 16 samples at tt give q -1.96 to -2.39
  (the loop gain 1.63 at -180 degrees, 1.229 MHz, for sample 1), every one
  under 8; but the check fails: "spec:q fails without the fault too, so it
  can catch nothing" (the q row is unmet over mismatch, signoff/pending).
  It stands as pending until the q row passes.

## Sweeps (`make model`)

`make model CORNER=tt` runs the model bench and the noise bench at the
corner, then `scripts/model_sweeps.py` on the model and
`scripts/model_plot.py` (matplotlib, from `build/venv`) for
`doc/model_thd_tt.png`. Each level: a tone at the model's f0, the level
corrected to within 2% at most three times as the tone bench does, THD of
harmonics 2 to 9 over 16 periods after 7 tau.

`make model CORNER=tt` on commit c76aeb0 (4 min 17 s, one core at a time):
the model bench at tt (the parameters of the table above), the noise
bench at tt (in-band noise 66.29 nA rms, snr_db 28.7 at 0.5 I_f, as in CI),
then the sweep.

| target out, I_f peak | input, I_f | output, I_f | THD % | HD2 % | HD3 % | note |
|---|---|---|---|---|---|---|
| 0.05 | 0.04654 | 0.05002 | 0.0193 | 0.019 | 0.0034 | runs: 2 |
| 0.1 | 0.09388 | 0.1001 | 0.0519 | 0.0498 | 0.014 | runs: 2 |
| 0.2 | 0.1931 | 0.2004 | 0.2 | 0.192 | 0.052 | runs: 2 |
| 0.3 | 0.3 | 0.3009 | 0.533 | 0.52 | 0.093 | runs: 1 |
| 0.4 | 0.41 | 0.3991 | 1.12 | 1.1 | 0.12 | runs: 2 |
| 0.5 | 0.5214 | 0.4991 | 2.06 | 2.04 | 0.12 | runs: 2 |
| 0.6 | 0.6267 | 0.602 | 3.42 | 3.37 | 0.16 | runs: 2 |
| 0.7 | 0.7 | 0.6887 | 4.82 | 4.76 | 0.3 | runs: 1 |
| 0.8 | - | - | - | - | - | no figure: the output diverged at input 0.8 I_f |
| 0.9 | - | - | - | - | - | no figure: the output diverged at input 0.9 I_f |
| 1.0 | - | - | - | - | - | no figure: the output diverged at input 1 I_f |

THD reaches the thd row's 3% at 0.570 I_f out. In-band dynamic range,
from that level (rms) to the noise bench's in-band noise: 29.84 dB; the
noise bench's own estimate at 0.5 I_f is 28.7 dB, so the model adds 1.1
dB of level before THD reaches 3%. Above 0.7 I_f the model gives no
figure (below). The same sweep on the other corners' parameter files
(`scripts/model_sweeps.py` on each `sim model` run above, the tt noise):
THD at 0.5 I_f ss_cold 1.51%, ss_hot 2.23%, ff_cold 1.97%, ff_hot 4.1%;
3% at ss_cold 0.599, ss_hot 0.554, ff_cold 0.590, ff_hot 0.437 I_f out
(each corner's own I_f).

![THD against level](model_thd_tt.png)

## Limits of the model

- d is memoryless: it carries the fundamental's gain change and the second
  harmonic, not the third, which is nearly all the chain's memory (in phase
  with the fundamental's cube by -0.1% of its 9.8% at tt, 0.85 I_f). The
  model's THD at 0.5 I_f against the tone bench's (CI run of 7233a62):
  tt 2.06 against 2.299%, ss_cold 1.51 against 2.673%, ss_hot 2.23 against
  3.293%, ff_cold 1.97 against 1.93%, ff_hot 4.1% (the tone bench gives
  no figure there). The model reads THD from 2% high to 44% low: it does
  not stand in for the tone bench.
- d is characterised to 0.85 I_f at YIN and extrapolated above. There its
  gain rise (the fifth-order term) takes the loop past one and the
  model's output diverges: at tt from 0.8 I_f out. Whether the transistors
  do the same there was not simulated; the tone bench runs 0.5 I_f only.
- The servos are not modelled (their bandwidth is 3 to 5 kHz in RUN); nor
  are the source's 100 kOhm || 2 pF, nor the phase of IOUT's copy (2.2
  degrees at f_ref, tt): the model's input is the current into IIN.
- The model's own noise is none; the dynamic range takes the noise bench's
  in-band noise.
- No mismatch: the bench runs the nominal corners (`--samples 0`).
